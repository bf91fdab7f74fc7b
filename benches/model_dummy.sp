KOTIA model's dummy run: tia_dummy's reference level vref and its noise, loaded by out_stage's inn
* Run by scripts/model_bench.tcl with the kit's header and the leaf netlists. The gate vgu and out_stage's inp
* come from the core run (parameters vgu_set, vout_core); track_ref, whose mid-point ties to din and carries no
* net current there, is left out.
.include ../cells/dimensions.spice
.include ../cells/junctions.spice
.param vgu_set=1.6 vout_core=0.6
vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias vbp vcas ibp_ref ibn_ota ibn_pump ibp_out vdd 0 bias_gen
vterm_ref ibp_ref vdd 0
vterm_ota ibn_ota 0 0
vterm_pump ibn_pump 0 0
* The dummy with its drain on its output, as in the TIA; din has no photodiode.
xdummy din outd outd vref vgu vcas vbp vdd 0 tia_dummy
vgu vgu 0 dc {vgu_set}
* Its feedback MOSFET's p-well island in deep n-well on vdd, and the top level's wire loads.
xisl_dummy din vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.16
cw_vref vref 0 10f
cw_din din 0 10f
* Next stage: out_stage, inp at the core's dark output (a noiseless bench source), inn on vref.
vinp vinp 0 dc {vout_core}
xout vinp vref outp outn ibp_out vdd 0 out_stage
cloadp outp 0 150f
cloadn outn 0 150f
* .noise needs an input: a 0 A source on din.
inull din 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
let vref_dc = v(vref)
let vdin = v(din)
echo "vref_v = $&vref_dc"
echo "din_v = $&vdin"
noise v(vref) inull dec 20 1k 1g
setplot previous
wrdata dummy.noise onoise_spectrum
.endc
.end
