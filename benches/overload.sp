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
.control
save v(outp) v(outn) v(iin) v(xdut.xtop.vgb) v(xdut.out) v(xdut.outd) v(xdut.xtop.xgain.vgl)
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
.include ../build/oxide/oxide_meas.inc
wrdata overload.dat vdiff
* Mfb, the input and the output beside the data, for the edge-by-edge record
wrdata overload_nodes.dat mfb_vgs mfb_vds v(iin) v(xdut.out)
rusage all
.endc
.end
