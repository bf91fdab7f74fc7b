* Sets gain_fixture.spice's vgs where the replica string's drop equals Vref, as the tracking loop does, with rbot at
* V(din) - Vref/2 as track_ref holds it; run again when the word changes the load. The deck sets the coarse sweep's
* window, $vgs_hi down to $vgs_lo (10 mV steps). Leaves $vgs_v and $vref_v.
op
let vref_r = v(rcopy)
set vref_v = "$&vref_r"
let vrbot_set = v(din) - vref_r/2
alter vrbot dc = $&vrbot_set
dc vgs $vgs_hi $vgs_lo -0.01
let drop = v(stop) - v(rbot)
meas dc vgs_coarse when drop=$vref_v rise=1
let vgs_top = vgs_coarse + 0.01
let vgs_bottom = vgs_coarse - 0.01
dc vgs $&vgs_top $&vgs_bottom -0.0005
let drop = v(stop) - v(rbot)
meas dc vgs_set when drop=$vref_v rise=1
set vgs_v = "$&vgs_set"
alter vgs dc = $vgs_v
op
* din moves a little with vgu; one more pass puts rbot back at V(din) - Vref/2
let vrbot_set = v(din) - $vref_v/2
alter vrbot dc = $&vrbot_set
op
