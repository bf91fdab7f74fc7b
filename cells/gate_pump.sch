v {xschem version=3.4.7 file_version=1.2
* gate_pump: current-starved ring oscillator (2.4-4.4 MHz) and cross-coupled MIM voltage doubler, clamped, on an RC-filtered rail;
* vpump (2.75-3.36 V) supplies track_ota and gate_buf, ibn sinks the 10 uA bias from bias_gen; park high stops the pump.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -700 0 0 {name=p1 lab=vpump}
C {iopin.sym} 0 -660 0 0 {name=p2 lab=ibn}
C {iopin.sym} 0 -620 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -580 0 0 {name=p4 lab=vss}
C {iopin.sym} 0 -540 0 0 {name=p5 lab=park}
T {gate_pump: vpump, vdd + 1.1-1.3 V, for track_ota and gate_buf, from a current-starved ring, a cross-coupled MIM doubler and a clamp} -20 -1020 0 0 0.45 0.45 {}
T {Thin-oxide devices only in the bias and starving legs, whose nodes stay inside the rails. Every device on a ring, logic
or driver node is g5v0d10v5: those nodes overshoot the rails by Miller coupling, which at vdd = 1.98 V would put a
thin-oxide device past its 1.98 V limit.} -20 -950 0 0 0.3 0.3 {}
T {Bias: 10 uA into ibn; 1/3 to the PMOS diode, 5/12 per starving leg} 200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=M1
L=1
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 180 -360 160 -360 {lab=ibn}
C {lab_pin.sym} 160 -360 0 0 {name=l1 sig_type=std_logic lab=ibn}
N 220 -360 240 -360 {lab=vss}
C {lab_pin.sym} 240 -360 0 1 {name=l2 sig_type=std_logic lab=vss}
N 220 -390 220 -410 {lab=ibn}
C {lab_pin.sym} 220 -410 0 1 {name=l3 sig_type=std_logic lab=ibn}
N 220 -330 220 -310 {lab=vss}
C {lab_pin.sym} 220 -310 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -420 0 0 {name=M3
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 400 -420 380 -420 {lab=pbias}
C {lab_pin.sym} 380 -420 0 0 {name=l5 sig_type=std_logic lab=pbias}
N 440 -420 460 -420 {lab=vddf}
C {lab_pin.sym} 460 -420 0 1 {name=l6 sig_type=std_logic lab=vddf}
N 440 -450 440 -470 {lab=vddf}
C {lab_pin.sym} 440 -470 0 1 {name=l7 sig_type=std_logic lab=vddf}
N 440 -390 440 -330 {lab=pbias}
N 440 -360 490 -360 {lab=pbias}
C {lab_pin.sym} 490 -360 0 1 {name=l8 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=M2
L=1
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 400 -300 380 -300 {lab=ibn}
C {lab_pin.sym} 380 -300 0 0 {name=l9 sig_type=std_logic lab=ibn}
N 440 -300 460 -300 {lab=vss}
C {lab_pin.sym} 460 -300 0 1 {name=l10 sig_type=std_logic lab=vss}
N 440 -270 440 -250 {lab=vss}
C {lab_pin.sym} 440 -250 0 1 {name=l11 sig_type=std_logic lab=vss}
T {Three-stage current-starved ring r0 -> r1 -> r2 -> r0. C10 ties r0 to vdd, C11 and C12 load r1, r2 alike:
with every node at 0 and vdd up, r0 starts high and the rest low, so the ring never sits at its trip point.
C10-C12 about 160 fF: 2.4-4.3 MHz over the corners (3.6 at tt): each edge costs the simulator small time steps,
so half the earlier clock took a third off a settling run (with C1, C2 doubled to keep the doubler as stiff)} 760 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -480 0 0 {name=M10
L=1
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 740 -480 720 -480 {lab=pbias}
C {lab_pin.sym} 720 -480 0 0 {name=l12 sig_type=std_logic lab=pbias}
N 780 -480 800 -480 {lab=vddf}
C {lab_pin.sym} 800 -480 0 1 {name=l13 sig_type=std_logic lab=vddf}
N 780 -510 780 -530 {lab=vddf}
C {lab_pin.sym} 780 -530 0 1 {name=l14 sig_type=std_logic lab=vddf}
N 780 -450 780 -390 {lab=sp0}
N 780 -420 830 -420 {lab=sp0}
C {lab_pin.sym} 830 -420 0 1 {name=l15 sig_type=std_logic lab=sp0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -360 0 0 {name=M11
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 740 -360 720 -360 {lab=r2}
C {lab_pin.sym} 720 -360 0 0 {name=l16 sig_type=std_logic lab=r2}
N 780 -360 800 -360 {lab=vddf}
C {lab_pin.sym} 800 -360 0 1 {name=l17 sig_type=std_logic lab=vddf}
N 780 -330 780 -270 {lab=r0}
N 780 -300 830 -300 {lab=r0}
C {lab_pin.sym} 830 -300 0 1 {name=l18 sig_type=std_logic lab=r0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -240 0 0 {name=M12
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 740 -240 720 -240 {lab=r2}
C {lab_pin.sym} 720 -240 0 0 {name=l19 sig_type=std_logic lab=r2}
N 780 -240 800 -240 {lab=vss}
C {lab_pin.sym} 800 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
N 780 -210 780 -150 {lab=sn0}
N 780 -180 830 -180 {lab=sn0}
C {lab_pin.sym} 830 -180 0 1 {name=l21 sig_type=std_logic lab=sn0}
C {sky130_fd_pr/nfet_01v8.sym} 760 -120 0 0 {name=M13
L=1
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 740 -120 720 -120 {lab=ibn}
C {lab_pin.sym} 720 -120 0 0 {name=l22 sig_type=std_logic lab=ibn}
N 780 -120 800 -120 {lab=vss}
C {lab_pin.sym} 800 -120 0 1 {name=l23 sig_type=std_logic lab=vss}
N 780 -90 780 -70 {lab=vss}
C {lab_pin.sym} 780 -70 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 100 0 0 {name=C10 model=cap_mim_m3_1 W=8.9 L=8.9 MF=1 spiceprefix=X}
N 870 70 870 50 {lab=vddf}
C {lab_pin.sym} 870 50 0 1 {name=l25 sig_type=std_logic lab=vddf}
N 870 130 870 150 {lab=r0}
C {lab_pin.sym} 870 150 0 1 {name=l26 sig_type=std_logic lab=r0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=M14
L=1
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 980 -480 960 -480 {lab=pbias}
C {lab_pin.sym} 960 -480 0 0 {name=l27 sig_type=std_logic lab=pbias}
N 1020 -480 1040 -480 {lab=vddf}
C {lab_pin.sym} 1040 -480 0 1 {name=l28 sig_type=std_logic lab=vddf}
N 1020 -510 1020 -530 {lab=vddf}
C {lab_pin.sym} 1020 -530 0 1 {name=l29 sig_type=std_logic lab=vddf}
N 1020 -450 1020 -390 {lab=sp1}
N 1020 -420 1070 -420 {lab=sp1}
C {lab_pin.sym} 1070 -420 0 1 {name=l30 sig_type=std_logic lab=sp1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -360 0 0 {name=M15
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 -360 960 -360 {lab=r0}
C {lab_pin.sym} 960 -360 0 0 {name=l31 sig_type=std_logic lab=r0}
N 1020 -360 1040 -360 {lab=vddf}
C {lab_pin.sym} 1040 -360 0 1 {name=l32 sig_type=std_logic lab=vddf}
N 1020 -330 1020 -270 {lab=r1}
N 1020 -300 1070 -300 {lab=r1}
C {lab_pin.sym} 1070 -300 0 1 {name=l33 sig_type=std_logic lab=r1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -240 0 0 {name=M16
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 -240 960 -240 {lab=r0}
C {lab_pin.sym} 960 -240 0 0 {name=l34 sig_type=std_logic lab=r0}
N 1020 -240 1040 -240 {lab=vss}
C {lab_pin.sym} 1040 -240 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1020 -210 1020 -150 {lab=sn1}
N 1020 -180 1070 -180 {lab=sn1}
C {lab_pin.sym} 1070 -180 0 1 {name=l36 sig_type=std_logic lab=sn1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=M17
L=1
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 980 -120 960 -120 {lab=ibn}
C {lab_pin.sym} 960 -120 0 0 {name=l37 sig_type=std_logic lab=ibn}
N 1020 -120 1040 -120 {lab=vss}
C {lab_pin.sym} 1040 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1020 -90 1020 -70 {lab=vss}
C {lab_pin.sym} 1020 -70 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 100 0 0 {name=C11 model=cap_mim_m3_1 W=8.9 L=8.9 MF=1 spiceprefix=X}
N 1110 70 1110 50 {lab=r1}
C {lab_pin.sym} 1110 50 0 1 {name=l40 sig_type=std_logic lab=r1}
N 1110 130 1110 150 {lab=vss}
C {lab_pin.sym} 1110 150 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -480 0 0 {name=M18
L=1
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1220 -480 1200 -480 {lab=pbias}
C {lab_pin.sym} 1200 -480 0 0 {name=l42 sig_type=std_logic lab=pbias}
N 1260 -480 1280 -480 {lab=vddf}
C {lab_pin.sym} 1280 -480 0 1 {name=l43 sig_type=std_logic lab=vddf}
N 1260 -510 1260 -530 {lab=vddf}
C {lab_pin.sym} 1260 -530 0 1 {name=l44 sig_type=std_logic lab=vddf}
N 1260 -450 1260 -390 {lab=sp2}
N 1260 -420 1310 -420 {lab=sp2}
C {lab_pin.sym} 1310 -420 0 1 {name=l45 sig_type=std_logic lab=sp2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -360 0 0 {name=M19
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 1220 -360 1200 -360 {lab=r1}
C {lab_pin.sym} 1200 -360 0 0 {name=l46 sig_type=std_logic lab=r1}
N 1260 -360 1280 -360 {lab=vddf}
C {lab_pin.sym} 1280 -360 0 1 {name=l47 sig_type=std_logic lab=vddf}
N 1260 -330 1260 -270 {lab=r2}
N 1260 -300 1310 -300 {lab=r2}
C {lab_pin.sym} 1310 -300 0 1 {name=l48 sig_type=std_logic lab=r2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -240 0 0 {name=M20
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1220 -240 1200 -240 {lab=r1}
C {lab_pin.sym} 1200 -240 0 0 {name=l49 sig_type=std_logic lab=r1}
N 1260 -240 1280 -240 {lab=vss}
C {lab_pin.sym} 1280 -240 0 1 {name=l50 sig_type=std_logic lab=vss}
N 1260 -210 1260 -150 {lab=sn2}
N 1260 -180 1310 -180 {lab=sn2}
C {lab_pin.sym} 1310 -180 0 1 {name=l51 sig_type=std_logic lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -120 0 0 {name=M21
L=1
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1220 -120 1200 -120 {lab=ibn}
C {lab_pin.sym} 1200 -120 0 0 {name=l52 sig_type=std_logic lab=ibn}
N 1260 -120 1280 -120 {lab=vss}
C {lab_pin.sym} 1280 -120 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1260 -90 1260 -70 {lab=vss}
C {lab_pin.sym} 1260 -70 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 100 0 0 {name=C12 model=cap_mim_m3_1 W=8.9 L=8.9 MF=1 spiceprefix=X}
N 1350 70 1350 50 {lab=r2}
C {lab_pin.sym} 1350 50 0 1 {name=l55 sig_type=std_logic lab=r2}
N 1350 130 1350 150 {lab=vss}
C {lab_pin.sym} 1350 150 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Park: Mpark holds r2 low (and so r0 high, r1 low, u high, ub low, pa low, pb high, clka high, clkb low):
the doubler rests with fa on vpraw through M40 and fb on vdd through M43, so the reservoir and filter hold vpump.
Stage 2 keeps its starved 4 uA into Mpark: W 0.42 (minimum) leaves r2 at tens of mV, far under u's trip, and adds
the least load to the ring; 5 V device, since r2 overshoots the rails. C12 is shorter than C11 by Mpark's drain.} 1380 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -120 0 0 {name=Mpark
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1460 -120 1440 -120 {lab=park}
C {lab_pin.sym} 1440 -120 0 0 {name=l142 sig_type=std_logic lab=park}
N 1500 -120 1520 -120 {lab=vss}
C {lab_pin.sym} 1520 -120 0 1 {name=l143 sig_type=std_logic lab=vss}
N 1500 -150 1500 -170 {lab=r2}
C {lab_pin.sym} 1500 -170 0 1 {name=l144 sig_type=std_logic lab=r2}
N 1500 -90 1500 -70 {lab=vss}
C {lab_pin.sym} 1500 -70 0 1 {name=l145 sig_type=std_logic lab=vss}
T {Phases: u = not r2, ub = not u; the NOR pair pa, pb is never high together,
so the plate drivers' outputs clka, clkb are never low together} 1600 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -480 0 0 {name=M28
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 1580 -480 1560 -480 {lab=r2}
C {lab_pin.sym} 1560 -480 0 0 {name=l57 sig_type=std_logic lab=r2}
N 1620 -480 1640 -480 {lab=vddf}
C {lab_pin.sym} 1640 -480 0 1 {name=l58 sig_type=std_logic lab=vddf}
N 1620 -510 1620 -530 {lab=vddf}
C {lab_pin.sym} 1620 -530 0 1 {name=l59 sig_type=std_logic lab=vddf}
N 1620 -450 1620 -390 {lab=u}
N 1620 -420 1670 -420 {lab=u}
C {lab_pin.sym} 1670 -420 0 1 {name=l60 sig_type=std_logic lab=u}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -360 0 0 {name=M29
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1580 -360 1560 -360 {lab=r2}
C {lab_pin.sym} 1560 -360 0 0 {name=l61 sig_type=std_logic lab=r2}
N 1620 -360 1640 -360 {lab=vss}
C {lab_pin.sym} 1640 -360 0 1 {name=l62 sig_type=std_logic lab=vss}
N 1620 -330 1620 -310 {lab=vss}
C {lab_pin.sym} 1620 -310 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -480 0 0 {name=M30
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 1820 -480 1800 -480 {lab=u}
C {lab_pin.sym} 1800 -480 0 0 {name=l64 sig_type=std_logic lab=u}
N 1860 -480 1880 -480 {lab=vddf}
C {lab_pin.sym} 1880 -480 0 1 {name=l65 sig_type=std_logic lab=vddf}
N 1860 -510 1860 -530 {lab=vddf}
C {lab_pin.sym} 1860 -530 0 1 {name=l66 sig_type=std_logic lab=vddf}
N 1860 -450 1860 -390 {lab=ub}
N 1860 -420 1910 -420 {lab=ub}
C {lab_pin.sym} 1910 -420 0 1 {name=l67 sig_type=std_logic lab=ub}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 -360 0 0 {name=M31
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1820 -360 1800 -360 {lab=u}
C {lab_pin.sym} 1800 -360 0 0 {name=l68 sig_type=std_logic lab=u}
N 1860 -360 1880 -360 {lab=vss}
C {lab_pin.sym} 1880 -360 0 1 {name=l69 sig_type=std_logic lab=vss}
N 1860 -330 1860 -310 {lab=vss}
C {lab_pin.sym} 1860 -310 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -480 0 0 {name=M32
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 2060 -480 2040 -480 {lab=u}
C {lab_pin.sym} 2040 -480 0 0 {name=l71 sig_type=std_logic lab=u}
N 2100 -480 2120 -480 {lab=vddf}
C {lab_pin.sym} 2120 -480 0 1 {name=l72 sig_type=std_logic lab=vddf}
N 2100 -510 2100 -530 {lab=vddf}
C {lab_pin.sym} 2100 -530 0 1 {name=l73 sig_type=std_logic lab=vddf}
N 2100 -450 2100 -390 {lab=qa}
N 2100 -420 2150 -420 {lab=qa}
C {lab_pin.sym} 2150 -420 0 1 {name=l74 sig_type=std_logic lab=qa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -360 0 0 {name=M33
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 2060 -360 2040 -360 {lab=pb}
C {lab_pin.sym} 2040 -360 0 0 {name=l75 sig_type=std_logic lab=pb}
N 2100 -360 2120 -360 {lab=vddf}
C {lab_pin.sym} 2120 -360 0 1 {name=l76 sig_type=std_logic lab=vddf}
N 2100 -330 2100 -270 {lab=pa}
N 2100 -300 2150 -300 {lab=pa}
C {lab_pin.sym} 2150 -300 0 1 {name=l77 sig_type=std_logic lab=pa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 -240 0 0 {name=M34
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 2060 -240 2040 -240 {lab=u}
C {lab_pin.sym} 2040 -240 0 0 {name=l78 sig_type=std_logic lab=u}
N 2100 -240 2120 -240 {lab=vss}
C {lab_pin.sym} 2120 -240 0 1 {name=l79 sig_type=std_logic lab=vss}
N 2100 -210 2100 -190 {lab=vss}
C {lab_pin.sym} 2100 -190 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 -240 0 0 {name=M35
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 2300 -240 2280 -240 {lab=pb}
C {lab_pin.sym} 2280 -240 0 0 {name=l81 sig_type=std_logic lab=pb}
N 2340 -240 2360 -240 {lab=vss}
C {lab_pin.sym} 2360 -240 0 1 {name=l82 sig_type=std_logic lab=vss}
N 2340 -270 2340 -290 {lab=pa}
C {lab_pin.sym} 2340 -290 0 1 {name=l83 sig_type=std_logic lab=pa}
N 2340 -210 2340 -190 {lab=vss}
C {lab_pin.sym} 2340 -190 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -480 0 0 {name=M36
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 2540 -480 2520 -480 {lab=ub}
C {lab_pin.sym} 2520 -480 0 0 {name=l85 sig_type=std_logic lab=ub}
N 2580 -480 2600 -480 {lab=vddf}
C {lab_pin.sym} 2600 -480 0 1 {name=l86 sig_type=std_logic lab=vddf}
N 2580 -510 2580 -530 {lab=vddf}
C {lab_pin.sym} 2580 -530 0 1 {name=l87 sig_type=std_logic lab=vddf}
N 2580 -450 2580 -390 {lab=qb}
N 2580 -420 2630 -420 {lab=qb}
C {lab_pin.sym} 2630 -420 0 1 {name=l88 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -360 0 0 {name=M37
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 2540 -360 2520 -360 {lab=pa}
C {lab_pin.sym} 2520 -360 0 0 {name=l89 sig_type=std_logic lab=pa}
N 2580 -360 2600 -360 {lab=vddf}
C {lab_pin.sym} 2600 -360 0 1 {name=l90 sig_type=std_logic lab=vddf}
N 2580 -330 2580 -270 {lab=pb}
N 2580 -300 2630 -300 {lab=pb}
C {lab_pin.sym} 2630 -300 0 1 {name=l91 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 -240 0 0 {name=M38
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 2540 -240 2520 -240 {lab=ub}
C {lab_pin.sym} 2520 -240 0 0 {name=l92 sig_type=std_logic lab=ub}
N 2580 -240 2600 -240 {lab=vss}
C {lab_pin.sym} 2600 -240 0 1 {name=l93 sig_type=std_logic lab=vss}
N 2580 -210 2580 -190 {lab=vss}
C {lab_pin.sym} 2580 -190 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -240 0 0 {name=M39
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 2780 -240 2760 -240 {lab=pa}
C {lab_pin.sym} 2760 -240 0 0 {name=l95 sig_type=std_logic lab=pa}
N 2820 -240 2840 -240 {lab=vss}
C {lab_pin.sym} 2840 -240 0 1 {name=l96 sig_type=std_logic lab=vss}
N 2820 -270 2820 -290 {lab=pb}
C {lab_pin.sym} 2820 -290 0 1 {name=l97 sig_type=std_logic lab=pb}
N 2820 -210 2820 -190 {lab=vss}
C {lab_pin.sym} 2820 -190 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 -480 0 0 {name=M44
L=0.5
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 3020 -480 3000 -480 {lab=pa}
C {lab_pin.sym} 3000 -480 0 0 {name=l99 sig_type=std_logic lab=pa}
N 3060 -480 3080 -480 {lab=vddf}
C {lab_pin.sym} 3080 -480 0 1 {name=l100 sig_type=std_logic lab=vddf}
N 3060 -510 3060 -530 {lab=vddf}
C {lab_pin.sym} 3060 -530 0 1 {name=l101 sig_type=std_logic lab=vddf}
N 3060 -450 3060 -390 {lab=clka}
N 3060 -420 3110 -420 {lab=clka}
C {lab_pin.sym} 3110 -420 0 1 {name=l102 sig_type=std_logic lab=clka}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 -360 0 0 {name=M45
L=0.5
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 3020 -360 3000 -360 {lab=pa}
C {lab_pin.sym} 3000 -360 0 0 {name=l103 sig_type=std_logic lab=pa}
N 3060 -360 3080 -360 {lab=vss}
C {lab_pin.sym} 3080 -360 0 1 {name=l104 sig_type=std_logic lab=vss}
N 3060 -330 3060 -310 {lab=vss}
C {lab_pin.sym} 3060 -310 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 -480 0 0 {name=M46
L=0.5
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 3260 -480 3240 -480 {lab=pb}
C {lab_pin.sym} 3240 -480 0 0 {name=l106 sig_type=std_logic lab=pb}
N 3300 -480 3320 -480 {lab=vddf}
C {lab_pin.sym} 3320 -480 0 1 {name=l107 sig_type=std_logic lab=vddf}
N 3300 -510 3300 -530 {lab=vddf}
C {lab_pin.sym} 3300 -530 0 1 {name=l108 sig_type=std_logic lab=vddf}
N 3300 -450 3300 -390 {lab=clkb}
N 3300 -420 3350 -420 {lab=clkb}
C {lab_pin.sym} 3350 -420 0 1 {name=l109 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 -360 0 0 {name=M47
L=0.5
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 3260 -360 3240 -360 {lab=pb}
C {lab_pin.sym} 3240 -360 0 0 {name=l110 sig_type=std_logic lab=pb}
N 3300 -360 3320 -360 {lab=vss}
C {lab_pin.sym} 3320 -360 0 1 {name=l111 sig_type=std_logic lab=vss}
N 3300 -330 3300 -310 {lab=vss}
C {lab_pin.sym} 3300 -310 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Cross-coupled doubler: fa, fb swing vdd .. 2 vdd; PMOS wells at vpump;
MIM top plates (c0) on the pumped nodes, bottom plates on the drivers.
C1, C2 8 pF each: 1/(2 f C) about 17 kOhm at 3.6 MHz, as stiff as the earlier 4 pF at twice the clock, whose
vpump came within 10 mV of its end 2.6 us after power-up at tt, 3.7 us at ss_hot (not rerun since), where the OTA draws its tail twice until it has slewed vgfb} 3500 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -480 0 0 {name=M40
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 3480 -480 3460 -480 {lab=fb}
C {lab_pin.sym} 3460 -480 0 0 {name=l113 sig_type=std_logic lab=fb}
N 3520 -480 3540 -480 {lab=vpraw}
C {lab_pin.sym} 3540 -480 0 1 {name=l114 sig_type=std_logic lab=vpraw}
N 3520 -510 3520 -530 {lab=vpraw}
C {lab_pin.sym} 3520 -530 0 1 {name=l115 sig_type=std_logic lab=vpraw}
N 3520 -450 3520 -390 {lab=fa}
N 3520 -420 3570 -420 {lab=fa}
C {lab_pin.sym} 3570 -420 0 1 {name=l116 sig_type=std_logic lab=fa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -360 0 0 {name=M41
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 3480 -360 3460 -360 {lab=fb}
C {lab_pin.sym} 3460 -360 0 0 {name=l117 sig_type=std_logic lab=fb}
N 3520 -360 3540 -360 {lab=vss}
C {lab_pin.sym} 3540 -360 0 1 {name=l118 sig_type=std_logic lab=vss}
N 3520 -330 3520 -310 {lab=vddf}
C {lab_pin.sym} 3520 -310 0 1 {name=l119 sig_type=std_logic lab=vddf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 -420 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=8 spiceprefix=X}
N 3720 -450 3720 -470 {lab=fa}
C {lab_pin.sym} 3720 -470 0 1 {name=l120 sig_type=std_logic lab=fa}
N 3720 -390 3720 -370 {lab=clka}
C {lab_pin.sym} 3720 -370 0 1 {name=l121 sig_type=std_logic lab=clka}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3940 -480 0 0 {name=M42
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 3920 -480 3900 -480 {lab=fa}
C {lab_pin.sym} 3900 -480 0 0 {name=l122 sig_type=std_logic lab=fa}
N 3960 -480 3980 -480 {lab=vpraw}
C {lab_pin.sym} 3980 -480 0 1 {name=l123 sig_type=std_logic lab=vpraw}
N 3960 -510 3960 -530 {lab=vpraw}
C {lab_pin.sym} 3960 -530 0 1 {name=l124 sig_type=std_logic lab=vpraw}
N 3960 -450 3960 -390 {lab=fb}
N 3960 -420 4010 -420 {lab=fb}
C {lab_pin.sym} 4010 -420 0 1 {name=l125 sig_type=std_logic lab=fb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3940 -360 0 0 {name=M43
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 3920 -360 3900 -360 {lab=fa}
C {lab_pin.sym} 3900 -360 0 0 {name=l126 sig_type=std_logic lab=fa}
N 3960 -360 3980 -360 {lab=vss}
C {lab_pin.sym} 3980 -360 0 1 {name=l127 sig_type=std_logic lab=vss}
N 3960 -330 3960 -310 {lab=vddf}
C {lab_pin.sym} 3960 -310 0 1 {name=l128 sig_type=std_logic lab=vddf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 -420 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=8 spiceprefix=X}
N 4160 -450 4160 -470 {lab=fb}
C {lab_pin.sym} 4160 -470 0 1 {name=l129 sig_type=std_logic lab=fb}
N 4160 -390 4160 -370 {lab=clkb}
C {lab_pin.sym} 4160 -370 0 1 {name=l130 sig_type=std_logic lab=clkb}
T {Reservoir: C3 2 pF: at the 2.4-4.9 MHz clock 1 pF left 0.2 mV of ripple on the dummy's output at ff, 105 C, 1.62 V (0.14 mV at 2 pF)} 4380 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 -420 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=4 spiceprefix=X}
N 4420 -450 4420 -470 {lab=vpraw}
C {lab_pin.sym} 4420 -470 0 1 {name=l131 sig_type=std_logic lab=vpraw}
N 4420 -390 4420 -370 {lab=vss}
C {lab_pin.sym} 4420 -370 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4700 -420 0 0 {name=Mbleed
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 4680 -420 0 0 {name=l133 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 4720 -450 0 1 {name=l134 sig_type=std_logic lab=vpraw}
C {lab_pin.sym} 4720 -420 0 1 {name=l135 sig_type=std_logic lab=vpraw}
C {lab_pin.sym} 4720 -390 0 1 {name=l136 sig_type=std_logic lab=vddf}
T {Mbleed: 0.1-0.3 uA from vpraw to vdd (5 V PMOS, W/L 1/48, gate on vdd): the pumped node has a DC path when the
pump stops, and a defined level in every linearised bench, where the frozen doubler leaves it floating} 4640 -560 0 0 0.2 0.2 {}
T {Ripple filter} 4900 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4960 -480 0 0 {name=Rf W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4960 -510 0 0 {name=l137 sig_type=std_logic lab=vpraw}
C {lab_pin.sym} 4960 -450 0 0 {name=l138 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 4940 -480 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5160 -420 0 0 {name=Cfl model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 5160 -450 0 1 {name=l140 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 5160 -390 0 1 {name=l141 sig_type=std_logic lab=vss}
T {Rf, Cfl: 20 kOhm and 2 pF, 4 MHz: Rf drops 0.1 V of the OTA's and gate_buf's 5.5 uA. vpump keeps 18-42 mV p-p of
the doubler's 5-9 MHz ripple; fb_gate's bootstrap keeps it off Mfb's gate (36-61 uV at vgb), and the output tone
stays under 6 uV (CI sign-off run of 9ae9a87) (at the earlier 4.6-8.3 MHz clock twice the reservoir and filter halved the ripple and left the tone as it was).
In a linearised bench they keep the frozen ring's edge out of the tracking loop} 4900 -300 0 0 0.2 0.2 {}
T {Clamp} 5360 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -420 0 0 {name=Mclamp
L=8
W=36
nf=2
mult=1
ad=5.22
pd=36.58
as=10.44
ps=73.16
nrd=0.008056 nrs=0.008056
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 5380 -420 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 -450 0 1 {name=l147 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 5420 -420 0 1 {name=l148 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 5420 -390 0 1 {name=l149 sig_type=std_logic lab=vss}
T {Mclamp: vpump at most vdd + Vsg; it takes what the doubler gives beyond that (the most at ff corners), so the
rail no longer follows 2 vdd up there. W 36 L 8: at W 144 it held vpump so low at ff, 105 C and 1.62 V that gate_buf
kept 0.24 V of headroom and the tracking loop did not settle (design review); gate_buf's MNf is under its own
cascode, so the clamp no longer guards that leg} 5360 -200 0 0 0.2 0.2 {}
T {Supply filter: RPF, CPF (1 kOhm, 5 pF, 5 ns) feed the ring, its drivers and the doubler from a rail of their own,
so that the doubler's charging edges come from CPF and not through the package: through a 1 nH, 0.5 Ohm supply the
output tone read 161 uV at ff_hot without it and 20 uV with it (pump_supply bench). R: 46 mV at ff_hot's 48 uA;
C at 3 pF read 37 against 25 uV at ff_cold, 500 Ohm with 10 pF 26 uV there: the RC product sets it. CPF is three 28.6 um MIM units: the kit's MIM generator stops at 30 um. Mclamp's gate stays on the pin.} 5600 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5700 -460 0 0 {name=RPF W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5700 -490 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 -430 0 1 {name=l151 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 5680 -460 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5860 -460 0 0 {name=CPF model=cap_mim_m3_1 W=28.6 L=28.6 MF=3 spiceprefix=X}
C {lab_pin.sym} 5860 -490 0 1 {name=l153 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 5860 -430 0 1 {name=l154 sig_type=std_logic lab=vss}
