v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_gate: the gate drive of the feedback MOSFET. Mfb's gate vgb takes its DC from the tracking loop's vgfb
through Riso and follows the TIA output fb through Cboot, so its triode conductance hardly falls with light.} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vgfb}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vgb}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=fb}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=Cboot model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l51 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 400 230 0 1 {name=l52 sig_type=std_logic lab=fb}
T {Cboot: 2 pF MIM as two 1 pF units (top plate on vgb): Mfb's gate follows out by 0.95 above 155 kHz, so its
conductance k (Vov - (n - 0.95) Vds) hardly falls with light; DC still set by vgfb} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=Riso W=0.35 L=514 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l53 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 700 230 0 0 {name=l54 sig_type=std_logic lab=vgfb}
C {lab_pin.sym} 680 200 0 0 {name=l55 sig_type=std_logic lab=vss}
T {Riso: 500 kOhm res_high_po; with Cboot 1 us, well under the PRBS7 line at 1.2 MHz; no DC current} 740 180 0 0 0.2 0.2 {}
