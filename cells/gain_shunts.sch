v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=gate1}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=gate2}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=gate3}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=gate4}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=gate5}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=gate6}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=gate7}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
T {gain_shunts: the seven feedback shunts of the gain steps, triode nfet_01v8_lvt across Mfb in its island (source and
body on in, drain on fb, so the fb side takes the shared diffusions); step s turns shunts 1..s on. Every shunt is
built of fingers in Mfb's width bin at L 0.69-0.9 um, sizes in cells/dimensions.spice; gates gate1-7 from the drivers
at shunt_gate's vgl, 8/9 of vgs - fb.} -400 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=S1a L='shunt1_l' W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=in}
T {S1a-d: shunt 1 (1.0 x Mfb), four W 1.0 fingers in series: one short finger is 4-7 x Mfb, and W 1.0 halves the gate area of W 1.45} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=S1b L='shunt1_l' W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 sig_type=std_logic lab=n1b}
C {lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 -90 0 1 {name=l7 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=S1c L='shunt1_l' W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l9 sig_type=std_logic lab=n1c}
C {lab_pin.sym} -20 -240 0 0 {name=l10 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 -210 0 1 {name=l11 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 20 -240 0 1 {name=l12 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -360 0 0 {name=S1d L='shunt1_l' W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l13 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 -360 0 0 {name=l14 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 -330 0 1 {name=l15 sig_type=std_logic lab=n1c}
C {lab_pin.sym} 20 -360 0 1 {name=l16 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=S2a L='shunt2_l' W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=n2a}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=in}
T {S2a-b: shunt 2 (1.9 x Mfb), two W 1.0 fingers in series} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=S2b L='shunt2_l' W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l21 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 120 0 0 {name=l22 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 20 150 0 1 {name=l23 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 20 120 0 1 {name=l24 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=S3 L='shunt3_l' W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=in}
T {S3: shunt 3 (3.7 x Mfb), one W 1.0 finger} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=S4 L='shunt4_l' W='shunt4_nf*1.45' nf='shunt4_nf' mult=1 ad='floor((shunt4_nf+1)/2)*1.45*0.29' as='floor((shunt4_nf+2)/2)*1.45*0.29' pd='2*floor((shunt4_nf+1)/2)*(1.45+0.29)' ps='2*floor((shunt4_nf+2)/2)*(1.45+0.29)' nrd='0.29/(shunt4_nf*1.45)' nrs='0.29/(shunt4_nf*1.45)' sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l29 sig_type=std_logic lab=fb}
C {lab_pin.sym} 680 -400 0 0 {name=l30 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 720 -370 0 1 {name=l31 sig_type=std_logic lab=in}
C {lab_pin.sym} 720 -400 0 1 {name=l32 sig_type=std_logic lab=in}
T {S4-S7: shunt k about 2^(k-1) x Mfb less the 1/gm1 term, W 1.45 fingers (Mfb's width) at L 0.69-0.82: on the gate line's 8/9 share this length tracks Mfb within 1.3 % over the corners (device bench); off, a shunt loads the input by its gate area} 760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -240 0 0 {name=S5 L='shunt5_l' W='shunt5_nf*1.45' nf='shunt5_nf' mult=1 ad='floor((shunt5_nf+1)/2)*1.45*0.29' as='floor((shunt5_nf+2)/2)*1.45*0.29' pd='2*floor((shunt5_nf+1)/2)*(1.45+0.29)' ps='2*floor((shunt5_nf+2)/2)*(1.45+0.29)' nrd='0.29/(shunt5_nf*1.45)' nrs='0.29/(shunt5_nf*1.45)' sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l33 sig_type=std_logic lab=fb}
C {lab_pin.sym} 680 -240 0 0 {name=l34 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 720 -210 0 1 {name=l35 sig_type=std_logic lab=in}
C {lab_pin.sym} 720 -240 0 1 {name=l36 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -80 0 0 {name=S6 L='shunt6_l' W='shunt6_nf*1.45' nf='shunt6_nf' mult=1 ad='floor((shunt6_nf+1)/2)*1.45*0.29' as='floor((shunt6_nf+2)/2)*1.45*0.29' pd='2*floor((shunt6_nf+1)/2)*(1.45+0.29)' ps='2*floor((shunt6_nf+2)/2)*(1.45+0.29)' nrd='0.29/(shunt6_nf*1.45)' nrs='0.29/(shunt6_nf*1.45)' sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l37 sig_type=std_logic lab=fb}
C {lab_pin.sym} 680 -80 0 0 {name=l38 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 720 -50 0 1 {name=l39 sig_type=std_logic lab=in}
C {lab_pin.sym} 720 -80 0 1 {name=l40 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 80 0 0 {name=S7 L='shunt7_l' W='shunt7_nf*1.45' nf='shunt7_nf' mult=1 ad='floor((shunt7_nf+1)/2)*1.45*0.29' as='floor((shunt7_nf+2)/2)*1.45*0.29' pd='2*floor((shunt7_nf+1)/2)*(1.45+0.29)' ps='2*floor((shunt7_nf+2)/2)*(1.45+0.29)' nrd='0.29/(shunt7_nf*1.45)' nrs='0.29/(shunt7_nf*1.45)' sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l41 sig_type=std_logic lab=fb}
C {lab_pin.sym} 680 80 0 0 {name=l42 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 720 110 0 1 {name=l43 sig_type=std_logic lab=in}
C {lab_pin.sym} 720 80 0 1 {name=l44 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=Cdamp model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l45 sig_type=std_logic lab=ndamp}
C {lab_pin.sym} 1400 30 0 1 {name=l46 sig_type=std_logic lab=fb}
T {Cdamp: 40 fF MIM (bottom plate on fb, top plate on the switch), on from step 2: without it steps 2-3 (Rf 5 and 2.5 kOhm) peak 0.7 and 1.3 dB, with it under 0.3 dB at tt; at Rf 1.1 kOhm and below its pole is past 3 GHz, so it may stay on} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=Sdamp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l47 sig_type=std_logic lab=ndamp}
C {lab_pin.sym} 1380 200 0 0 {name=l48 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1420 230 0 1 {name=l49 sig_type=std_logic lab=in}
C {lab_pin.sym} 1420 200 0 1 {name=l50 sig_type=std_logic lab=in}
T {Sdamp: on the input side, in Mfb's island (body on in), its gate on shunt 2's: on from step 2 with the shunts' Vgs (1.0-1.7 V), about 0.6 kOhm, a thirtieth of Cdamp's reactance at 200 MHz; off, its source joins the island and only its small drain junction (0.6 um2) is left in series with Cdamp between in and fb, where a switch on the fb side left its junctions there} 1460 180 0 0 0.2 0.2 {}
