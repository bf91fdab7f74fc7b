v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vgfb}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vgs}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ibn}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vpump}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
T {gate_buf: buffer between the tracking OTA's output vgfb and the feedback gates' dividers (fb_gate): a low-Vt PMOS
source follower, vgs = vgfb + 0.5-0.65 V, biased at 2 uA from vpump, so the dividers' DC current never loads the OTA.} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNf L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nfc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MNf: 0.5 uA leg off the OTA's bias diode (MNb W10 L2, 10 uA); L 8, not a narrow W, so the ratio holds} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -250 0 0 {name=MNc L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l21 sig_type=std_logic lab=nfd}
C {lab_pin.sym} -20 -250 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -220 0 1 {name=l23 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 20 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MNc: 5 V cascode, gate on vdd: holds MNf's drain under vdd - Vt while nfd, a Vsg under vpump, reaches 2 V at the fast corners} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=Cnc model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 1 {name=l25 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 300 -220 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Cnc: 55 fF on MNc's source: MNf's channel charge, drawn from that node when the bias steps on, lifted it to 3.4-4.1 V alone (design review); 0.8 V with it} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPfd L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=nfd}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=nfd}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vpump}
T {MPfd: 5 V diode on vpump for the follower's source} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MPfs L=8 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.02071 nrs=0.02071 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=nfd}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vpump}
T {MPfs: 3.5 uA into vgs, of which fb_gate's two dividers take 0.9-1.4 uA and the shunts' line (shunt_gate) 0.2-0.3 uA: at 2 uA the follower, left 0.3-0.7 uA, let the tracking loop drift 36 %/us of its test step at ss_hot 14 us after power-up (loop_steps), at 3.5 uA 0.5 %/us} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPf L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vgfb}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=fdr}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vgs}
T {MPf: source follower in its own n-well on vgs (no body effect); its low Vt keeps vgfb at 1.2-2.1 V, inside the OTA's output range; it carries the dividers' DC current, so the OTA drives only a gate} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=MPc L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=fdr}
C {lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=fdr}
T {MPc: 5 V PMOS diode from fdr to vss, own n-well: holds MPf's drain near 1 V, so MPf's thin oxide sees at most 1.5 V while vgs reaches 2.5 V} 40 190 0 0 0.2 0.2 {}
