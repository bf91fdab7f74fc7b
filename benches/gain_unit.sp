KOTIA gain shunt unit: candidate triode units' conductance per W/L against Mfb's, at the gate where Mfb reads its corner's Rf
* Mfb and every candidate with body on source, as in Mfb's island; each its own instance, so each draws its own
* mismatch. Ratios are conductance per W/L over Mfb's, at Vds 0.05 and 0.2 V.
.include ../cells/dimensions.spice
.include ../build/xschem/gain_shunts.spice
.param vdd=1.8
vg g 0 dc 1.1
vd d 0 dc 0.05
v_mfb d d_mfb 0
xmfb d_mfb g 0 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
* On Mfb's gate voltage: L 0.5-2 at Mfb's W 1.45 and at the least W 0.42
v_p_l0p5_w1p45 d d_p_l0p5_w1p45 0
xp_l0p5_w1p45 d_p_l0p5_w1p45 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_p_l0p75_w1p45 d d_p_l0p75_w1p45 0
xp_l0p75_w1p45 d_p_l0p75_w1p45 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.75 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_p_l1_w1p45 d d_p_l1_w1p45 0
xp_l1_w1p45 d_p_l1_w1p45 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_p_l1p5_w1p45 d d_p_l1p5_w1p45 0
xp_l1p5_w1p45 d_p_l1p5_w1p45 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_p_l2_w1p45 d d_p_l2_w1p45 0
xp_l2_w1p45 d_p_l2_w1p45 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_p_l0p5_w0p42 d d_p_l0p5_w0p42 0
xp_l0p5_w0p42 d_p_l0p5_w0p42 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
v_p_l1_w0p42 d d_p_l1_w0p42 0
xp_l1_w0p42 d_p_l1_w0p42 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
v_p_l2_w0p42 d d_p_l2_w0p42 0
xp_l2_w0p42 d_p_l2_w0p42 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
* On the shunts' own line at 8/9 of vgs - fb (Rgm : Rdm = 1 : 8) where Mfb has 4/5: Vgs x 10/9
vg_line g_line 0 dc 1.2
v_s_l0p6_w1p45 d d_s_l0p6_w1p45 0
xs_l0p6_w1p45 d_s_l0p6_w1p45 g_line 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_s_l0p7_w1p45 d d_s_l0p7_w1p45 0
xs_l0p7_w1p45 d_s_l0p7_w1p45 g_line 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.7 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_s_l0p8_w1p45 d d_s_l0p8_w1p45 0
xs_l0p8_w1p45 d_s_l0p8_w1p45 g_line 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.8 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_s_l0p9_w1p45 d d_s_l0p9_w1p45 0
xs_l0p9_w1p45 d_s_l0p9_w1p45 g_line 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.9 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_s_l1_w1p45 d d_s_l1_w1p45 0
xs_l1_w1p45 d_s_l1_w1p45 g_line 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
v_s_l0p75_w1 d d_s_l0p75_w1 0
xs_l0p75_w1 d_s_l0p75_w1 g_line 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.75 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
v_s_l0p9_w1 d d_s_l0p9_w1 0
xs_l0p9_w1 d_s_l0p9_w1 g_line 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.9 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* Rref's copy (track_ref's two halves) at Iref 2.5 uA; the string carries I_s = 0.981 Iref, so a unit reads
* Rref/8/0.981.
iref_copy 0 rcopy 2.5u
xrcopy_top rcopy rcopy_mid 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
xrcopy_bot rcopy_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
* Off (gate at vss, drain and body at the input's 0.6 V): single W 1.45 units, and gain_shunts as drawn (damping
* switch off too), for the capacitance from the input to the off gates and to fb
vin_off in_off 0 dc 0.6 ac 1
vfb_off_l0p5 fb_off_l0p5 0 dc 0.6
vgate_off_l0p5 gate_off_l0p5 0 dc 0
xoff_l0p5 fb_off_l0p5 gate_off_l0p5 in_off in_off sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
vfb_off_l0p75 fb_off_l0p75 0 dc 0.6
vgate_off_l0p75 gate_off_l0p75 0 dc 0
xoff_l0p75 fb_off_l0p75 gate_off_l0p75 in_off in_off sky130_fd_pr__nfet_01v8_lvt L=0.75 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
vfb_off_l1 fb_off_l1 0 dc 0.6
vgate_off_l1 gate_off_l1 0 dc 0
xoff_l1 fb_off_l1 gate_off_l1 in_off in_off sky130_fd_pr__nfet_01v8_lvt L=1 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
vfb_off_l2 fb_off_l2 0 dc 0.6
vgate_off_l2 gate_off_l2 0 dc 0
xoff_l2 fb_off_l2 gate_off_l2 in_off in_off sky130_fd_pr__nfet_01v8_lvt L=2 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
+ nrd=0.2 nrs=0.2 sa=0 sb=0 sd=0
vsh_fb sh_fb 0 dc 0.6
vsh_gate sh_gate 0 dc 0
xshunts in_off sh_fb sh_gate sh_gate sh_gate sh_gate sh_gate sh_gate sh_gate sh_gate 0 gain_shunts
.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c_off_gate_l0p5_ff = 1e15*abs(imag(i(vgate_off_l0p5)))/w
let c_off_fb_l0p5_ff = 1e15*abs(imag(i(vfb_off_l0p5)))/w
let c_off_gate_l0p75_ff = 1e15*abs(imag(i(vgate_off_l0p75)))/w
let c_off_fb_l0p75_ff = 1e15*abs(imag(i(vfb_off_l0p75)))/w
let c_off_gate_l1_ff = 1e15*abs(imag(i(vgate_off_l1)))/w
let c_off_fb_l1_ff = 1e15*abs(imag(i(vfb_off_l1)))/w
let c_off_gate_l2_ff = 1e15*abs(imag(i(vgate_off_l2)))/w
let c_off_fb_l2_ff = 1e15*abs(imag(i(vfb_off_l2)))/w
let c_shunts_in_fb_ff = 1e15*abs(imag(i(vsh_fb)))/w
let c_shunts_in_gate_ff = 1e15*abs(imag(i(vsh_gate)))/w
print c_off_gate_l0p5_ff c_off_fb_l0p5_ff c_off_gate_l0p75_ff c_off_fb_l0p75_ff c_off_gate_l1_ff c_off_fb_l1_ff
+ c_off_gate_l2_ff c_off_fb_l2_ff c_shunts_in_fb_ff c_shunts_in_gate_ff
op
let rf_target = v(rcopy)/2.5e-6/8/0.981
let g_set = 1/rf_target
let rf_target_kohm = rf_target/1000
set g_set_v = "$&g_set"
set rf_target_kohm_v = "$&rf_target_kohm"
* Mfb's gate where it reads rf_target at the string's Vds (about 47 mV), coarse then fine
dc vg 0.5 2.3 0.01
let g_mfb = i(v_mfb)/0.05
meas dc vg_coarse when g_mfb=$g_set_v rise=1
let vg_lo = vg_coarse - 0.01
let vg_hi = vg_coarse + 0.01
set vg_lo_v = "$&vg_lo"
set vg_hi_v = "$&vg_hi"
dc vg $vg_lo_v $vg_hi_v 0.0002
let g_mfb = i(v_mfb)/0.05
meas dc mfb_vgs when g_mfb=$g_set_v rise=1
set mfb_vgs_v = "$&mfb_vgs"
let line_vgs = mfb_vgs*10/9
set line_vgs_v = "$&line_vgs"
alter vg dc = $mfb_vgs_v
alter vg_line dc = $line_vgs_v
dc vd 0.01 0.2 0.01
let g_mfb = i(v_mfb)/v(d)/(1.45/5)
let r_p_l0p5_w1p45 = i(v_p_l0p5_w1p45)/v(d)/(1.45/0.5)/g_mfb
meas dc ratio_p_l0p5_w1p45_vds50m find r_p_l0p5_w1p45 at=0.05
meas dc ratio_p_l0p5_w1p45_vds200m find r_p_l0p5_w1p45 at=0.2
let r_p_l0p75_w1p45 = i(v_p_l0p75_w1p45)/v(d)/(1.45/0.75)/g_mfb
meas dc ratio_p_l0p75_w1p45_vds50m find r_p_l0p75_w1p45 at=0.05
meas dc ratio_p_l0p75_w1p45_vds200m find r_p_l0p75_w1p45 at=0.2
let r_p_l1_w1p45 = i(v_p_l1_w1p45)/v(d)/(1.45/1)/g_mfb
meas dc ratio_p_l1_w1p45_vds50m find r_p_l1_w1p45 at=0.05
meas dc ratio_p_l1_w1p45_vds200m find r_p_l1_w1p45 at=0.2
let r_p_l1p5_w1p45 = i(v_p_l1p5_w1p45)/v(d)/(1.45/1.5)/g_mfb
meas dc ratio_p_l1p5_w1p45_vds50m find r_p_l1p5_w1p45 at=0.05
meas dc ratio_p_l1p5_w1p45_vds200m find r_p_l1p5_w1p45 at=0.2
let r_p_l2_w1p45 = i(v_p_l2_w1p45)/v(d)/(1.45/2)/g_mfb
meas dc ratio_p_l2_w1p45_vds50m find r_p_l2_w1p45 at=0.05
meas dc ratio_p_l2_w1p45_vds200m find r_p_l2_w1p45 at=0.2
let r_p_l0p5_w0p42 = i(v_p_l0p5_w0p42)/v(d)/(0.42/0.5)/g_mfb
meas dc ratio_p_l0p5_w0p42_vds50m find r_p_l0p5_w0p42 at=0.05
meas dc ratio_p_l0p5_w0p42_vds200m find r_p_l0p5_w0p42 at=0.2
let r_p_l1_w0p42 = i(v_p_l1_w0p42)/v(d)/(0.42/1)/g_mfb
meas dc ratio_p_l1_w0p42_vds50m find r_p_l1_w0p42 at=0.05
meas dc ratio_p_l1_w0p42_vds200m find r_p_l1_w0p42 at=0.2
let r_p_l2_w0p42 = i(v_p_l2_w0p42)/v(d)/(0.42/2)/g_mfb
meas dc ratio_p_l2_w0p42_vds50m find r_p_l2_w0p42 at=0.05
meas dc ratio_p_l2_w0p42_vds200m find r_p_l2_w0p42 at=0.2
let r_s_l0p6_w1p45 = i(v_s_l0p6_w1p45)/v(d)/(1.45/0.6)/g_mfb
meas dc ratio_s_l0p6_w1p45_vds50m find r_s_l0p6_w1p45 at=0.05
meas dc ratio_s_l0p6_w1p45_vds200m find r_s_l0p6_w1p45 at=0.2
let r_s_l0p7_w1p45 = i(v_s_l0p7_w1p45)/v(d)/(1.45/0.7)/g_mfb
meas dc ratio_s_l0p7_w1p45_vds50m find r_s_l0p7_w1p45 at=0.05
meas dc ratio_s_l0p7_w1p45_vds200m find r_s_l0p7_w1p45 at=0.2
let r_s_l0p8_w1p45 = i(v_s_l0p8_w1p45)/v(d)/(1.45/0.8)/g_mfb
meas dc ratio_s_l0p8_w1p45_vds50m find r_s_l0p8_w1p45 at=0.05
meas dc ratio_s_l0p8_w1p45_vds200m find r_s_l0p8_w1p45 at=0.2
let r_s_l0p9_w1p45 = i(v_s_l0p9_w1p45)/v(d)/(1.45/0.9)/g_mfb
meas dc ratio_s_l0p9_w1p45_vds50m find r_s_l0p9_w1p45 at=0.05
meas dc ratio_s_l0p9_w1p45_vds200m find r_s_l0p9_w1p45 at=0.2
let r_s_l1_w1p45 = i(v_s_l1_w1p45)/v(d)/(1.45/1)/g_mfb
meas dc ratio_s_l1_w1p45_vds50m find r_s_l1_w1p45 at=0.05
meas dc ratio_s_l1_w1p45_vds200m find r_s_l1_w1p45 at=0.2
let r_s_l0p75_w1 = i(v_s_l0p75_w1)/v(d)/(1/0.75)/g_mfb
meas dc ratio_s_l0p75_w1_vds50m find r_s_l0p75_w1 at=0.05
meas dc ratio_s_l0p75_w1_vds200m find r_s_l0p75_w1 at=0.2
let r_s_l0p9_w1 = i(v_s_l0p9_w1)/v(d)/(1/0.9)/g_mfb
meas dc ratio_s_l0p9_w1_vds50m find r_s_l0p9_w1 at=0.05
meas dc ratio_s_l0p9_w1_vds200m find r_s_l0p9_w1 at=0.2
echo "mfb_vgs_v = $mfb_vgs_v"
echo "rf_target_kohm = $rf_target_kohm_v"
rusage all
.endc
.end
