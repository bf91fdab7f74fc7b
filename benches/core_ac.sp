KOTIA tia_core alone: closed-loop Zt, -3 dB bandwidth and peaking from a 0.5 pF photodiode, Mfb at its replicas' share of Rref
.include ../build/xschem/fb_gate.spice
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/out_stage.spice
.param vdd=1.8
vdd vdd 0 {vdd}
* Bias current through its source impedance, as the TIA's benches feed it; the unused mirror outputs
* terminate on the rail they would sink from or source to.
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias vbp vcas ibp_ref ibn_ota ibn_pump ibp_out vdd 0 bias_gen
vterm_ref ibp_ref vdd 0
vterm_ota ibn_ota 0 0
vterm_pump ibn_pump 0 0
* Photodiode: 0.5 pF and the AC photocurrent, drawn from the input.
cpd in 0 0.5p
iph in 0 dc 0 ac 1
* The core with its drain fb on out, as in the TIA, and Mfb's gate fed through the bootstrap leaf.
xcore in out out vgfb vgb stop rbot vcas vbp vdd 0 tia_core
xgate vgfb vgb out 0 fb_gate
vgfb vgfb 0 dc 2.0
* The replica string at the tracking loop's state: I_s into stop, rbot at V(in) - Vref/2.
istring vdd stop 2.5u
vrbot rbot 0 dc 0.4
* Bench copy of Rref (track_ref's two halves) at Iref = 2.5 uA: Vref is its drop.
iref_copy 0 rcopy 2.5u
xrcopy_top rcopy rcopy_mid 0 sky130_fd_pr__res_high_po w=1.41 l=345
xrcopy_bot rcopy_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=345
* Next stage: out_stage's input pair, inn at out's dark level, 150 fF on each output.
xout out vinn outp outn ibp_out vdd 0 out_stage
vinn vinn 0 dc 0.6
cloadp outp 0 150f
cloadn outn 0 150f
* p-well/deep-n-well junctions (DNW on vdd) of the layout's islands, 7.2 x (W + 2.34) um, so 27.29 um2 and
* 21.98 um at W = 1.45 um: Mfb's on in, each replica unit's on its own source. The kit's junction without series
* resistance, with its corner multipliers from the library's pw-DNW corner values. Magic's extraction already
* holds 3.4 fF of p-well over deep n-well per island, which this counts a second time.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
disl_fb in vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
disl_r1 rbot vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
disl_r2 xcore.s1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
disl_r3 xcore.s2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
disl_r4 xcore.s3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
disl_r5 xcore.s4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
disl_r6 xcore.s5 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
disl_r7 xcore.s6 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
disl_r8 xcore.s7 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.29 pj=21.98
.control
save v(in) v(out) v(stop) v(rbot) v(rcopy)
* rbot at V(in) - Vref/2 from a first operating point: the string does not load the input, and in the dark
* Mfb carries no current, so V(in) does not move with vgfb.
op
let vref = v(rcopy)
let vrbot_set = v(in) - vref/2
set vref_v = "$&vref"
alter vrbot dc = $&vrbot_set
* vgfb: where the string's drop equals Vref, from a sweep down from a strongly-on string, then a fine one.
dc vgfb 3.0 0.8 -0.01
let drop = v(stop) - v(rbot)
meas dc vgfb_coarse when drop=$vref_v rise=1
let vgfb_top = vgfb_coarse + 0.01
let vgfb_bottom = vgfb_coarse - 0.01
dc vgfb $&vgfb_top $&vgfb_bottom -0.0005
let drop = v(stop) - v(rbot)
meas dc vgfb_set when drop=$vref_v rise=1
set vgfb_v = "$&vgfb_set"
alter vgfb dc = $vgfb_v
op
let string_err_mv = 1000*(v(stop) - v(rbot) - $vref_v)
let vout_dark = v(out)
let vgs_fb = $vgfb_v - v(in)
alter vinn dc = $&vout_dark
echo "vgfb_v = $vgfb_v"
echo "vref_v = $vref_v"
echo "string_err_mv = $&string_err_mv"
echo "mfb_vgs_v = $&vgs_fb"
echo "vout_dark_v = $&vout_dark"
ac dec 100 100k 10g
let zt = vm(out)
meas ac zt_1meg find zt at=1e6
let zt_3db = zt_1meg/sqrt(2)
meas ac f3db when zt=$&zt_3db fall=1 from=1e6
meas ac zt_max max zt from=1e6 to=10e9
let zt_kohm = zt_1meg/1000
let bw_mhz = f3db/1e6
let peaking_db = 20*log10(zt_max/zt_1meg)
* A flat response reads 0: the max's window starts at 1 MHz, where find interpolates a hair higher.
if peaking_db < 0
  let peaking_db = 0
end
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
