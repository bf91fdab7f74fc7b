* ovl_clamp_load: the overload clamp's dark-state load on the input, fb, din and vcas for the block benches, in place
* of the whole cell, whose DC solves cost gain_steps 2.5 times its CPU (design notes). The cell's devices on those nodes
* as sized in cells/ovl_clamp.sch, MLA's gate on det (the servo's DC state), MSW off; ports as ovl_clamp_wired.
.subckt ovl_clamp_load in fb din g1n vcas vdd_core vss
XMDI dn in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XMDC det vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
XMLA det det vdd_core vdd_core sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=6 ad=0.435 as=0.58 pd=4.74 ps=6.32 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XMLB det det vdd_core vdd_core sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMVD det g1n vdd_core vdd_core sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* the switch off, its gate at vss as MNI holds it, and its copy on din
XMSW in vss fb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMSWd din vss din vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* din's gates: the pair's tail (its drain on the pair, here vdd_core; the tail's source ta about 30 mV, here vss), the
* freeze's pull-down with fz at ta, the keeper, x3's pull-down with x3 at vss, the bound's copy of MDI under its cascode
XMNT vdd_core din vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMN5 vss din vss vss sky130_fd_pr__nfet_01v8_lvt L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNK vss din vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMN1 vss din vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNBR nb din vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 mult=1 m=1
XMNBC vdd_core vcas nb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
* the cell's wire loads on its ports (cells/ovl_clamp_wired.spice)
cw_clamp_in in vss 2f
cw_clamp_fb fb vss 2f
cw_clamp_din din vss 1f
.ends ovl_clamp_load
