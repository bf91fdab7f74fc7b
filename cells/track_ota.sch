v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ibn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vpump}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {track_ota: five-transistor OTA of the tracking loop on the pumped rail vpump. Native 5 V input pair
(inputs at 0.6-1.0 V), 5 V PMOS mirror, output vgfb (1.6-2.6 V) compensated by Cc to vss.} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNb L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MNb: diode for the 10 uA from bias_gen; L=2 for matching to MNt} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNt L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 320 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MNt: 3 uA tail (weak inversion): its 0.3 V drop in the rail filter keeps the mirror's Vsd near the diode's, which holds the OTA's systematic offset down (6 uA: ratio 3.1 % at ss_cold); thin oxide is fine, the tail sits at 0.5-0.7 V} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 0 0 0 {name=MNp L=4 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=pm}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MNp, MNn: native 5 V pair: Vgs ~0.2 V leaves the tail headroom at 0.6 V inputs; 80 um2 each: offset / Vs is the largest ratio-error term; drains reach vpump} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 500 0 0 0 {name=MNn L=4 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -250 0 0 {name=MPd L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l17 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 180 -250 0 0 {name=l18 sig_type=std_logic lab=pm}
C {lab_pin.sym} 220 -220 0 1 {name=l19 sig_type=std_logic lab=pm}
C {lab_pin.sym} 220 -250 0 1 {name=l20 sig_type=std_logic lab=vpump}
T {MPd, MPo: 5 V mirror on vpump, 32 um2 and L=4 for matching and low systematic offset; diode on the inp side, so out rises when stop rises} 260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -250 0 0 {name=MPo L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l21 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 480 -250 0 0 {name=l22 sig_type=std_logic lab=pm}
C {lab_pin.sym} 520 -220 0 1 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 -250 0 1 {name=l24 sig_type=std_logic lab=vpump}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cc model=cap_mim_m3_1 W=22.3 L=22.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 30 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Cc: 4 pF MIM as four 1 pF units: dominant pole; crossover well under the string pole at stop (at 2 pF the loop, running with the pump, rang at 70 mV p-p at ff_cold)} 840 -20 0 0 0.2 0.2 {}
