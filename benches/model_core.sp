KOTIA model's core run: tia_core's Zt from 1 kHz to 3 GHz dark and at 5 uA of light, and its input noise, lit
* Run by scripts/model_bench.tcl with the kit's header and the leaf netlists; the fixture is core_ac's, with the
* loads the TIA adds: the dummy on the shared cascode and load bias lines, out_stage's wells, the output wires and
* the gain control at the top step.
.include core_fixture.spice
.include core_vgfb.spice
xdummy din outd outd vref_dummy vgu vcas vbp vdd 0 tia_dummy
xisl_dummy din vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.16
cw_vref vref_dummy 0 10f
cw_din din 0 10f
* out_stage's wells as out_wells.spice places them (core_fixture.spice has read junctions.spice already)
.include ../cells/out_stage_wells.spice
xout_wells xdut.lsp xdut.lsn xdut.sp xdut.sn xdut.nk outp outn vdd 0 out_stage_wells
cw_outp outp 0 15f
cw_outn outn 0 15f
* the gain control at the top step, as in the TIA (cells/gain_ctrl.spice): the off shunts on their line and
* switches, the off raised load on out and the dummy's output, the word pins at vdd through 1 kOhm
.include ../cells/gain_ctrl.spice
xgain in out vgs out outd din ibias vbp vcas g1n g2n g3n g4n g5n g6n g7n vdd vdd 0 gain_ctrl
* the overload clamp's load on in, out (its fb), din and vcas (its logic and servo are in the TIA's benches only)
.include ovl_clamp_load.spice
xclamp in out din g1n vcas vdd 0 ovl_clamp_load
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.include gain_word.spice
.control
set wr_singlescale
set wr_vecnames
* Zt as V(out) per ampere of photocurrent (iph is 1 A of AC). In the dark Mfb sits at Vds = 0, where BSIM4's
* capacitances differ on either side (Zt at 175 MHz 9 % apart at tt) and an AC run at 0 takes one side; a
* signal of any size swings across both, so the dark response is read at 1 nA either way (Vds 20 uV) and the
* fit takes the mean (a transient's tones read the core's bandwidth 0.7 % under it at tt).
alter iph dc = 1e-9
ac dec 20 1k 3g
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata core_dark_fwd.ac zt_re zt_im
alter iph dc = -1e-9
ac dec 20 1k 3g
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata core_dark_rev.ac zt_re zt_im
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
