v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=outd}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vcas}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=g4n}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {gain_load: the core's raised load for the low steps (g4n low, steps 4-7; the word is active low): three more copies of tia_core's M3 on out
and three of the dummy's M3 on outd, one gate line lg, so din moves with the main input, and MVC lifts vcas for M2's 4x current; lg to vbp through a
transmission gate, or to vdd when off (no static current).} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLM L=0.5 W=120 nf=24 mult=1 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=lg}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MLM: 3 x M3 (W 40 L 0.5 on vbp): load x4, M1 about 1.45 mA, room for the low steps' swing} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MLD L=0.5 W=60 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=lg}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=outd}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MLD: the dummy's half-size copy, same lg: din and vref follow the main input and out} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MVC L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=lg}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MVC: 10 uA more into bias_gen's vcas diode, through RCAS: vcas up about 0.17 V, so M2 at 4x current leaves M1 its 0.25 V} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=lgs}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=g4b}
C {lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MSN, MSP: transmission gate vbp-lg; no DC current, so small; L 0.5 so that off they leak no current into vbp} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MSP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=lgs}
C {lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=g4n}
C {lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPU L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l22 sig_type=std_logic lab=g4b}
C {lab_pin.sym} 820 430 0 1 {name=l23 sig_type=std_logic lab=lg}
C {lab_pin.sym} 820 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {MPU: lg to vdd when g4n is high (steps 0-3), straight, not through RLG, so the loads are off from power-up; W 0.42 L 2 (about 0.3 us into lg's 0.8 pF) softens the off edge} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=g4n}
C {lab_pin.sym} 1420 30 0 1 {name=l27 sig_type=std_logic lab=g4b}
C {lab_pin.sym} 1420 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MIP, MIN: g4b, the inverse of g4n, for the transmission gate's NMOS and MPU} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l29 sig_type=std_logic lab=g4b}
C {lab_pin.sym} 1380 200 0 0 {name=l30 sig_type=std_logic lab=g4n}
C {lab_pin.sym} 1420 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=RLG W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 370 0 0 {name=l40 sig_type=std_logic lab=lgs}
C {lab_pin.sym} 1100 430 0 0 {name=l41 sig_type=std_logic lab=lg}
C {lab_pin.sym} 1080 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {RLG: 1 MOhm from the transmission gate to the loads' gates (0.8 pF), so the load comes on over about 1 us: its
edge had kicked the output 70-180 mV for 100 ns and the dummy's Mfb to 1.91 V. Through RLG at power-up too, the loads
had started on and the tracking loop was still re-centring 12 us later} 1140 380 0 0 0.2 0.2 {}
