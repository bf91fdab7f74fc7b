* tia_core's block fixture, shared by the core_ac bench and the model's core run: the core with its gate
* bootstrap, bias generator and next stage, Mfb's gate on a bench source that core_vgfb.spice sets where the
* replica string's drop equals Vref. The deck includes the leaf cells and sets vdd.
.include ../cells/dimensions.spice
.include ../cells/junctions.spice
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
* The units' gate is fb_gate's vgu and its divider's bottom is vinn, out's dark level, as the dummy's output
* is in the TIA; vgs, gate_buf's output there, is the bench source that core_vgfb.spice sets.
xcore in out out vgu vgb stop rbot vcas vbp vdd 0 tia_core
xgate vgs vgb vgu out vinn 0 fb_gate
vgs vgs 0 dc 2.3
* The replica string at the tracking loop's state: I_s into stop, rbot at V(in) - Vref/2. I_s is track_ref's
* MPs/MPr = 9.81/10 of Iref, as in the TIA, so Mfb sits where the loop puts it, 1.9 % above
* where I_s = Iref would.
istring vdd stop 2.4525u
vrbot rbot 0 dc 0.4
* Bench copy of Rref (track_ref's two halves) at Iref = 2.5 uA: Vref is its drop.
iref_copy 0 rcopy 2.5u
xrcopy_top rcopy rcopy_mid 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
xrcopy_bot rcopy_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
* Next stage: out_stage's input pair, inn at out's dark level, 150 fF on each output (instance xdut, the name
* out_wells.spice's junctions take).
xdut out vinn outp outn ibp_out vdd 0 out_stage
vinn vinn 0 dc 0.6
cloadp outp 0 150f
cloadn outn 0 150f
* p-well/deep-n-well junctions (DNW on vdd) of the layout's islands, as at the top level (cells/junctions.spice).
* Magic's extraction already holds 3.4 fF of p-well over deep n-well per island, which this counts a second time.
xislands in rbot xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.s7 vdd tia_core_islands
