KOTIA model's output-stage run: out_stage's gain from 1 kHz to 3 GHz, common mode, offset, clip level and noise
* Run by scripts/model_bench.tcl with the kit's header and the leaf netlists. Its inputs sit at the core's dark
* output and the dummy's vref (parameters vout_core, vref_dummy); the bench's source resistors are noiseless.
.param vout_core=0.6 vref_dummy=0.6
vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias vbp vcas ibp_ref ibn_ota ibn_pump ibp_out vdd 0 bias_gen
vterm_ref ibp_ref vdd 0
vterm_ota ibn_ota 0 0
vterm_pump ibn_pump 0 0
* inp through the core's closed-loop output resistance, inn through vref's 200 kOhm / 3.3 pF filter.
vcm cm 0 dc {vout_core}
vsig sig cm dc 0 ac 1
rsrc sig inp 1k noisy=0
vref_src vref_dc 0 dc {vref_dummy}
rvref vref_dc inn 200k noisy=0
cvref inn 0 3.3p
xdut inp inn outp outn ibp_out vdd 0 out_stage
cloadp outp 0 150f
cloadn outn 0 150f
* the top level's wire-load estimate on each output
cw_outp outp 0 15f
cw_outn outn 0 15f
.include out_wells.spice
.control
set wr_singlescale
set wr_vecnames
op
let vcm_out = (v(outp) + v(outn))/2
let voff = v(outp) - v(outn)
echo "vcm_out_v = $&vcm_out"
echo "voff_v = $&voff"
* Gain pin to pin, (outp - outn)/(inp - inn), as the core's V(out) meets it.
ac dec 20 1k 3g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata out.ac gain_re gain_im
* Clip levels: the differential output with inp 1 V either side of the dark level.
dc vsig -1 1 0.01
let vod = v(outp) - v(outn)
meas dc vod_max find vod at=1
meas dc vod_min find vod at=-1
echo "vod_max_v = $&vod_max"
echo "vod_min_v = $&vod_min"
* The stage's own input-referred noise, V/sqrt(Hz).
delete all
noise v(outp,outn) vsig dec 20 1k 1g
setplot previous
wrdata out.noise inoise_spectrum
.endc
.end
