v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vgu}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vgb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=stop}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=rbot}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vcas}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vbp}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
T {tia_core: the drawn core. Cascoded nfet_01v8_lvt common-source TIA with triode-MOSFET feedback (Mfb, in its
own p-well island in deep n-well, body on the input, gate vgb driven from fb_gate), MIM Cf across it, and the
eight body-to-own-source replica units of Mfb that the tracking loop matches to the poly reference.} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1: 400 uA at 5 uA/um, gm 7 mS (gm/Id 17): input noise and GBW; Cgg 55 fF, under the 0.5 pF diode} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2: cascode at 20 uA/um as the vcas diode, so n1 sits 0.25 V up; kills M1's Miller Cgd} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 L=0.5 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M3: 400 uA load, 20:1 from the vbp diode (W=2 L=0.5); Vov 0.45 V keeps its noise low} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=Mfb L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=fb}
C {lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 420 -70 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=in}
T {Mfb: W/L 0.29: Rf = Rref/8 needs Vgs about 1.6 V at ff_hot (W 1.2: 2.10 V, over the oxide's 1.98 V), 1.0 V at ss_cold; wider would cut the DC linearity at ss_cold (Vds/Vov); 7 um2 for dVt/Vov} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=Cf model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 -70 0 1 {name=l18 sig_type=std_logic lab=fb}
T {Cf: about 12.5 fF MIM (top plate on in), 2.35 um square: with the off gain shunts' 11 fF between in and fb and the cascode line's filter it puts the top step's bandwidth within -3.2 / +3.1 % of the design before the gain control at every corner, dark and lit (the 2 um one read +1.6 to +10.9 %); the bootstrap makes Mfb's input-side gate charge (~25 fF) feedback too} 740 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -400 0 0 {name=R8 L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l19 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1080 -400 0 0 {name=l20 sig_type=std_logic lab=vgu}
C {lab_pin.sym} 1120 -370 0 1 {name=l21 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1120 -400 0 1 {name=l22 sig_type=std_logic lab=s7}
T {R1-R8: replica units, Mfb's size; in series 150 kOhm = 8 Rf; each body on its own source; the bottom one sees the largest Vgs} 1160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -280 0 0 {name=R7 L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l23 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1080 -280 0 0 {name=l24 sig_type=std_logic lab=vgu}
C {lab_pin.sym} 1120 -250 0 1 {name=l25 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1120 -280 0 1 {name=l26 sig_type=std_logic lab=s6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -160 0 0 {name=R6 L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 1 {name=l27 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1080 -160 0 0 {name=l28 sig_type=std_logic lab=vgu}
C {lab_pin.sym} 1120 -130 0 1 {name=l29 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1120 -160 0 1 {name=l30 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -40 0 0 {name=R5 L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l31 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1080 -40 0 0 {name=l32 sig_type=std_logic lab=vgu}
C {lab_pin.sym} 1120 -10 0 1 {name=l33 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1120 -40 0 1 {name=l34 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 80 0 0 {name=R4 L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l35 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1080 80 0 0 {name=l36 sig_type=std_logic lab=vgu}
C {lab_pin.sym} 1120 110 0 1 {name=l37 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1120 80 0 1 {name=l38 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=R3 L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l39 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1080 200 0 0 {name=l40 sig_type=std_logic lab=vgu}
C {lab_pin.sym} 1120 230 0 1 {name=l41 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1120 200 0 1 {name=l42 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=R2 L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 290 0 1 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1080 320 0 0 {name=l44 sig_type=std_logic lab=vgu}
C {lab_pin.sym} 1120 350 0 1 {name=l45 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 320 0 1 {name=l46 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 440 0 0 {name=R1 L=5 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 410 0 1 {name=l47 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1080 440 0 0 {name=l48 sig_type=std_logic lab=vgu}
C {lab_pin.sym} 1120 470 0 1 {name=l49 sig_type=std_logic lab=rbot}
C {lab_pin.sym} 1120 440 0 1 {name=l50 sig_type=std_logic lab=rbot}
