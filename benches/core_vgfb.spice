* Sets core_fixture.spice's vgfb where the replica string's drop equals Vref, as the tracking loop does, and
* out_stage's inn at the core's dark output. Leaves $vgfb_v, $vref_v and the dark operating point's figures.
.control
save v(in) v(out) v(stop) v(rbot) v(rcopy)
* rbot at V(in) - Vref/2 from a first operating point: the string does not load the input, and in the dark
* Mfb carries no current, so V(in) does not move with vgfb.
op
let vref = v(rcopy)
let vrbot_set = v(in) - vref/2
set vref_v = "$&vref"
alter vrbot dc = $&vrbot_set
* vgfb: where the string's drop equals Vref, from a sweep down from a strongly-on string, then a fine one.
dc vgfb 3.0 0.8 -0.01
let drop = v(stop) - v(rbot)
meas dc vgfb_coarse when drop=$vref_v rise=1
let vgfb_top = vgfb_coarse + 0.01
let vgfb_bottom = vgfb_coarse - 0.01
dc vgfb $&vgfb_top $&vgfb_bottom -0.0005
let drop = v(stop) - v(rbot)
meas dc vgfb_set when drop=$vref_v rise=1
set vgfb_v = "$&vgfb_set"
alter vgfb dc = $vgfb_v
op
let string_err_mv = 1000*(v(stop) - v(rbot) - $vref_v)
let vout_dark = v(out)
let vin_dark = v(in)
let vgs_fb = $vgfb_v - v(in)
set vout_dark_v = "$&vout_dark"
set vin_dark_v = "$&vin_dark"
alter vinn dc = $vout_dark_v
echo "vgfb_v = $vgfb_v"
echo "vref_v = $vref_v"
echo "string_err_mv = $&string_err_mv"
echo "mfb_vgs_v = $&vgs_fb"
echo "vout_dark_v = $vout_dark_v"
echo "vin_dark_v = $vin_dark_v"
.endc
