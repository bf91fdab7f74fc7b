KOTIA start-up: supply and bias ramped from 0 in 10 us with 1 uA of light; feedback ratio 20 us after the start
.include ../cells/kotia.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
vdd vdd 0 pwl(0 0 10u {vdd})
ibias 0 ibias pwl(0 0 10u 20u)
rbias ibias 0 1meg
cbias ibias 0 1p
cpd iin 0 0.5p
cloadp outp 0 150f
cloadn outn 0 150f
iph iin 0 1u
* The photodiode's own junction beside its current: with the TIA still unpowered, the light forward-biases it
* and the input stops near -0.45 V, where an ideal current source alone would drag it and every node joined
* to it through Mfb and fb_gate's dividers far below ground.
dpd 0 iin photodiode
.model photodiode d(is=1e-14 n=1)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
iref_copy 0 rcopy 2.5u
xrcopy_top rcopy rcopy_mid 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
xrcopy_bot rcopy_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
.control
save v(iin) v(xdut.out) v(xdut.vgfb) v(xdut.xtop.vgu) v(xdut.xtop.vgs) v(xdut.xtop.xbuf.fdr) v(xdut.xtop.vgb) v(xdut.xtop.vpump) v(rcopy) v(xdut.xtop.rbot) v(xdut.xtop.stop) v(xdut.xtop.din) v(xdut.outd)
.include ../build/oxide/oxide_save.inc
* From all nodes at 0 (uic): the power-up itself.
tran 1n 20u 0 1n uic
let vfb = v(xdut.out) - v(iin)
meas tran vfb_end avg vfb from=19.5u to=20u
meas tran vrcopy avg v(rcopy) from=19.5u to=20u
meas tran vgfb_max max v(xdut.vgfb) from=0 to=20u
meas tran vpump_max max v(xdut.xtop.vpump) from=0 to=20u
* The whole power-up: vgfb can overshoot while the string and the dummy are still settling
* Largest voltage across any two terminals of every thin-oxide device that shares a net with the pumped
* rail's domain, the list generated from the netlists (scripts/oxide_list.tcl)
.include ../build/oxide/oxide_meas.inc
let ratio_err_pct = 100*abs((vfb_end/1e-6)/(vrcopy/2.5e-6/8) - 1)
echo "ratio_err_pct = $&ratio_err_pct"
echo "vgfb_max_v = $&vgfb_max"
echo "vpump_max_v = $&vpump_max"
.endc
.end
