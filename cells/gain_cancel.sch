v {xschem version=3.4.5 file_version=1.2
* gain_cancel: the DC photocurrent canceller of steps 6-7 (g6n low). It sources the photocurrent's mean into the
* input, servoed on the mean of out - in, the feedback's own DC drop, which has the sign of the feedback's current.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=din}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=g6n}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {gain_cancel, fourth cut: steps 6-7 (g6n low) source the mean photocurrent into in through MCS and MCO, so that M1 keeps its current. Servo: a five-transistor OTA integrates the low-passed out - in onto vgc (MCS's gate, Cc to vdd). out - in is the feedback's DC drop, with the sign of its current whatever M1 does, so the loop has one DC state while the input stays above ground; light over the core's own capacity (about 1.3 mA) before the canceller holds its mean pulls the input below ground, MSI stops passing and the canceller latches off (design review R7-1). Built-in offset: MNA 1.5 x MNB's width, nUT ln 1.5 and the mirror's share, so the canceller is off in the dark and leaves about 15-21 mV / Rf of the mean in the feedback (45-100 uA at steps 6-7). Slow loop: 44 nA tail, Gm about 0.6 uS into about 20 pF, crossover 7-14 kHz over the corners (over 72 identical bits its current moves under about 1 % of the p-p, bounded by the tail's slew). Fast start: g6 rising (enabling, or power-up at steps 6-7) kicks ta up through CT; while MTK ramps ta down (about 8 us) MFS adds a 6 uA tail for 15-23 us, the same pair (degenerated there by RDA, RDB), so the hand-over keeps the balance. Off (steps 0-5): MCO reverse-biased (gate at vdd, nc and its well tied to so, at out's level), MSI likewise, xi and so joined so that the OTA sits at its offset with vgc at vdd: every node biased, no switched gate on the word pin but the 5 V inverters'.} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCS L=0.5 W=960 nf=192 mult=1 ad=139.2 as=140.65 pd=1015.68 ps=1026.26 nrd=0.000302083 nrs=0.000302083 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MCS: the servoed source; W 960 so that at ss_cold 0.5 mA leaves vgc about 0.2 V over the OTA's tail (at W 480 it reached the tail); standard Vt: off at Vgs 0, W 480 leaks 33 pA at ff_hot (an lvt 19 uA)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MCO L=0.35 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=g6b}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=nc}
T {MCO: the switch onto in, well on its source nc (no body effect on, no well to a rail); off its gate at vdd and nc at out's level, a reverse Vgs from in (1 pA at ff_hot); W 20: 0.35 V at 0.5 mA at ss_cold; W 30 put 11.9 fF on in off, against 8} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MND L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=g6}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=so}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=nc}
T {MND: off, ties nc to so (out's level through RSO), so that MCS stands at most vdd - out and MCO's gate about 1.1 V over nc; in MCO's well} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MSI L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=xi}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=g6b}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=xi}
T {MSI: the sense's tap at in, well on xi; carries only CSI's charge, so W 1 (R on about 15 kOhm against RSI)} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MHI L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=xi}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=g6}
C {lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=so}
C {lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=xi}
T {MHI: off, joins xi to so: the OTA sees 0 V and rests at its offset, vgc at vdd; in MSI's well} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RSO W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l21 sig_type=std_logic lab=so}
C {lab_pin.sym} 0 1030 0 1 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=l23 sig_type=std_logic lab=vss}
T {RSO, RSI: 300 kOhm (L 300), with CSO, CSI and the pair's gates the sense low-pass: RSO is the only load the off canceller puts on out, and at 30 kOhm (with CSO at 1 pF and nc behind MND) it took 7-11 % off the top step's bandwidth (ac at ff_hot, ss_hot); at 300 kOhm the whole canceller costs the top step about 1.1 % of bandwidth at ff_hot, RSO about 0.8 % of it (design review R7-8; the 1.7-3.8 % read before was the whole gain control's)} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RSI W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l24 sig_type=std_logic lab=si}
C {lab_pin.sym} 0 1230 0 1 {name=l25 sig_type=std_logic lab=xi}
C {lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CSO model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l27 sig_type=std_logic lab=so}
C {lab_pin.sym} 0 1430 0 1 {name=l28 sig_type=std_logic lab=vss}
T {CSO, CSI: 0.1 pF each (7 x 7 um): RSO x CSO as at 30 kOhm and 1 pF; the pair's gate charge adds to it} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CSI model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l29 sig_type=std_logic lab=si}
C {lab_pin.sym} 800 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MNA L=2 W=96 nf=12 mult=1 ad=13.92 as=16.24 pd=99.48 ps=116.06 nrd=0.00302083 nrs=0.00302083 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l31 sig_type=std_logic lab=dc}
C {lab_pin.sym} 780 200 0 0 {name=l32 sig_type=std_logic lab=si}
C {lab_pin.sym} 820 230 0 1 {name=l33 sig_type=std_logic lab=sa}
C {lab_pin.sym} 820 200 0 1 {name=l34 sig_type=std_logic lab=vss}
T {MNA, MNB: lvt pair, MNA 1.5 x MNB (nUT ln 1.5 and the mirror's share, 15-21 mV in all; at 2 x 25-38 mV); wide so that it stays in weak inversion (IC under 0.05) at the fast start's 3 uA a side, so that the offset is the same at 22 nA and at 3 uA a side, and L 2 for less DIBL (at W 32/16 L 1 the fast start handed over 4 % off); 128-192 um2, about 0.5 mV of sigma} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MNB L=2 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l35 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 780 400 0 0 {name=l36 sig_type=std_logic lab=so}
C {lab_pin.sym} 820 430 0 1 {name=l37 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 400 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPA L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l40 sig_type=std_logic lab=da}
C {lab_pin.sym} 820 630 0 1 {name=l41 sig_type=std_logic lab=da}
C {lab_pin.sym} 820 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {MPA, MPB: mirror, lvt so that vgc reaches vdd off; small (W 2 L 2) because da's charge, which moves with the tail current, lands on vgc at the hand-over: at W 8 L 4 it left the canceller 6 % short, at W 2 L 2 2.4 %; about 3 mV of sigma against the 15-21 mV offset} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l44 sig_type=std_logic lab=da}
C {lab_pin.sym} 820 830 0 1 {name=l45 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 820 800 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MNC L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l47 sig_type=std_logic lab=da}
C {lab_pin.sym} 780 1000 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=l49 sig_type=std_logic lab=dc}
C {lab_pin.sym} 820 1000 0 1 {name=l50 sig_type=std_logic lab=vss}
T {MNC: cascode on MNA's drain, gate at vdd: MNA's drain stays near 0.9-1.4 V whatever the mirror does (da, near vdd when MNA is starved on a run of ones, was kicked to 2.02-2.08 V at ff_hot by si's edges through MNA's gate-drain overlap) and MNA's Vds is the same in the fast and the slow start. lvt: a 5 V cascode, in weak inversion at ss_cold, left the loop no DC gain in the .ac (T about -0.36 flat)} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNT L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 1200 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 1230 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {MNT: the slow tail, 44 nA (bias_gen's MNREF, W 48 L 4 at 20 uA, at the same density), always on: the OTA is biased at every step. Not L 20: the kit's nfet_01v8 at W 0.42 L 20 finds no DC solution near Vds = 0 at ss_cold (alone, with nrd 0.69), and took the fixture into a false state} 860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MNTF L=4 W=14.4 nf=2 mult=1 ad=2.088 as=4.176 pd=14.98 ps=29.96 nrd=0.0201389 nrs=0.0201389 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l55 sig_type=std_logic lab=ft}
C {lab_pin.sym} 780 1400 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 1430 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {MNTF: the fast start's tail, 6 uA (0.3 of MNREF): slews vgc at up to 0.3 V/us; with RDA, RDB its loop crosses at 0.25-0.40 MHz at step 7 over the corners} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MFS L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l60 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1620 30 0 1 {name=l61 sig_type=std_logic lab=ft}
C {lab_pin.sym} 1620 0 0 1 {name=l62 sig_type=std_logic lab=vss}
T {MFS: joins the fast tail while ta stands over about 0.4 V (lvt, its source near vss)} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MTK L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l63 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1580 200 0 0 {name=l64 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 230 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {MTK: L 8, about 90 nA from CT, ta from about vdd to MFS's cut-off (about 0.3 V) in 15-23 us (ff_cold to ss_hot; under 1 % of the fast tail left), then the slow loop alone; holds ta at vss after. At L 4 (7-8 us) the degenerated fast start left the canceller off 40 us into a lit power-up at ss_cold and ff_cold} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CT model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l67 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1600 430 0 1 {name=l68 sig_type=std_logic lab=g6}
T {CT: 1 pF from g6: its rising edge (enabling, or the supply at steps 6-7) lifts ta about 0.97 of the swing; falling, ta dips to MTK's junction} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l69 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1600 630 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {Cc: 16.2 pF, with MCS's gate (about 4 pF) about 20 pF on vgc (at 13 pF the crossover reached 30 kHz at ss_cold, 1.5 x step 6's mean, and lifted its lit Zt 3.6 % at 1 MHz), to vdd so that MCS's Vgs holds through supply steps} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l72 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 1620 830 0 1 {name=l73 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1620 800 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {MIP, MIN: 5 V inverter on the word pin (its edges overshoot both rails): g6 at the core's rails} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=MIN L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l75 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1580 1000 0 0 {name=l76 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 1620 1030 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MIP2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l80 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1620 1230 0 1 {name=l81 sig_type=std_logic lab=g6b}
C {lab_pin.sym} 1620 1200 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {MIP2, MIN2: 5 V (vdd across them when off), g6b for MCO and MSI: at power-up it rises with the supply, not with the word pin} 1660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1400 0 0 {name=MIN2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l83 sig_type=std_logic lab=g6b}
C {lab_pin.sym} 1580 1400 0 0 {name=l84 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1620 1430 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MCOD L=0.35 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l87 sig_type=std_logic lab=din}
C {lab_pin.sym} 2380 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l89 sig_type=std_logic lab=din}
C {lab_pin.sym} 2420 0 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {MCOD: the dummy's copy of MCO's load on in at half size (the dummy is half the core): junctions 2.2 um2 and 10 um of gate overlap against MCO's drain, 2.9 um2 and 20 um, held off, both ends on din} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2460 400 0 0 {name=RDA W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2460 370 0 1 {name=l190 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2460 430 0 1 {name=l191 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2440 400 0 0 {name=l192 sig_type=std_logic lab=vss}
T {RDA, RDB: 25 kOhm in each side's source: at the fast start's 3 uA a side gm Rs is about 3, so the fast loop crosses at 0.36-0.40 MHz with 69-72 degrees at ss_cold and ff_cold, clear of the sense's pole (without them 0.8-0.94 MHz and 31-36 degrees at ss_cold, a step overshooting 36 %); at 40 kOhm the pair's current for a given error (about Vid / Rs) left a lit power-up's fast start too slow; at the slow tail's 22 nA gm Rs is about 0.02, so the slow loop is as before; equal drops, so the built-in offset is too} 2520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2460 600 0 0 {name=RDB W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2460 570 0 1 {name=l193 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2460 630 0 1 {name=l194 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2440 600 0 0 {name=l195 sig_type=std_logic lab=vss}
