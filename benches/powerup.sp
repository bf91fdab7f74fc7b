KOTIA power-up: the feedback ratio against its settled value and the thin oxide after a fast supply and bias start
.include ../cells/kotia.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* The supply and the bias current (through its source impedance) up together in 0.1 us, a fast start (the startup
* bench ramps both over 10 us). From it: the time after which the ratio stays within 0.1 % (and 1 %) of its value
* 30 us in (datasheet), and the thin oxide through the start (row oxide_bias_leg: a fast bias edge once lifted
* gate_buf's bias leg to 4 V, design review). With the bias 0.1 us after the supply instead, the output stage's
* unbiased level shifter stood across the whole supply, 60 uV over 1.98 V at ff_cold (design notes).
vdd vdd 0 pwl(0 0 0.1u {vdd})
ibias 0 ibias pwl(0 0 0.1u 20u)
rbias ibias 0 1meg
cbias ibias 0 1p
cpd iin 0 0.5p
cloadp outp 0 150f
cloadn outn 0 150f
* 1 uA of light from 0.5 us (10 ns edge) puts 20 mV on Mfb, so its resistance shows at DC (the startup bench's
* reading). Light before the supply is up forward-biases the photodiode and drags the input and out below ground:
* with this 0.1 us ramp that put 2.08 V across the input stage's PMOS load at ff_cold (design notes); the startup
* bench's 10 us ramp holds light from the start.
iph iin 0 pwl(0 0 0.5u 0 0.51u 1u)
dpd 0 iin photodiode
.model photodiode d(is=1e-14 n=1)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
iref_copy 0 rcopy 2.5u
xrcopy_top rcopy rcopy_mid 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
xrcopy_bot rcopy_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
.control
save v(iin) v(xdut.out) v(rcopy) v(xdut.xtop.xbuf.nfc) v(xdut.xtop.ibn_ota)
.include ../build/oxide/oxide_save.inc
* a 2 ns step cap: the bias leg's spike at a bias step lasted 15-20 ns
tran 1n 30u 0 2n uic
let ratio = (v(xdut.out) - v(iin))/1e-6/(v(rcopy)/2.5e-6/8)
meas tran ratio_end avg ratio from=29u to=30u
let dev = abs(ratio/ratio_end - 1)
* the last time outside each band; a band never left reads 0
let out_01 = (dev gt 1e-3)
let out_1 = (dev gt 1e-2)
let t_01_us = vecmax(time*out_01)*1e6
let t_1_us = vecmax(time*out_1)*1e6
let settled_err_pct = 100*abs(ratio_end - 1)
echo "powerup_01_us = $&t_01_us"
echo "powerup_1_us = $&t_1_us"
echo "settled_ratio_err_pct = $&settled_err_pct"
* Largest voltage across any two terminals of gate_buf's bias leg MNf (drain nfc, gate ibn_ota, source and body
* on ground) through the start: row oxide_bias_leg
let leg_d = vecmax(abs(v(xdut.xtop.xbuf.nfc)))
let leg_g = vecmax(abs(v(xdut.xtop.ibn_ota)))
let leg_dg = vecmax(abs(v(xdut.xtop.xbuf.nfc) - v(xdut.xtop.ibn_ota)))
let leg_dmax = (leg_d + leg_g + abs(leg_d - leg_g))/2
let bias_leg_max_v = (leg_dmax + leg_dg + abs(leg_dmax - leg_dg))/2
echo "bias_leg_max_v = $&bias_leg_max_v"
* and of every thin-oxide device on the pumped rail's domain (scripts/oxide_list.tcl): at the fast corners the
* output stage's level shifters stand across the whole supply until their bias arrives (datasheet; no row)
.include ../build/oxide/oxide_meas.inc
.endc
.end
