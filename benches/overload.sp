KOTIA overload: PRBS7 too strong for the selected step, then back at a normal level; whole TIA, pump running
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
* step: the gain step; light, back: the strong PRBS's and the recovery's peak currents (the top step's defaults:
* -8 dBm, 230 uA p-p, then its 10 uA full scale); step s at 2 x its full scale is an --at run (not yet made)
.param step=0 light=230e-6 back=10e-6
xword g1n g2n g3n g4n g5n g6n g7n gain_word step={step}
.param vdd=1.8
.subckt overload_source pd_a pd_k
.include ../build/stim/overload.spice
.ends overload_source
.subckt recovery_source pd_a pd_k
.include ../build/stim/recovery.spice
.ends recovery_source
* the stimulus files hold 230 uA and 10 uA peaks; each drives a sense source, scaled onto the input by a CCCS
* (bench stimulus only). Dark until 0.3 us, 255 bits strong (the second period scored), then from 1.94 us
* 254 bits at the recovery level, every one scored (scripts/overload_measure.tcl)
xphoto strong_a 0 overload_source
vstrong strong_a 0 0
xphoto_back back_a 0 recovery_source
vback back_a 0 0
fstrong 0 iin vstrong {light/230e-6}
fback 0 iin vback {back/10e-6}
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
* gear: with the trapezoidal rule at the 100 ps step the clamp's logic nodes rang after their sub-100 ps edges
* (0.1 V under vss at ff_cold, 2.08 V read across the driver's PMOS); gear and a 20 ps step both read 12 mV or less
.option method=gear
.control
save v(outp) v(outn) v(iin) v(xdut.xtop.vgb) v(xdut.out) v(xdut.outd) v(xdut.xtop.xgain.vgl)
save v(xdut.xtop.din) v(xdut.xtop.xclamp.xclamp.pm) v(xdut.xtop.xclamp.xclamp.tl)
save v(xdut.xtop.xclamp.xclamp.det) v(xdut.xtop.xclamp.xclamp.ctl) v(xdut.xtop.xclamp.xclamp.vg) v(xdut.xtop.xclamp.xclamp.x2) v(xdut.xtop.xclamp.xclamp.fz) v(xdut.xtop.xclamp.xclamp.x3b) v(xdut.xtop.xclamp.xclamp.x3)
.include ../build/oxide/oxide_save.inc
* settled 8 us from power-up, as the prbs bench
optran 0 0 0 10n 8u 0
tran 100p 3.58u 0 100p
let vdiff = v(outp) - v(outn)
* Mfb's gate-source and drain-source, the shunts' line against the input, and the input's lowest level,
* through the strong light
let mfb_vgs = v(xdut.xtop.vgb) - v(iin)
let mfb_vds = v(xdut.out) - v(iin)
let line_vgs = v(xdut.xtop.xgain.vgl) - v(iin)
meas tran mfb_vgs_max_v max mfb_vgs from=0.3u to=1.94u
meas tran mfb_vds_max_v max mfb_vds from=0.3u to=1.94u
meas tran line_vgs_max_v max line_vgs from=0.3u to=1.94u
meas tran in_min_v min v(iin) from=0.3u to=1.94u
meas tran in_dark_v avg v(iin) from=0.1u to=0.29u
meas tran vgs_dark_v avg mfb_vgs from=0.1u to=0.29u
* the clamp's detector and switch gate: off in the dark and through the recovery's 10 uA p-p
meas tran clamp_gate_dark_v max v(xdut.xtop.xclamp.xclamp.ctl) from=0.1u to=0.29u
meas tran clamp_gate_back_v max v(xdut.xtop.xclamp.xclamp.ctl) from=2.0u to=3.58u
meas tran clamp_det_dark_v avg v(xdut.xtop.xclamp.xclamp.det) from=0.1u to=0.29u
meas tran clamp_det_back_v max v(xdut.xtop.xclamp.xclamp.det) from=2.0u to=3.58u
* the servo: det against its held level in the dark (settled from the power-up), and how far the hold moved
* through the strong light
let servo_err = v(xdut.xtop.xclamp.xclamp.det) - v(xdut.xtop.xclamp.xclamp.vg)
meas tran servo_dark_v avg servo_err from=0.1u to=0.29u
* det's largest lift over its hold through the recovery: the switch's margin to its trip (67-90 mV), not its state
meas tran clamp_lift_back_v max servo_err from=2.0u to=3.58u
* the pair's tail bias, its common source and the mirror in the dark
meas tran clamp_din_dark_v avg v(xdut.xtop.din) from=0.1u to=0.29u
meas tran clamp_pm_dark_v avg v(xdut.xtop.xclamp.xclamp.pm) from=0.1u to=0.29u
meas tran clamp_tl_dark_v avg v(xdut.xtop.xclamp.xclamp.tl) from=0.1u to=0.29u
meas tran servo_hold_dark_v avg v(xdut.xtop.xclamp.xclamp.vg) from=0.1u to=0.29u
meas tran servo_hold_end_v find v(xdut.xtop.xclamp.xclamp.vg) at=1.94u
meas tran servo_hold_back_v avg v(xdut.xtop.xclamp.xclamp.vg) from=3.4u to=3.58u
.include ../build/oxide/oxide_meas.inc
wrdata overload.dat vdiff
* Mfb, the input and the output beside the data, for the edge-by-edge record
wrdata overload_nodes.dat mfb_vgs mfb_vds v(iin) v(xdut.out) v(xdut.xtop.xclamp.xclamp.det) v(xdut.xtop.xclamp.xclamp.ctl) v(xdut.xtop.xclamp.xclamp.vg) v(xdut.xtop.xclamp.xclamp.x2) v(xdut.xtop.xclamp.xclamp.fz) v(xdut.xtop.xclamp.xclamp.x3b) v(xdut.xtop.xclamp.xclamp.x3)
rusage all
.endc
.end
