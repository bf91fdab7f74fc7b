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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=Cboot model=cap_mim_m3_1 W=19.4 L=19.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l51 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 400 230 0 1 {name=l52 sig_type=std_logic lab=fb}
T {Cboot: 1.5 pF MIM as two 0.75 pF units (top plate on vgb): Mfb's gate follows out by 0.96 above 200 kHz, so
its conductance k (Vov - (n - 0.96) Vds) hardly falls with light; DC still set by vgfb. Riso Cboot 0.78 us: longer
lowers the creep on long runs of digits but the gate's recovery at power-up misses the start-up row} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=Riso W=0.35 L=514 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l53 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 700 230 0 0 {name=l54 sig_type=std_logic lab=vgfb}
C {lab_pin.sym} 680 200 0 0 {name=l55 sig_type=std_logic lab=vss}
T {Riso: 500 kOhm res_high_po; with Cboot a 200 kHz corner, under the PRBS7 line at 1.2 MHz; no DC current} 740 180 0 0 0.2 0.2 {}
