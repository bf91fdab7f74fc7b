v {xschem version=3.4.5 file_version=1.2
* shunt_drive: the seven feedback shunts' gate switches. Word bit k is active low: g<k>n at vss puts shunt k's gate
* on its line vgl, at vdd holds it hard at vss. Two devices a channel, no static current, nothing on the pumped rail.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=g1n}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=g2n}
C {iopin.sym} -600 -760 0 0 {name=p3 lab=g3n}
C {iopin.sym} -600 -740 0 0 {name=p4 lab=g4n}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=g5n}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=g6n}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=g7n}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=gate1}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=gate2}
C {iopin.sym} -600 -620 0 0 {name=p10 lab=gate3}
C {iopin.sym} -600 -600 0 0 {name=p11 lab=gate4}
C {iopin.sym} -600 -580 0 0 {name=p12 lab=gate5}
C {iopin.sym} -600 -560 0 0 {name=p13 lab=gate6}
C {iopin.sym} -600 -540 0 0 {name=p14 lab=gate7}
C {iopin.sym} -600 -520 0 0 {name=p15 lab=vgl}
C {iopin.sym} -600 -500 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=gate1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -180 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -300 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -300 0 0 {name=l9 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 260 -330 0 1 {name=l10 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 260 -300 0 1 {name=l11 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 260 -270 0 1 {name=l12 sig_type=std_logic lab=gate2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -180 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l13 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 260 -210 0 1 {name=l14 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 260 -150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -180 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -300 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -300 0 0 {name=l17 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 500 -330 0 1 {name=l18 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 500 -300 0 1 {name=l19 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 500 -270 0 1 {name=l20 sig_type=std_logic lab=gate3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -180 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -180 0 0 {name=l21 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 500 -210 0 1 {name=l22 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 500 -150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -180 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -300 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 -300 0 0 {name=l25 sig_type=std_logic lab=g4n}
C {lab_pin.sym} 740 -330 0 1 {name=l26 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 740 -300 0 1 {name=l27 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 740 -270 0 1 {name=l28 sig_type=std_logic lab=gate4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -180 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l29 sig_type=std_logic lab=g4n}
C {lab_pin.sym} 740 -210 0 1 {name=l30 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 740 -150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -180 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -300 0 0 {name=MP5 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -300 0 0 {name=l33 sig_type=std_logic lab=g5n}
C {lab_pin.sym} 980 -330 0 1 {name=l34 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 980 -300 0 1 {name=l35 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 980 -270 0 1 {name=l36 sig_type=std_logic lab=gate5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -180 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -180 0 0 {name=l37 sig_type=std_logic lab=g5n}
C {lab_pin.sym} 980 -210 0 1 {name=l38 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 980 -150 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -180 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=MP6 L=0.5 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 1220 -330 0 1 {name=l42 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 1220 -300 0 1 {name=l43 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 1220 -270 0 1 {name=l44 sig_type=std_logic lab=gate6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -180 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -180 0 0 {name=l45 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 1220 -210 0 1 {name=l46 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 1220 -150 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -180 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -300 0 0 {name=MP7 L=0.5 W=2.52 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -300 0 0 {name=l49 sig_type=std_logic lab=g7n}
C {lab_pin.sym} 1460 -330 0 1 {name=l50 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 1460 -300 0 1 {name=l51 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 1460 -270 0 1 {name=l52 sig_type=std_logic lab=gate7}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 -180 0 0 {name=MN7 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l53 sig_type=std_logic lab=g7n}
C {lab_pin.sym} 1460 -210 0 1 {name=l54 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 1460 -150 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -180 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Each channel: MP passes the line to the gate (5 V device: its source sits at vgl, 1.6-2.1 V; off with its gate at
vdd: vgl - vdd is 0.5 V or less at 1.8 V and up to about 0.6 V at ff, 105 C, 1.62 V, where an off pass leaks about
70 nA (W 0.42) to 140 nA (W 2.52) from vgl (device runs of the design review); body on vgl, its own n-well;
L 0.5: at L 2 its on-resistance, about 0.3 MOhm, lost the gate's bootstrap above 10 MHz and the middle steps
peaked 1.3 dB at ss_cold); MN holds the off gate at vss
(G9: an lvt shunt at Vgs = 0 leaks). L 0.5, W 0.42 (the smallest) for shunts 1-4 and with the shunt's fingers
above (MP5 0.84, MP6 1.68, MP7 2.52 um), so each gate's RC stays near shunt 4's: at W 0.42 shunt 7's gate lost the
bootstrap above about 100 MHz, and step 7 at its peak light peaked 1.01 dB at ss_cold. The gate charges through MP
in ns; MN, which stays W 0.42, sets the overlap's current while the pin crosses, under a nanosecond. No precharge: the gate takes its charge from the line (a dip
of the order of 50 mV for shunt 7, settling with the line's own time constant).} -560 -420 0 0 0.2 0.2 {}
