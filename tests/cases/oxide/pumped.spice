* Test netlist for scripts/oxide_list.tcl: a pumped rail through a follower and a divider into a thin device's
* gate, a thin device wholly on the supply side, a 5 V device, and a leaf reached through two levels.
.subckt leaf_pump vp vdd vss
xm1 vp vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
xcres vp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends
.subckt leaf_gate vp g mid vdd vss
* thick follower from the rail, divider to g, thin device gated from g; a thin device off the supply alone
xmf vp vp s vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
xr1 s g vss sky130_fd_pr__res_high_po W=0.35 L=10
xr2 g vss vss sky130_fd_pr__res_high_po W=0.35 L=10
xmthin mid g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29
xmsafe mid vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt kotia_wired iin vdd vss
xpump vpump vdd vss leaf_pump
xgate vpump g mid vdd vss leaf_gate
rload mid vdd 10k
xmin iin g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
.ends
.subckt kotia iin outp outn ibias vdd vss
xtop iin vdd vss kotia_wired
.ends
