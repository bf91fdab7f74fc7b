* Block fixture of the gain steps: tia_core with its bootstrap, bias generator, next stage and the dummy TIA (vref,
* din), the feedback shunts on their gate line with its switches, and the low steps' raised load; the word pins from
* sources vword1..7 (the deck alters them) through 1 kOhm. Mfb's gate line on bench source vgs, which gain_vgfb.spice
* sets where the replica string's drop equals Vref. Tian's probe sits in the out-fb wire (vz, iz, both 0 unless the
* deck drives them). The deck includes the leaf cells and sets vdd.
.include ../cells/dimensions.spice
.include ../cells/junctions.spice
vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias vbp vcas ibp_ref ibn_ota ibn_pump ibp_out vdd 0 bias_gen
vterm_ref ibp_ref vdd 0
vterm_ota ibn_ota 0 0
vterm_pump ibn_pump 0 0
* Photodiode: 0.5 pF and the photocurrent drawn from the input (the deck sets its DC and AC).
cpd in 0 0.5p
iph in 0 dc 0 ac 0
* The core: out is its output, fb the feedback side (Mfb's drain, Cf, the shunts, both gate lines' dividers and
* Cboots), joined through Tian's probe: vz from out to fb, iz into fb.
xcore in fb out vgu vgb stop rbot vcas vbp vdd vss_core tia_core
* the core's ground pin carries M1's current alone
vm1 vss_core 0 0
vz fb out dc 0 ac 0
iz 0 fb dc 0 ac 0
xgate vgs vgb vgu fb outd 0 fb_gate
vgs vgs 0 dc 2.3
* Most of this fixture's DC solves miss in ngspice's first plain Newton pass and go on to gmin stepping: start
* there (the same points to 6-7 digits; gain_steps at ss_cold, steps 0-2 without its tones, 30 against 33 s, and
* 42 against 57 s with the whole overload clamp in the fixture)
.option noopiter
* the gain control as in the TIA (cells/gain_ctrl.spice)
.include ../cells/gain_ctrl.spice
xgain in fb vgs out outd din ibias vbp vcas g1n g2n g3n g4n g5n g6n g7n vdd vdd 0 gain_ctrl
* the overload clamp's load on in, fb, din and vcas (its logic and servo are in the TIA's benches only)
.include ovl_clamp_load.spice
xclamp in fb din g1n vcas vdd 0 ovl_clamp_load
* The canceller's gate at steps 6-7: gain_steps ties vgc through rhold_gc (1 Ohm) to find the mean's DC state, at the
* mean's level at the peak (the slow loop, crossover 5.5-17.6 kHz, holds it there through a pattern's ones) and at
* each state's own level for Tian's runs and the tone; 1 TOhm (open) otherwise.
vhold_gc hold_gc 0 dc 0
rhold_gc hold_gc xgain.xcancel.vgc 1e12
* gain_cancel holds the canceller's fast start on through rhold_ta (1 Ohm to vdd) for its loop's margin; 1 TOhm
* (open) otherwise.
vhold_ta hold_ta 0 dc {vdd}
rhold_ta hold_ta xgain.xcancel.ta 1e12
* the dummy as in the TIA: its Mfb on vgu, its output low-passed to vref, its island junction and wire loads
xdummy din outd outd vref vgu vcas vbp vdd 0 tia_dummy
xisl_dummy din vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.16
cw_vref vref 0 10f
cw_vgu vgu 0 30f
cw_din din 0 10f
* The replica string at the tracking loop's state: I_s into stop (track_ref's 9.81/10 of Iref), rbot at
* V(din) - Vref/2; a bench copy of Rref at Iref = 2.5 uA gives Vref.
istring vdd stop 2.4525u
vrbot rbot 0 dc 0.4
iref_copy 0 rcopy 2.5u
xrcopy_top rcopy rcopy_mid 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
xrcopy_bot rcopy_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
* Next stage: out_stage between out and vref, 150 fF a side (instance xdut, the name out_wells.spice's junctions take).
xdut out vref outp outn ibp_out vdd 0 out_stage
cloadp outp 0 150f
cloadn outn 0 150f
xislands in rbot xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.s7 vdd tia_core_islands
* the word, active low, at the top step
vword1 word1 0 dc {vdd}
vword2 word2 0 dc {vdd}
vword3 word3 0 dc {vdd}
vword4 word4 0 dc {vdd}
vword5 word5 0 dc {vdd}
vword6 word6 0 dc {vdd}
vword7 word7 0 dc {vdd}
rword1 word1 g1n 1k
rword2 word2 g2n 1k
rword3 word3 g3n 1k
rword4 word4 g4n 1k
rword5 word5 g5n 1k
rword6 word6 g6n 1k
rword7 word7 g7n 1k
