v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: bias currents and gate lines for the TIA from the 20 uA reference on ibias.
NMOS mirrors sink the ibp outputs, PMOS mirrors source the ibn outputs; vbp and vcas are replica diodes.} -400 -360 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -120 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -80 0 0 {name=p3 lab=vcas}
C {opin.sym} -400 -40 0 0 {name=p4 lab=ibp_ref}
C {opin.sym} -400 0 0 0 {name=p5 lab=ibn_ota}
C {opin.sym} -400 40 0 0 {name=p6 lab=ibn_pump}
C {opin.sym} -400 80 0 0 {name=p7 lab=ibp_out}
C {iopin.sym} -400 120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNREF L=4 W=48 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {MNREF: reference diode 20 uA; W/L 12: Vdsat 0.11 V so the
sunk outputs comply down to 0.3 V; L 4 for ro} 120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNIBPREF L=4 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=ibp_ref}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=vss}
T {MNIBPREF: ibp_ref sink 10 uA, x0.5} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNIBPOUT L=4 W=48 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=ibp_out}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vss}
T {MNIBPOUT: ibp_out sink 20 uA, x1} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MNVBP L=4 W=48 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l13 lab=vbp_diode}
C {lab_pin.sym} 2280 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 2320 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l16 lab=vss}
T {MNVBP: 20 uA for the vbp diode, x1; vbp is only 0.2 V at
ss_cold} 2220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MNPREF L=4 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l17 lab=pref}
C {lab_pin.sym} 180 340 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 220 370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l20 lab=vss}
T {MNPREF: 10 uA into the PMOS reference diode, x0.5} 120 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=MPREF L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l21 lab=pref}
C {lab_pin.sym} 880 340 0 0 {name=l22 lab=pref}
C {lab_pin.sym} 920 310 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 340 0 1 {name=l24 lab=vdd}
T {MPREF: PMOS reference diode 10 uA; W/L 8: Vdsat 0.17 V so
the sourced outputs comply up to vdd-0.35 V} 820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 340 0 0 {name=MPIBNOTA L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l25 lab=ibn_ota}
C {lab_pin.sym} 1580 340 0 0 {name=l26 lab=pref}
C {lab_pin.sym} 1620 310 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1620 340 0 1 {name=l28 lab=vdd}
T {MPIBNOTA: ibn_ota source 10 uA, x1} 1520 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 340 0 0 {name=MPIBNPUMP L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l29 lab=ibn_pump}
C {lab_pin.sym} 2280 340 0 0 {name=l30 lab=pref_pump}
C {lab_pin.sym} 2320 310 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2320 340 0 1 {name=l32 lab=vdd}
T {MPIBNPUMP: ibn_pump source 10 uA, x1 of its own diode MPPUMP} 2220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=MPCAS L=2 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l33 lab=vcas}
C {lab_pin.sym} 180 680 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 220 650 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 680 0 1 {name=l36 lab=vdd}
T {MPCAS: 20 uA into the cascode replica, x2} 120 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 680 0 0 {name=MVBP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 710 0 1 {name=l37 lab=vbp_diode}
C {lab_pin.sym} 880 680 0 0 {name=l38 lab=vbp_diode}
C {lab_pin.sym} 920 650 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 680 0 1 {name=l40 lab=vdd}
T {MVBP: vbp diode 20 uA: 1/20 of the W 40 L 0.5 main load at
400 uA, 1/10 of the dummy load} 820 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 680 0 0 {name=MCAS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 650 0 1 {name=l41 lab=vcas}
C {lab_pin.sym} 1580 680 0 0 {name=l42 lab=vcas}
C {lab_pin.sym} 1620 710 0 1 {name=l43 lab=ncas}
C {lab_pin.sym} 1620 680 0 1 {name=l44 lab=vss}
T {MCAS: cascode replica at 20 uA/um like the TIA cascodes;
body at vss: same Vsb} 1520 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 680 0 0 {name=RCAS W=1.41 L=56.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 650 0 0 {name=l45 lab=ncas}
C {lab_pin.sym} 2300 710 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2280 680 0 0 {name=l47 lab=vss}
T {RCAS: 13.2 kOhm at the kit width 1.41: 0.25 V at tt (19 uA), the Vds left for
the TIA input device} 2220 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 950 0 0 {name=RVBP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 920 0 1 {name=l901 sig_type=std_logic lab=vbp_diode}
C {lab_pin.sym} 900 980 0 1 {name=l902 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 950 0 0 {name=l903 sig_type=std_logic lab=vss}
T {RVBP: 100 kOhm, with CVBP a 0.3 MHz low-pass: the 20:1 mirror would multiply the diode's noise power by 20 at M3} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 950 0 0 {name=CVBP model=cap_mim_m3_1 W=28.87 L=28.87 MF=3 spiceprefix=X}
C {lab_pin.sym} 1100 920 0 1 {name=l904 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 980 0 1 {name=l905 sig_type=std_logic lab=vbp}
T {CVBP: 5 pF MIM to vdd (M3's source) as three 28.9 um units (the generator's largest is 30 um), so the filter holds Vsg, not the gate, against supply ripple} 1140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1020 0 0 {name=CVCAS model=cap_mim_m3_1 W=28.87 L=28.87 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 990 0 1 {name=l914 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1600 1050 0 1 {name=l915 sig_type=std_logic lab=vss}
T {CVCAS: 1.7 pF MIM to vss (M1's source), one 28.9 um unit: with the diode's 17.5 kOhm a 5 MHz low-pass on
the cascode line, whose noise (MPCAS, the pref mirror, RCAS) was 43-52 % of the top step's input noise power} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1020 0 0 {name=MNPPUMP L=4 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l906 lab=pref_pump}
C {lab_pin.sym} 180 1020 0 0 {name=l907 lab=ibias}
C {lab_pin.sym} 220 1050 0 1 {name=l908 lab=vss}
C {lab_pin.sym} 220 1020 0 1 {name=l909 lab=vss}
T {MNPPUMP: 10 uA into the pump's own PMOS diode, x0.5} 120 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1020 0 0 {name=MPPUMP L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1050 0 1 {name=l910 lab=pref_pump}
C {lab_pin.sym} 880 1020 0 0 {name=l911 lab=pref_pump}
C {lab_pin.sym} 920 990 0 1 {name=l912 lab=vdd}
C {lab_pin.sym} 920 1020 0 1 {name=l913 lab=vdd}
T {MPPUMP: the pump's PMOS diode, as MPREF: the ring's edges kick ibn_pump through MPIBNPUMP's Cgd, and
on a line of their own they reach neither the OTA's tail nor the cascode bias} 820 1070 0 0 0.2 0.2 {}
