v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vgs}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vgl}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=fb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
T {shunt_gate: the feedback shunts' own gate line vgl = fb + 8/9 (vgs - fb) at DC, following fb above 200 kHz (Cbootl), so
switching a shunt never touches Mfb's vgb. fb_gate's segments and Cboot throughout, so every ratio is one of matched poly.} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rgl W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vgl}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Rgl, Rdl1-8: fb_gate's 0.8 MOhm segment, 1 : 8, so the shunts' Vgs is 10/9 of Mfb's: at L 0.69-0.9 that share cancels the short channel's Vt shift at every corner (device bench: 0.3-1.3 % against 6 % at 4/5); 0.19-0.26 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rdl1 W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rdl2 W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rdl3 W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l10 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=Rdl4 W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=Rdl5 W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l16 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=Rdl6 W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 1800 30 0 0 {name=l20 sig_type=std_logic lab=dl6}
C {lab_pin.sym} 1780 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=Rdl7 W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l22 sig_type=std_logic lab=dl6}
C {lab_pin.sym} 2100 30 0 0 {name=l23 sig_type=std_logic lab=dl7}
C {lab_pin.sym} 2080 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=Rdl8 W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 sig_type=std_logic lab=dl7}
C {lab_pin.sym} 2400 30 0 0 {name=l26 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2380 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=Cbootl model=cap_mim_m3_1 W=17.3 L=17.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l28 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 300 280 0 1 {name=l29 sig_type=std_logic lab=fb}
T {Cbootl: fb_gate's Cboot (two 0.6 pF units, top plate on vgl): 0.85 us with the divider, and 20x the on shunts' gate charge, which rides on fb as Mfb's does} 340 190 0 0 0.2 0.2 {}
