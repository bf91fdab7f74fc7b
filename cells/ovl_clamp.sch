v {xschem version=3.4.5 file_version=1.2
* ovl_clamp: the top step's overload clamp. A copy of M1 on the input against a set share of its own held dark
* current: once its current falls under about 0.8 of that (light too strong for the step) an lvt switch shorts fb
* to the input until the input is back.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=din}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=g1n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vcas}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {ovl_clamp: the top step's overload clamp. MDI, a 3 um copy of M1 on the input, works against MLA, a 3/4 share of its own dark current held by a slow servo (RS1, RS2, CS, CSL through MFZ) within a bound set against din (MLAC, MNBR, MBD), and MLB, a diode that carries the rest; light too strong for the step cuts MDI under MLA's share, MLB turns off and det rises. The pair MND/MNR against the hold vg pulls x2 down once det is 67-90 mV over it, MP1 (svt, on vsw) and the inverters on vsw close MSW from fb to the input until the input is back, and the closed switch freezes the servo (MP5, fz) while it is closed and 40-60 ns after, so that the strong light walks the hold little (about 0.9 mV/us at ff_hot, up to the bound at most). g1n arms it at the top step only; below it the hold waits at the bound. Between 3 and 4 x full scale at ff_hot, and armed under light at the hot corners, it does not hold Mfb under the rating (design notes, signoff/pending).} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MDI L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MDI_t sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 0 0 0 {name=l_MDI_g sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l_MDI_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_MDI_w sig_type=std_logic lab=vss}
T {MDI: M1's device at 3 of its 80 um on the input, so at M1's current density (about 15 uA); about 5 fF on the input, the top step's bandwidth budget} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MDC L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MDC_t sig_type=std_logic lab=det}
C {lab_pin.sym} -20 200 0 0 {name=l_MDC_g sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 230 0 1 {name=l_MDC_b sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 200 0 1 {name=l_MDC_w sig_type=std_logic lab=vss}
T {MDC: cascode on M2's line: det is a high-impedance node once MLB is off} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MLA L=0.35 W=3 nf=6 mult=1 ad=0.435 as=0.58 pd=4.74 ps=6.32 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_MLA_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l_MLA_g sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 430 0 1 {name=l_MLA_b sig_type=std_logic lab=det}
C {lab_pin.sym} 20 400 0 1 {name=l_MLA_w sig_type=std_logic lab=vdd}
T {MLA: 3 um in six 0.5 um fingers beside MLB, L 0.35 as MLB, gate on the hold vg: 3/4 of MDI's dark current. MLA and MLB are two devices, so their Vt mismatch moves the split and the trip: 0.43 and 0.72 mV of the trip's 2.32 mV sigma at ss_cold (chain deck, one device at a time by its kit sigma); at L 0.8, the same area, that part fell 3 to 4 times but det's lift per mV of input doubled and the trip fell under full scale} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MLB L=0.35 W=1 nf=2 mult=1 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_MLB_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l_MLB_g sig_type=std_logic lab=det}
C {lab_pin.sym} 20 630 0 1 {name=l_MLB_b sig_type=std_logic lab=det}
C {lab_pin.sym} 20 600 0 1 {name=l_MLB_w sig_type=std_logic lab=vdd}
T {MLB: W 1 (two 0.5 um fingers) L 0.35, a diode: carries the rest of MDI's dark current; once MDI falls under MLA's share it is off and det rises (about 0.5 V/ns at ss_hot); gate and drain on det, so kept small} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MFZ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_MFZ_t sig_type=std_logic lab=det}
C {lab_pin.sym} -20 800 0 0 {name=l_MFZ_g sig_type=std_logic lab=fz}
C {lab_pin.sym} 20 830 0 1 {name=l_MFZ_b sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 800 0 1 {name=l_MFZ_w sig_type=std_logic lab=vdd}
T {MFZ, MFZN: the servo's switch at det's end, so that the resistor's end capacitance stays off det (det read 25 fF with the resistor on it); off while fz is high. A transmission gate, so that the servo's island (vr, RS1, RS2, vg) has a conducting path as a DC solve starts from zero (with MFZ alone the block fixture's first solve took about three times the Newton iterations: design notes), and the two gates' kicks on vr are of opposite sign. Minimum size: frozen, MFZ leaks det's high level into vr (2 nA at ff_hot), so the hold walks about 0.9 mV/us through a long overload there, up to the bound at most; L 0.3 cuts the leak 160 x but conducts only 4.6 MOhm at ss_cold} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RS1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l_RS1_t sig_type=std_logic lab=vr}
C {lab_pin.sym} 0 1030 0 0 {name=l_RS1_b sig_type=std_logic lab=rsm}
C {lab_pin.sym} -20 1000 0 0 {name=l_RS1_w sig_type=std_logic lab=vss}
T {RS1, RS2: 0.4 MOhm with CS, CSL: RC about 0.8 us (0.5 MOhm left the hold 1.1 mV from det after the benches' 8 us at ss_cold, run b3_ovl_ss_cold, where the servo's switch adds about 0.5 MOhm); RS1 keeps RS2's end capacitance off det} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RS2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l_RS2_t sig_type=std_logic lab=rsm}
C {lab_pin.sym} 0 1230 0 0 {name=l_RS2_b sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 1200 0 0 {name=l_RS2_w sig_type=std_logic lab=vss}
T {RS2: the rest of the servo's resistor} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MVD L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l_MVD_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l_MVD_g sig_type=std_logic lab=g1n}
C {lab_pin.sym} 20 1430 0 1 {name=l_MVD_b sig_type=std_logic lab=det}
C {lab_pin.sym} 20 1400 0 1 {name=l_MVD_w sig_type=std_logic lab=vdd}
T {MVD: below the top step pulls det up towards vdd, so that the lower steps' light swings it less (it does not reach vdd: 1.69 V at step 1 at ff_cold, the sixth attempt's review)} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CS model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l_CS_t sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 1830 0 1 {name=l_CS_b sig_type=std_logic lab=vdd}
T {CS, CSL: 1.9 pF MIM, wholly to vdd: vg follows a supply step as det does, and starts at vdd (MLA off, no trip) until the bound (MBD) takes it down} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CSL model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l_CSL_t sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 2030 0 1 {name=l_CSL_b sig_type=std_logic lab=vdd}
T {CSL: the rest of the hold's capacitance, to vdd with CS} 60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l_MND_t sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 2200 0 0 {name=l_MND_g sig_type=std_logic lab=det}
C {lab_pin.sym} 20 2230 0 1 {name=l_MND_b sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 2200 0 1 {name=l_MND_w sig_type=std_logic lab=vss}
T {MND, MNR: pair of det against its hold vg, W 1 : 2 with the mirror's 1 : 1.67: x2 reaches MP1's turn-on once det is 67-90 mV over vg at the five corners (device sweep), against the 27-47 mV that the recovery's full scale lifts det; L 0.15 and W 1 for speed (L 0.3 read 90 mV more of Mfb at ss_hot; a wider pair at this tail starves MNR at ff_cold). Their Vt mismatch and the mirror's are 83 % of the trip's variance at ss_cold (chain deck)} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MNR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l_MNR_t sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 2400 0 0 {name=l_MNR_g sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 2430 0 1 {name=l_MNR_b sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 2400 0 1 {name=l_MNR_w sig_type=std_logic lab=vss}
T {MNR: the hold side of the pair, into the mirror's diode} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MNT L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l_MNT_t sig_type=std_logic lab=tl}
C {lab_pin.sym} -20 2600 0 0 {name=l_MNT_g sig_type=std_logic lab=din}
C {lab_pin.sym} 20 2630 0 1 {name=l_MNT_b sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 2600 0 1 {name=l_MNT_w sig_type=std_logic lab=vss}
T {MNT: the pair's 40 uA tail at M1's density from din; all of it into MND once det trips (a freeze device on det sharing it cost 48 mV of Mfb at ss_hot)} 60 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MPR L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l_MPR_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l_MPR_g sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 2830 0 1 {name=l_MPR_b sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 2800 0 1 {name=l_MPR_w sig_type=std_logic lab=vdd}
T {MPR, MPO: mirror 1 : 1.67; L 0.15 and small: pm is on the signal path (a W 2.5 mirror, or lvt L 0.35, slowed the trip 85-145 mV of Mfb at ss_hot)} 60 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MPO L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l_MPO_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l_MPO_g sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 3030 0 1 {name=l_MPO_b sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 3000 0 1 {name=l_MPO_w sig_type=std_logic lab=vdd}
T {MPO: x2's load, 1.67 x MPR} 60 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3200 0 0 {name=MPM L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l_MPM_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 3200 0 0 {name=l_MPM_g sig_type=std_logic lab=g1n}
C {lab_pin.sym} 20 3230 0 1 {name=l_MPM_b sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 3200 0 1 {name=l_MPM_w sig_type=std_logic lab=vdd}
T {MPM: below the top step holds pm at vsw, the mirror off, so that nothing holds x2 at vdd (at vdd it was kicked 2-4 mV over it at ff_hot, steps 3 and 5: 1.982-1.984 V); at vsw, not vdd, as the word's edge kicked pm 4.5 mV over vdd (gain_walk at tt, 1.804 V)} 60 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3400 0 0 {name=MPA2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l_MPA2_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 3400 0 0 {name=l_MPA2_g sig_type=std_logic lab=g1n}
C {lab_pin.sym} 20 3430 0 1 {name=l_MPA2_b sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 3400 0 1 {name=l_MPA2_w sig_type=std_logic lab=vdd}
T {MPA2: holds x2 at vsw below the top step, MP1 off and x2 0.08 V under vdd; a 5 V device, as every gate on the word (the word pins reach their level before the supply)} 60 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l_MP5_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 3600 0 0 {name=l_MP5_g sig_type=std_logic lab=x3b}
C {lab_pin.sym} 20 3630 0 1 {name=l_MP5_b sig_type=std_logic lab=fz}
C {lab_pin.sym} 20 3600 0 1 {name=l_MP5_w sig_type=std_logic lab=vsw}
T {MP5: fz to vsw (servo frozen) once the switch closes, x3b low: the freeze from the trip itself, nothing more on det; on vsw, as x3b is kicked under vss. The freeze lasts while the switch is closed (a freeze that ends by itself sagged through the overload: design notes)} 60 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3800 0 0 {name=CFZ model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3770 0 1 {name=l_CFZ_t sig_type=std_logic lab=fz}
C {lab_pin.sym} 0 3830 0 1 {name=l_CFZ_b sig_type=std_logic lab=vss}
T {CFZ, MN5: the freeze outlasts the closure by 40-60 ns (43 ns at ss_cold, 60 ns at ff_hot, design review R12), so the servo freezes once per run of ones, not once per closure; at ff_hot fz sags to 1.30 V inside PRBS7's six-bit run of zeros, and longer runs unfreeze the servo (each freeze's charge on vr walks the hold about 0.5 mV up)} 60 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4000 0 0 {name=MN5 L=6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l_MN5_t sig_type=std_logic lab=fz}
C {lab_pin.sym} -20 4000 0 0 {name=l_MN5_g sig_type=std_logic lab=din}
C {lab_pin.sym} 20 4030 0 1 {name=l_MN5_b sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 4000 0 1 {name=l_MN5_w sig_type=std_logic lab=vss}
T {MN5: fz's pull-down from din, tens of nA (L 6), into ta (tens of mV over vss), so that the kicks cannot take fz under vss} 60 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4200 0 0 {name=MNK L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l_MNK_t sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 4200 0 0 {name=l_MNK_g sig_type=std_logic lab=din}
C {lab_pin.sym} 20 4230 0 1 {name=l_MNK_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4200 0 1 {name=l_MNK_w sig_type=std_logic lab=vss}
T {MNK: keeps about 2 uA in the pair and MN5 below the top step, so that x2 and fz stay driven} 60 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4400 0 0 {name=MNA2 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l_MNA2_t sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 4400 0 0 {name=l_MNA2_g sig_type=std_logic lab=g1n}
C {lab_pin.sym} 20 4430 0 1 {name=l_MNA2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4400 0 1 {name=l_MNA2_w sig_type=std_logic lab=vss}
T {MNA2: arms the clamp at the top step (g1n high); a 5 V device: through a thin-oxide one's gate the tail kicked the word pin 0.3 mV over vdd at ff_hot} 60 4380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4600 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l_MP1_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 4600 0 0 {name=l_MP1_g sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 4630 0 1 {name=l_MP1_b sig_type=std_logic lab=x3}
C {lab_pin.sym} 20 4600 0 1 {name=l_MP1_w sig_type=std_logic lab=vsw}
T {MP1, MN1: x3 rises once x2 is about |Vt| under vsw; svt L 0.15: its larger Vt, falling at the hot corners, flattens the trip over the corners (an lvt L 0.35 MP1 tripped at 40 mV at ff_cold and 90 at ss_hot) and W 2 at L 0.15 switches 0.1 ns sooner at ss_hot; on vsw, so that x3 and what it drives stay under vsw plus the kicks} 60 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4800 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l_MN1_t sig_type=std_logic lab=x3}
C {lab_pin.sym} -20 4800 0 0 {name=l_MN1_g sig_type=std_logic lab=din}
C {lab_pin.sym} 20 4830 0 1 {name=l_MN1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4800 0 1 {name=l_MN1_w sig_type=std_logic lab=vss}
T {MN1: x3's pull-down, about 2 uA at M1's density from din} 60 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5000 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=l_MP3_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 5000 0 0 {name=l_MP3_g sig_type=std_logic lab=x3}
C {lab_pin.sym} 20 5030 0 1 {name=l_MP3_b sig_type=std_logic lab=x3b}
C {lab_pin.sym} 20 5000 0 1 {name=l_MP3_w sig_type=std_logic lab=vsw}
T {MP3, MN3: MSW's driver's input inverter, on vsw (on vdd its devices read 1.99-2.05 V when x3b is kicked under vss); W 1 each} 60 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5200 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l_MN3_t sig_type=std_logic lab=x3b}
C {lab_pin.sym} -20 5200 0 0 {name=l_MN3_g sig_type=std_logic lab=x3}
C {lab_pin.sym} 20 5230 0 1 {name=l_MN3_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 5200 0 1 {name=l_MN3_w sig_type=std_logic lab=vss}
T {MN3: see MP3} 60 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5400 0 0 {name=MPI L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l_MPI_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 5400 0 0 {name=l_MPI_g sig_type=std_logic lab=x3b}
C {lab_pin.sym} 20 5430 0 1 {name=l_MPI_b sig_type=std_logic lab=ctl}
C {lab_pin.sym} 20 5400 0 1 {name=l_MPI_w sig_type=std_logic lab=vsw}
T {MPI, MNI: MSW's gate driver on vsw (on vdd the switch's channel kicked its gate to 2.03 V at ff_hot in attempt 4); MPI's n-well on vsw too, as ctl is kicked under vss} 60 5380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5570 0 1 {name=l_MNI_t sig_type=std_logic lab=ctl}
C {lab_pin.sym} -20 5600 0 0 {name=l_MNI_g sig_type=std_logic lab=x3b}
C {lab_pin.sym} 20 5630 0 1 {name=l_MNI_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 5600 0 1 {name=l_MNI_w sig_type=std_logic lab=vss}
T {MNI: holds MSW's gate at vss off: its Vgs is then minus the input's level} 60 5580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5800 0 0 {name=MSW L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l_MSW_t sig_type=std_logic lab=in}
C {lab_pin.sym} -20 5800 0 0 {name=l_MSW_g sig_type=std_logic lab=ctl}
C {lab_pin.sym} 20 5830 0 1 {name=l_MSW_b sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 5800 0 1 {name=l_MSW_w sig_type=std_logic lab=vss}
T {MSW: fb to the input when on; body on vss, so no junction joins fb to the input; W 4: W 6 and W 8 read 2.05 and 2.08 V at ss_hot, on the last strong edge (before the freeze's hold; not traced)} 60 5780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 6000 0 0 {name=RSW1 W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5970 0 0 {name=l_RSW1_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 6030 0 0 {name=l_RSW1_b sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 6000 0 0 {name=l_RSW1_w sig_type=std_logic lab=vss}
T {RSW1, RSW2: 8 and 187 kOhm, vsw = 0.959 vdd, 9 uA at tt: MSW's on-state gate, and with it the switch's drop out - in that Mfb's gate follows on Cboot, is vsw less its sag (vsw 1.8 % higher and CSW doubled read 19 mV less of Mfb at ss_hot)} 60 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 6200 0 0 {name=RSW2 W=0.35 L=187 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 6170 0 0 {name=l_RSW2_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} 0 6230 0 0 {name=l_RSW2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 6200 0 0 {name=l_RSW2_w sig_type=std_logic lab=vss}
T {RSW2: the divider's lower leg} 60 6180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 6400 0 0 {name=CSW model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 6370 0 1 {name=l_CSW_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} 0 6430 0 1 {name=l_CSW_b sig_type=std_logic lab=vss}
T {CSW: 0.8 pF, holds vsw while MSW's gate and CFZ charge (a 50 fF CFZ sagged MSW's gate 80 mV on 0.39 pF: Mfb 2.12 V at ss_hot)} 60 6380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 6600 0 0 {name=MSWd L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6570 0 1 {name=l_MSWd_t sig_type=std_logic lab=din}
C {lab_pin.sym} -20 6600 0 0 {name=l_MSWd_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 6630 0 1 {name=l_MSWd_b sig_type=std_logic lab=din}
C {lab_pin.sym} 20 6600 0 1 {name=l_MSWd_w sig_type=std_logic lab=vss}
T {MSWd: the dummy's half-size copy of MSW's input side, held off: both ends on din, gate on vss} 60 6580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MFZN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l_MFZN_t sig_type=std_logic lab=det}
C {lab_pin.sym} 780 800 0 0 {name=l_MFZN_g sig_type=std_logic lab=fzb}
C {lab_pin.sym} 820 830 0 1 {name=l_MFZN_b sig_type=std_logic lab=vr}
C {lab_pin.sym} 820 800 0 1 {name=l_MFZN_w sig_type=std_logic lab=vss}
T {MFZN: the gate's lvt NMOS half, minimum size: det stands 1.0-1.5 V, so fzb at vsw leaves it 0.3-0.8 V of Vgs} 860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MFZP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l_MFZP_t sig_type=std_logic lab=vsw}
C {lab_pin.sym} 780 1000 0 0 {name=l_MFZP_g sig_type=std_logic lab=fz}
C {lab_pin.sym} 820 1030 0 1 {name=l_MFZP_b sig_type=std_logic lab=fzb}
C {lab_pin.sym} 820 1000 0 1 {name=l_MFZP_w sig_type=std_logic lab=vsw}
T {MFZP, MFZI: fzb, fz's inverse for MFZN, minimum size on vsw as the rest of the logic; it turns at about vsw/2 as fz decays, with MFZ} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MFZI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l_MFZI_t sig_type=std_logic lab=fzb}
C {lab_pin.sym} 780 1200 0 0 {name=l_MFZI_g sig_type=std_logic lab=fz}
C {lab_pin.sym} 820 1230 0 1 {name=l_MFZI_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l_MFZI_w sig_type=std_logic lab=vss}
T {MFZI: see MFZP} 860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=MLAC L=0.35 W=3 nf=6 mult=1 ad=0.435 as=0.58 pd=4.74 ps=6.32 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l_MLAC_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l_MLAC_g sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 1430 0 1 {name=l_MLAC_b sig_type=std_logic lab=bnd}
C {lab_pin.sym} 820 1400 0 1 {name=l_MLAC_w sig_type=std_logic lab=vdd}
T {MLAC, MNBR, MBD: the hold's bound against the dark reference din. MLAC, a copy of MLA (to be resized with it), on the hold, against MNBR under MNBC, a cascoded copy of MDI and MDC at 0.42 of them on din: inside the bound MLAC carries more and bnd sits near vdd; once the hold rises so far that MLAC's current falls under MNBR's, bnd falls and MBD holds vg there, so slow or steady light that the servo follows, or a long overload's walk, cannot take the hold past it. MLAC at MLA's full size: at 4 of its 6 fingers the bound's onset reached into the dark hold in one of 30 mismatch seeds at ff_cold} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=MNBR L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l_MNBR_t sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 1600 0 0 {name=l_MNBR_g sig_type=std_logic lab=din}
C {lab_pin.sym} 820 1630 0 1 {name=l_MNBR_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l_MNBR_w sig_type=std_logic lab=vss}
T {MNBR: 0.42 of MDI's width, L 0.15 at M1's density as MDI, so the bound follows MDI's dark current over the corners; the bound's onset (1 nA into MBD) stands 88-147 mV over the dark hold at the five corners, 79 +- 26 mV at ff_cold over 30 mismatch seeds (110 +- 25 ss_cold, 106 +- 24 ff_hot), the bound at 0.5 uA 123-196 mV (device sweeps)} 860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2200 0 0 {name=MNBC L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l_MNBC_t sig_type=std_logic lab=bnd}
C {lab_pin.sym} 780 2200 0 0 {name=l_MNBC_g sig_type=std_logic lab=vcas}
C {lab_pin.sym} 820 2230 0 1 {name=l_MNBC_b sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 2200 0 1 {name=l_MNBC_w sig_type=std_logic lab=vss}
T {MNBC: MDC's copy at MDI's ratio, so MNBR's drain stands at dn's level; uncascoded, at L 0.15 the drain's 1-2 V doubled its current per um against MDI's and the bound sat on the dark hold at ff_cold (vg 12.6 mV under det, run b1_ovl_ff_cold)} 860 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MBD L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l_MBD_t sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 1800 0 0 {name=l_MBD_g sig_type=std_logic lab=bnd}
C {lab_pin.sym} 820 1830 0 1 {name=l_MBD_b sig_type=std_logic lab=bnd}
C {lab_pin.sym} 820 1800 0 1 {name=l_MBD_w sig_type=std_logic lab=vdd}
T {MBD: a diode from vg to bnd, off (bnd over vg) inside the bound; past it bnd falls and MBD takes MNBR's excess from vg, so vg sees MLAC's transconductance there; below the top step it is the preset (MVR). lvt for headroom at ss_cold (an svt MBD needs bnd about 0.85 V under vg, and the bound stood 230-750 mV over the dark hold); L 2 for its leak into vg at ff_hot, 0.4-0.8 nA (80-120 nA at L 0.35, 40-60 mV of hold error)} 860 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2000 0 0 {name=MVR L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l_MVR_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2000 0 0 {name=l_MVR_g sig_type=std_logic lab=g1n}
C {lab_pin.sym} 820 2030 0 1 {name=l_MVR_b sig_type=std_logic lab=rsm}
C {lab_pin.sym} 820 2000 0 1 {name=l_MVR_w sig_type=std_logic lab=vdd}
T {MVR: below the top step pulls the servo's resistor up from its midpoint, and MBD takes it, so vg waits at the bound whatever det does and the top step arms on the side that does not trip; L 20, weak (under 1 uA), so that the preset sits near the bound's onset (at L 0.5 vg waited 23 mV higher, and light 40 ns after arming read Mfb 2.36 V against 2.25 V at ff_cold); a 5 V device, as every gate on the word} 860 1980 0 0 0.2 0.2 {}
