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
C {iopin.sym} -400 -260 0 0 {name=p8 lab=nw}
T {gain_cancel: steps 6-7 (g6n low) source the photocurrent's mean into in, so the feedback carries only the signal and M1 keeps
its load current. Servo: a two-stage Miller integrator drives MCS until the low-passed out - in is zero. out - in is the feedback's DC drop,
with the sign of its current whatever M1 does, so the loop cannot invert and its one DC state has the canceller at the mean (Kirchhoff at in).
Off (steps 0-5): MCO's gate at vdd with nc held a threshold under vdd (a reverse Vgs, no channel leakage into in), the amplifier unbiased with da, o1 and vgc joined
below vdd, the sense cut at both ends by MSO, MSI and held at din's level, so no resistor of the sense hangs on in and no
node of the amplifier's NMOS sits at vdd, where a switching edge would lift it over the oxide's 1.98 V; the switches' n-well sits on nw, 0.1 V under vdd, so that a gate on the
word pin at vss does not stand the whole supply, and the NMOS switches on in's side take g6nh, high at nw; everything else on g6n and g6 is 5 V (the word's edges overshoot both rails). Loop: Gm1 about 0.7 uS into Cm 16.2 pF, times gm(MCS) x Rf (about 1):
crossover 7-9 kHz (block fixture), so that across 72 identical bits (463 ns) its current moves under 0.2 % of the p-p, 88 degrees, and the other poles at 5-20 MHz (the mirror's doublet, the sense's low-pass, the second stage at gm2 over
vgc's 2.3 pF), so that with light Zt stays within about 1 % of the dark Zt from 1 MHz up.
Dark, a built-in offset of 20-24 mV (out above in: RDB 12 % under RDA, and MP2 needs o1 above the mirror's da) holds it off against the pair's and mirror's mismatch
(sigma about 4 mV at ss_cold). Enabling, and power-up at steps 6-7: a fast start (MFA-MFPB, 8 uA, timed by ta) slews Cm for the first 4 us, then hands over to the slow loop. A light step
without it settles in the slow loop's time, tens of us.} -400 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCS L=0.5 W=480 nf=96 mult=1 ad=69.6 as=71.05 pd=507.84 ps=518.42 nrd=0.000604167 nrs=0.000604167 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MCS: the servoed source, about 1.5 mA at ss_cold with vgc at 0.2 V and in at 0.9 V; standard Vt so that it is off with vgc at vdd - 0.1 V at ff_hot (an lvt leaked 180 uA dark)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MCO L=0.35 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=nw}
T {MCO: the switch on in, gate at vss on (deep triode); off its gate at vdd and nc at vss, a reverse Vgs from in: about 5 fF and pA on in; W 20 the least for 1.5 mA at ss_cold; its well on nw (with vdd there, a 0.4 mV dip of g6n under vss read 1.9804 V at ff_hot)} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=g6nh}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MND, MNDD, MPNC: off, nc on a diode fed 90 nA (MPNC, mirrored from MNK2 by MPK): 0.3-0.5 V, so MCO sees a reverse Vgs from in (no channel leakage) and the word's edge, which kicks nc 20-70 mV down, leaves it above vss (held at vss it dipped 17 mV under, over the oxide's 1.98 V to vdd); on, MPNC's 90 nA joins the canceller's current} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNDD L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l13 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 1200 0 0 {name=l14 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPNC L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l18 sig_type=std_logic lab=pk}
C {lab_pin.sym} 20 1430 0 1 {name=l19 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 1400 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPK L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l22 sig_type=std_logic lab=pk}
C {lab_pin.sym} 20 1630 0 1 {name=l23 sig_type=std_logic lab=pk}
C {lab_pin.sym} 20 1600 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNK2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l25 sig_type=std_logic lab=pk}
C {lab_pin.sym} -20 1800 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1830 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MSD L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=g6}
C {lab_pin.sym} 20 630 0 1 {name=l31 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {MSD, MSC (5 V, on g6): off, da, o1 and vgc joined (Cm at 0 V) on MPA, MPB and MP2 as diodes, sunk by MNK below vdd (see MNK), MCS off; on enabling vgc lands where MCS carries about 1 uA} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MSC L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 800 0 0 {name=l34 sig_type=std_logic lab=g6}
C {lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MCOD L=0.35 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l37 sig_type=std_logic lab=din}
C {lab_pin.sym} -20 1000 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l39 sig_type=std_logic lab=din}
C {lab_pin.sym} 20 1000 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {MCOD: the dummy's half-size copy of MCO on din, held off as MCO is at steps 0-5, so din's capacitance and leakage track; both its ends on din (with one on vss its gate stood the whole supply, 1.98 V)} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MSO L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l41 sig_type=std_logic lab=xo}
C {lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 820 30 0 1 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l44 sig_type=std_logic lab=nw}
T {MSO, MSI: the sense's switches at out and at in, PMOS on the word pin, wells on nw; W 4 so that their on resistance stays under RSO, RSI; off, only their 1.2 fF junction on the node} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MSI L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l45 sig_type=std_logic lab=xi}
C {lab_pin.sym} 780 200 0 0 {name=l46 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 820 230 0 1 {name=l47 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 200 0 1 {name=l48 sig_type=std_logic lab=nw}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RSO W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 1 {name=l49 sig_type=std_logic lab=xo}
C {lab_pin.sym} 800 430 0 1 {name=l50 sig_type=std_logic lab=so}
C {lab_pin.sym} 780 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {RSO, CSO and RSI, CSI: 30 kOhm and 0.13 pF a side (with MNA's gate about 0.25 pF), a low-pass near 20 MHz: the bit rate's fundamental 4x down at the amplifier, which is linear to 0.3 V; at 2 MHz (150 kOhm, 0.5 pF) it lagged the loop 10 degrees at 1 MHz and Zt with light rose 15 %} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CSO model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l52 sig_type=std_logic lab=so}
C {lab_pin.sym} 800 630 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=RSI W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 1 {name=l54 sig_type=std_logic lab=xi}
C {lab_pin.sym} 800 830 0 1 {name=l55 sig_type=std_logic lab=si}
C {lab_pin.sym} 780 800 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CSI model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l57 sig_type=std_logic lab=si}
C {lab_pin.sym} 800 1030 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MHO L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l59 sig_type=std_logic lab=so}
C {lab_pin.sym} 780 1200 0 0 {name=l60 sig_type=std_logic lab=g6nh}
C {lab_pin.sym} 820 1230 0 1 {name=l61 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 1200 0 1 {name=l62 sig_type=std_logic lab=vss}
T {MHO, MHI, RH: off, so and si held at din (the dark input level) through 500 kOhm, so that they neither float to a rail nor load the dummy's input above 0.3 MHz} 860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MHI L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l63 sig_type=std_logic lab=si}
C {lab_pin.sym} 780 1400 0 0 {name=l64 sig_type=std_logic lab=g6nh}
C {lab_pin.sym} 820 1430 0 1 {name=l65 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 1400 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1600 0 0 {name=RH W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1570 0 1 {name=l67 sig_type=std_logic lab=hold}
C {lab_pin.sym} 800 1630 0 1 {name=l68 sig_type=std_logic lab=din}
C {lab_pin.sym} 780 1600 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNA L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l70 sig_type=std_logic lab=da}
C {lab_pin.sym} 1580 0 0 0 {name=l71 sig_type=std_logic lab=so}
C {lab_pin.sym} 1620 30 0 1 {name=l72 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1620 0 0 1 {name=l73 sig_type=std_logic lab=vss}
T {MNA, MNB: lvt pair, 16 um2 for offset (1 mV is 6 uA at step 7); inputs at 0.6-0.9 V leave the tail 0.1-0.3 V. out above in raises o1, which turns MP2 down and vgc down: more current} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MNB L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l74 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1580 200 0 0 {name=l75 sig_type=std_logic lab=si}
C {lab_pin.sym} 1620 230 0 1 {name=l76 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1620 200 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=RDA W=0.35 L=1320 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 1 {name=l78 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1600 430 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {RDA, RDB: 1.2 and 1.06 MOhm degeneration (0.15 V at 0.125 uA): Gm1 about 0.7 uS for the slow crossover (at 150 kOhm and 2 uA, 5 uS put it at 56-103 kHz and 72 identical bits drooped 14-19 %), linear to about 0.3 V; RDB 12 % less is about 15 mV of the built-in offset} 1640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RDB W=0.35 L=1161.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l81 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1600 630 0 1 {name=l82 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 600 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNT L=8 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l84 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1580 800 0 0 {name=l85 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 830 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l87 sig_type=std_logic lab=vss}
T {MNT: 0.25 uA tail, 1/80 of bias_gen's reference MNREF (W 48 L 4, 20 uA), for Gm1 at the slow crossover} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNK L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l88 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1580 1200 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 1230 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l91 sig_type=std_logic lab=vss}
T {MNK, MNKS (5 V, on g6n): off, about 0.36 uA out of the joined da, o1, vgc (bias_gen's line at 1/57): with the 30 uA second stage's wide MP2, 90 nA parked them only 43 mV under vdd at ff_hot, and the enabling edge lifted da to 1.9887 V} 1660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1400 0 0 {name=MNKS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l92 sig_type=std_logic lab=da}
C {lab_pin.sym} 1580 1400 0 0 {name=l93 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 1620 1430 0 1 {name=l94 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1620 1400 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=MNE L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l96 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 1000 0 0 {name=l97 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1620 1030 0 1 {name=l98 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1620 1000 0 1 {name=l99 sig_type=std_logic lab=vss}
T {MNE, MNE2: the tail's and the second stage's switches (5 V, on g6), off at steps 0-5: the amplifier draws only MNK's 0.36 uA; MNE2 W 4 for under 0.1 V at 30 uA} 1660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPA L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l100 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2380 0 0 0 {name=l101 sig_type=std_logic lab=da}
C {lab_pin.sym} 2420 30 0 1 {name=l102 sig_type=std_logic lab=da}
C {lab_pin.sym} 2420 0 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {MPA, MPB: mirror, lvt like MP2, so that o1 sits near where MP2 needs it (an svt mirror left 9 mV of offset), L 4 for output resistance} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=MPB L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l104 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2380 200 0 0 {name=l105 sig_type=std_logic lab=da}
C {lab_pin.sym} 2420 230 0 1 {name=l106 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2420 200 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=RMA W=0.35 L=1320 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 430 0 1 {name=l109 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2380 400 0 0 {name=l110 sig_type=std_logic lab=vss}
T {RMA, RMB: 1.2 MOhm mirror degeneration (0.15 V at 0.125 uA): the mirror's Vt mismatch referred to the input about 1x, not the 6x of gm(MPA)/Gm1} 2440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RMB W=0.35 L=1320 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 630 0 1 {name=l112 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2380 600 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MP2 L=1 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=37.16 ps=46.4 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l115 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3220 30 0 1 {name=l116 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 3220 0 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {MP2: second stage, 30 uA at about MPA's density, L 1: gm2 about 0.28 mS against vgc's 2.3 pF (MCS's gate), a pole near 20 MHz (8 uA at L 4 lagged the loop 35 degrees at 1 MHz with Cm at 16.2 pF); o1 sits about 0.19 V above da, 2-6 mV of the built-in offset; joined off, it puts vgc where MCS carries about 1 uA when it is enabled} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MN2 L=4 W=76.8 nf=16 mult=1 ad=11.14 as=12.53 pd=81.4 ps=91.6 nrd=0.00378 nrs=0.00378 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l118 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3180 400 0 0 {name=l119 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3220 430 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 400 0 1 {name=l121 sig_type=std_logic lab=vss}
T {MN2: its 30 uA load, from ibias (1.6 x MNREF); pulls vgc to 0.2 V for the largest current} 3260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 600 0 0 {name=MNE2 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l122 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 3180 600 0 0 {name=l123 sig_type=std_logic lab=g6}
C {lab_pin.sym} 3220 630 0 1 {name=l124 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3220 600 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 800 0 0 {name=Cm model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 1 {name=l126 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3200 830 0 1 {name=l127 sig_type=std_logic lab=cz}
T {Cm, RZ: Miller integrator, 16.2 pF (9 units of 30 um) from o1 to vgc, the crossover (5.4 pF put it at 135-260 kHz); RZ 3.6 kOhm, 1/gm2 at tt, puts the zero far out: 2 kOhm over 1/gm2 left a proportional path that held Zt 3 % under the dark Zt from 1 MHz up} 3240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1000 0 0 {name=RZ W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 970 0 1 {name=l128 sig_type=std_logic lab=cz}
C {lab_pin.sym} 3200 1030 0 1 {name=l129 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 3180 1000 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l132 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 4020 30 0 1 {name=l133 sig_type=std_logic lab=g6}
C {lab_pin.sym} 4020 0 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {MIP, MIN: g6, the inverse of g6n, for the amplifier's switches; 5 V, as is everything on g6: the minimum thin-oxide inverter's output overshot both rails on the word's edge (2.009 V at ff_hot)} 4060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 200 0 0 {name=MIN L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l135 sig_type=std_logic lab=g6}
C {lab_pin.sym} 3980 200 0 0 {name=l136 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 4020 230 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 200 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 0 0 0 {name=RNW W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4800 -30 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4800 30 0 1 {name=l140 sig_type=std_logic lab=nw}
C {lab_pin.sym} 4780 0 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MNW L=4 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l142 sig_type=std_logic lab=nw}
C {lab_pin.sym} 4780 200 0 0 {name=l143 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4820 230 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 200 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 400 0 0 {name=CNW model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 370 0 1 {name=l146 sig_type=std_logic lab=nw}
C {lab_pin.sym} 4800 430 0 1 {name=l147 sig_type=std_logic lab=vss}
T {RNW, MNW, CNW: the n-well of MCO, MSO and MSI, 0.1 V under vdd (100 kOhm, 1 uA from ibias, 1/20 of MNREF), 0.5 pF against the word's edges: a gate on g6n at vss stands about 1.88 V at 1.98 V, and the well stays over in, out and nc (under 1.1 V)} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 0 0 0 {name=MFA L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l148 sig_type=std_logic lab=fx}
C {lab_pin.sym} 5580 0 0 0 {name=l149 sig_type=std_logic lab=so}
C {lab_pin.sym} 5620 30 0 1 {name=l150 sig_type=std_logic lab=ft}
C {lab_pin.sym} 5620 0 0 1 {name=l151 sig_type=std_logic lab=vss}
T {MFA, MFB, MFPA, MFPB: fast start, an undegenerated copy of the input pair into o1 with its own mirror, 8 uA for the first 4 us after enabling: 20x Gm1, and 8 uA to slew Cm, where Gm1 gives 0.5 uA (the canceller took 24 us to come within 2 % without it); MFB 1.5 x MFA, about the main pair's built-in offset (out above in), so that it holds off in the dark and hands over to the main pair near its balance (at 1.3 x power-up handed over within 0.5 %, but enabling took 33 us to come within 2 %, against 4.2 us at 1.5 x)} 5660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 200 0 0 {name=MFB L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l152 sig_type=std_logic lab=o1}
C {lab_pin.sym} 5580 200 0 0 {name=l153 sig_type=std_logic lab=si}
C {lab_pin.sym} 5620 230 0 1 {name=l154 sig_type=std_logic lab=ft}
C {lab_pin.sym} 5620 200 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 400 0 0 {name=MFPA L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 400 0 0 {name=l157 sig_type=std_logic lab=fda}
C {lab_pin.sym} 5620 430 0 1 {name=l158 sig_type=std_logic lab=fda}
C {lab_pin.sym} 5620 400 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 600 0 0 {name=MFPB L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 600 0 0 {name=l161 sig_type=std_logic lab=fda}
C {lab_pin.sym} 5620 630 0 1 {name=l162 sig_type=std_logic lab=o1}
C {lab_pin.sym} 5620 600 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 800 0 0 {name=MFS L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 770 0 1 {name=l164 sig_type=std_logic lab=ft}
C {lab_pin.sym} 5580 800 0 0 {name=l165 sig_type=std_logic lab=ta}
C {lab_pin.sym} 5620 830 0 1 {name=l166 sig_type=std_logic lab=fs1}
C {lab_pin.sym} 5620 800 0 1 {name=l167 sig_type=std_logic lab=vss}
T {MFS, MFE, MFT: the fast start's tail, 8 uA (MFT, 0.4 x MNREF), on while ta is high and the canceller enabled; MFE 5 V, on g6, and MFS 5 V, on ta (thin, its gate stood ta's 1.982 V at ff_hot in the walk: ta sits at vdd while off)} 5660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 1000 0 0 {name=MFE L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 970 0 1 {name=l168 sig_type=std_logic lab=fs1}
C {lab_pin.sym} 5580 1000 0 0 {name=l169 sig_type=std_logic lab=g6}
C {lab_pin.sym} 5620 1030 0 1 {name=l170 sig_type=std_logic lab=fs2}
C {lab_pin.sym} 5620 1000 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1200 0 0 {name=MFT L=4 W=19.2 nf=4 mult=1 ad=2.784 as=4.176 pd=20.36 ps=30.54 nrd=0.0151042 nrs=0.0151042 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 1170 0 1 {name=l172 sig_type=std_logic lab=fs2}
C {lab_pin.sym} 5580 1200 0 0 {name=l173 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 5620 1230 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 1200 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 0 0 0 {name=MTP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 0 0 0 {name=l177 sig_type=std_logic lab=g6}
C {lab_pin.sym} 6420 30 0 1 {name=l178 sig_type=std_logic lab=ta}
C {lab_pin.sym} 6420 0 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {MTP, MTE, MTK, CT: the fast start's timer: ta held at vdd while off, then run down by 90 nA (MTK, as MNK) into 0.24 pF, so that MFS turns the tail off about 4 us after enabling, and stays off; MTP, MTE 5 V, on g6; CT to vdd, so that ta comes up with the supply and a power-up at steps 6-7 gets the fast start too (to vss, the slow loop alone was 1.86 mA off 40 us after power-up at step 7)} 6460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 200 0 0 {name=MTE L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 170 0 1 {name=l180 sig_type=std_logic lab=ta}
C {lab_pin.sym} 6380 200 0 0 {name=l181 sig_type=std_logic lab=g6}
C {lab_pin.sym} 6420 230 0 1 {name=l182 sig_type=std_logic lab=tk}
C {lab_pin.sym} 6420 200 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6400 400 0 0 {name=MTK L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 370 0 1 {name=l184 sig_type=std_logic lab=tk}
C {lab_pin.sym} 6380 400 0 0 {name=l185 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 6420 430 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 400 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 600 0 0 {name=CT model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 6400 570 0 1 {name=l188 sig_type=std_logic lab=ta}
C {lab_pin.sym} 6400 630 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6400 800 0 0 {name=MFK L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 770 0 1 {name=l194 sig_type=std_logic lab=fk}
C {lab_pin.sym} 6380 800 0 0 {name=l195 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 6420 830 0 1 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 800 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7200 0 0 0 {name=MFXA L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l214 sig_type=std_logic lab=fx}
C {lab_pin.sym} 7180 0 0 0 {name=l215 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 7220 30 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 0 0 1 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7200 600 0 0 {name=MFOA L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 570 0 1 {name=l226 sig_type=std_logic lab=o1}
C {lab_pin.sym} 7180 600 0 0 {name=l227 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 7220 630 0 1 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 600 0 1 {name=l229 sig_type=std_logic lab=vss}
T {MFXA, MFOA: about 60 nA each (L 12, 1/340 of MNREF; at 12 nA, three L 20 in series, and at 35 nA the DC solve failed at ss_cold), one out of fx through MFC and MFPA, one out of o1 against MFPB's copy of it, so that once the fast start ends its nodes stay biased with no tail current through MFA and MFB (no gm in the slow loop); with fx floating behind MFC it rose to 2.013 V at ff_hot in the walk} 7260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 1200 0 0 {name=MFC L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 1170 0 1 {name=l210 sig_type=std_logic lab=fda}
C {lab_pin.sym} 6380 1200 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6420 1230 0 1 {name=l212 sig_type=std_logic lab=fx}
C {lab_pin.sym} 6420 1200 0 1 {name=l213 sig_type=std_logic lab=vss}
T {MFC: 5 V cascode on MFA's drain, gate on vdd: with the keep-alive off while enabled, fda floated to vdd once the fast start ended, and MFA's drain stood 1.995 V to vss (ff_hot, step 6 PRBS); behind MFC, held by MFXA, it sits a 5 V threshold under vdd} 6460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 1000 0 0 {name=MFKS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 970 0 1 {name=l206 sig_type=std_logic lab=ft}
C {lab_pin.sym} 6380 1000 0 0 {name=l207 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 6420 1030 0 1 {name=l208 sig_type=std_logic lab=fk}
C {lab_pin.sym} 6420 1000 0 1 {name=l209 sig_type=std_logic lab=vss}
T {MFK, MFKS: the fast start's keep-alive, about 90 nA while the canceller is off (MFKS, 5 V, on g6n), so that its idle gm (1.3 uS) stays out of the slow loop (at L 20 the ss_hot walk's power-up failed to converge), and so that no node of it floats at the enabling edge: idle, fda sat at vdd and MFA's channel charge at the enabling edge lifted it to 2.05 V (ff_hot walk); held a threshold under vdd by a cascode instead, MFA's drain alone went to 2.57 V} 6460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 400 0 0 {name=MIP2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l198 sig_type=std_logic lab=nw}
C {lab_pin.sym} 3980 400 0 0 {name=l199 sig_type=std_logic lab=g6}
C {lab_pin.sym} 4020 430 0 1 {name=l200 sig_type=std_logic lab=g6nh}
C {lab_pin.sym} 4020 400 0 1 {name=l201 sig_type=std_logic lab=nw}
T {MIP2, MIN2 (5 V, on g6): g6nh, g6n again but high at nw, for the NMOS switches on in's side (MND, MHO, MHI): on g6n itself their gates stood the pin's overshoot over vdd (1.9801 V at ff_hot)} 4060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 600 0 0 {name=MIN2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l202 sig_type=std_logic lab=g6nh}
C {lab_pin.sym} 3980 600 0 0 {name=l203 sig_type=std_logic lab=g6}
C {lab_pin.sym} 4020 630 0 1 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 600 0 1 {name=l205 sig_type=std_logic lab=vss}
