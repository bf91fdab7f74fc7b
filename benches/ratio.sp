KOTIA replica ratio: feedback MOSFET resistance from a 0.5 uA, 4 MHz tone at the input, against a bench copy of Rref
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* Mfb's resistance at Vds = 0 is the in-phase part of Vds over a 4 MHz tone. Its gate follows the drain above
* 200 kHz (Cboot), which moves the current only at second order: that lands on the tone's harmonics, where a
* stepped input would leave a bias from the gate's recovery. Cf's current is in quadrature (w R Cf = 0.02).
iph iin 0 dc 0 sin(0 0.5u 4meg)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
* Bench copy of Rref, the two halves of track_ref, fed the design Iref of 2.5 uA. In a mismatch run it
* draws its own sample, so its deviation adds to the error printed.
iref_copy 0 rcopy 2.5u
xrcopy_top rcopy rcopy_mid 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
xrcopy_bot rcopy_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
.control
save v(iin) v(xdut.out) v(xdut.xtop.vgb) v(xdut.xtop.vpump) v(rcopy) v(xdut.xtop.din)
* 12 us of settling: 24 us moves err_pct 0.05 points at ss_hot (0.805 / 0.755 %) and 0.02 at ss_cold, 8 us
* reads 2.06 % at ss_hot (Mfb's gate reaches 2 mV of its end only 11.3 us in there, a settle run on a copy;
* runs build/runs/ratio_s8/s12/s24_*). The optran's step cap: 5 against 2 ns moved err_pct 0.0004 points at tt
* and took 40 % off the run; 10 against 5 ns moved it 0.0004 points at ss_hot (0.7163 / 0.7167 %) and 0.0007 at tt,
* and took another 18-20 % off (13.6 / 16.6 s of analysis at ss_hot; 7 and 14 ns read the same within 0.001 points).
optran 0 0 0 10n 12u 0
tran 1n 1.25u 0 4n
let vfb = v(xdut.out) - v(iin)
let vgs_fb = v(xdut.xtop.vgb) - v(iin)
* The tone's in-phase part, fitted over four periods with the window's mean and trend; the phase is taken
* from the window's centre at 0.75 us, three whole periods in, so the tone and the trend are both odd there.
let tau = time - 0.75e-6
let odd = sin(2*pi*4e6*tau)
let v_tau = vfb*tau
let tau_sq = tau^2
let v_odd = vfb*odd
let tau_odd = tau*odd
let odd_sq = odd^2
meas tran vtau_int integ v_tau from=0.25u to=1.25u
meas tran tau2_int integ tau_sq from=0.25u to=1.25u
meas tran vodd_int integ v_odd from=0.25u to=1.25u
meas tran tauodd_int integ tau_odd from=0.25u to=1.25u
meas tran odd2_int integ odd_sq from=0.25u to=1.25u
meas tran vrcopy avg v(rcopy) from=0.25u to=1.25u
meas tran vgs_fb_dark avg vgs_fb from=0.25u to=1.25u
meas tran vpump_avg avg v(xdut.xtop.vpump) from=0.25u to=1.25u
* The string's mean level is the dummy's input: its offset from the main input moves the ratio by din_offset/Vov
let din_off = v(xdut.xtop.din) - v(iin)
meas tran din_offset_v avg din_off from=0.25u to=1.25u
let din_offset_mv = din_offset_v*1000
let r_fb = (tau2_int*vodd_int - tauodd_int*vtau_int)/(tau2_int*odd2_int - tauodd_int^2)/0.5e-6
let r_set = vrcopy/2.5e-6/8
let err_pct = 100*abs(r_fb/r_set - 1)
let r_fb_kohm = r_fb/1000
let r_set_kohm = r_set/1000
echo "err_pct = $&err_pct"
echo "r_fb_kohm = $&r_fb_kohm"
echo "r_set_kohm = $&r_set_kohm"
echo "mfb_vgs_v = $&vgs_fb_dark"
echo "vpump_v = $&vpump_avg"
echo "din_offset_mv = $&din_offset_mv"
.endc
.end
