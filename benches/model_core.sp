KOTIA model's core run: tia_core's Zt from 1 kHz to 3 GHz dark and at 5 uA of light, and its input noise, lit
* Run by scripts/model_bench.tcl with the kit's header and the leaf netlists; the fixture is core_ac's.
.include core_fixture.spice
.include core_vgfb.spice
.control
set wr_singlescale
set wr_vecnames
* Zt as V(out) per ampere of photocurrent (iph is 1 A of AC), in the dark and with 5 uA of DC light.
ac dec 20 1k 3g
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata core_dark.ac zt_re zt_im
alter iph dc = 5e-6
op
let vout_lit = v(out)
echo "vout_lit_v = $&vout_lit"
ac dec 20 1k 3g
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata core_lit.ac zt_re zt_im
* Input-referred noise current density at the working photocurrent, A/sqrt(Hz).
delete all
noise v(out) iph dec 20 1k 1g
setplot previous
wrdata core_lit.noise inoise_spectrum
.endc
.end
