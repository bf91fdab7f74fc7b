KOTIA gain walk: the whole TIA, pump running, walks the gain word from the top step to the lowest and back up
.include ../cells/kotia.spice
.include common.spice
.param vdd=1.8
* The word, a thermometer, active low, from logic drivers through 1 kOhm with 1 ns edges, and a 1 MHz tone of 0.2 uA
* peak times 2^step on the way down, so that each step's output tone is the same 4 mV or so (off on the way up, on
* again at the returned top step), as scripts/gain_walk.tcl writes them from its timing table into walk_drive.spice:
* in the sign-off's walk, down a step every 3 us but 6 us at step 4 (the raised load moves the input's level and the
* tracking loop re-centres), back up every 0.5 us but 5 us after the load goes off, then 2.5 us at the top step.
.include walk_drive.spice
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn) v(xdut.out) v(xdut.xtop.vgb) v(xdut.xtop.xgain.vgl) v(xdut.xtop.vpump) v(xdut.xtop.vgs) i(vdd)
.include ../build/oxide/oxide_save.inc
* settling from power-up with the pump running, at the top step
optran 0 0 0 10n 12u 0
tran 2n 37u 0 2n
let vdiff = v(outp) - v(outn)
* the shunts' gate line and Mfb's gate against fb, which they follow at the tone's frequency
let line_fb = v(xdut.xtop.xgain.vgl) - v(xdut.out)
let gate_fb = v(xdut.xtop.vgb) - v(xdut.out)
let headroom = v(xdut.xtop.vpump) - v(xdut.xtop.vgs)
wrdata walk_vdiff.dat vdiff
wrdata walk_line.dat line_fb
wrdata walk_gate.dat gate_fb
meas tran vpump_min_v min v(xdut.xtop.vpump)
meas tran headroom_min_v min headroom
.include ../build/oxide/oxide_meas.inc
echo "vpump_min_v = $&vpump_min_v"
echo "headroom_min_v = $&headroom_min_v"
.endc
.end
