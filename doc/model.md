# KOTIA Verilog-A model

`model/kotia.va` (OpenVAF, continuous time only) is KOTIA seen from its ports: the photocurrent in, the
differential output out. Its parameters come from block runs at the same corner, never from the whole-TIA
figure it is compared with. The `model` bench (`scripts/model_bench.tcl`, a signoff command bench) makes the
block runs, fits, compiles and runs the model, then runs the whole TIA on transistors and prints `bw_err_pct`;
the `model_fit` bench does the same without the transistor run, for the rows on the model itself and the fault
aimed at it.

## Equations

    u(t)  = Zt_d i + k2 i^2,   k2 = (Zt_l - Zt_d) / (2 I_lit)           midband DC transfer, i the photocurrent
    y(s)  = u(s) (r_lf + s tau_d) / (1 + s tau_d)                         the feedback gate's doublet
    z(s)  = y(s) wn^2 / (s^2 + s wn/q + wn^2)                            the core's closed-loop pole pair
    w(s)  = z(s) / (1 + s/wo)                                            the output stage's pole
    outp - outn = voff + polarity w / (1 + (w/vsw)^6)^(1/6),   outp + outn = 2 vcm
    S_i(f) = s_w (1 + f_c/f) + s_f2 f^2                                  input noise current, A^2/Hz

r_lf, wn and q move linearly with the mean photocurrent (averaged over tau_dc = 1 us) between their dark fit
and their fit at I_lit = 5 uA, as Mfb's Vds does. vsw is vsw_l in the light's direction and vsw_d the other
way. The input is a virtual ground (1 Ohm to vin0): the fit already holds the 0.5 pF photodiode, so the model
takes the photocurrent alone, and its poles hold for that source capacitance and the 150 fF loads only.

## Where each parameter comes from

Block decks, each run with the corner's kit header and the configuration's leaf netlists ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST): tia_core from its extracted layout, the rest schematic.

| parameter | block run | how |
|---|---|---|
| vin0 | core (`benches/model_core.sp`) | input level at the dark operating point |
| Zt_d, Zt_l | core x output stage | core's Zt plateau above the doublet (at 3 MHz, less the fitted doublet and pole pair), dark (the mean of the runs at 1 nA either side of Vds = 0, below) and at 5 uA, times the stage's gain at 1 MHz |
| r_lf, tau_d | core | ratio of the 1 kHz Zt to the plateau; tau_d from the frequency where the doublet is half-way (in power) |
| fn, q | core | least squares of 1/G = 1 + a1 s + a2 s^2 to G = Zt/(plateau x doublet) from 1 MHz to 1.5 times G's -3 dB frequency, dark (that mean) and lit |
| polarity, fo | output stage (`benches/model_out.sp`) | sign of the gain at 1 MHz; the single pole with the stage's measured attenuation at 100-200 MHz, where the TIA's band edge lies |
| vcm, voff | output stage | output common mode and offset with its inputs at the core's dark output and the dummy's vref |
| vsw_l, vsw_d | output stage | differential output 1 V either side of the dark input, less voff |
| s_w, f_c, s_f2 | core (lit), dummy (`benches/model_dummy.sp`), output stage | least squares (relative) of the density S_core + (v_dummy^2 + v_stage^2)/abs(Zt_core)^2, 1 kHz to 120 MHz |

The core deck is the core_ac bench's fixture (`benches/core_fixture.spice`): Mfb's gate on a bench source set
where the replica string's drop equals the bench copy of Vref (`benches/core_vgfb.spice`) with the string fed
track_ref's I_s (9.81/10 of Iref), the gate bootstrap leaf, bias_gen, out_stage's input as its load and the
islands' junctions. To it the core run adds what the TIA hangs on the same nets: the dummy on the shared
cascode and load bias lines, out_stage's well junctions (`cells/out_stage_wells.spice`, placed as
`benches/out_wells.spice` places them; each junction a capacitor at its bias point, `cells/junctions.spice`) and
the 15 fF output wires.
In the dark Mfb sits at Vds = 0, where BSIM4's small-signal response differs on the two sides (the core's Zt at
175 MHz 9 % apart at tt) and an AC run at exactly 0 takes one of them, while a signal of any size swings across
both; the dark response is the mean of AC runs at 1 nA of light either way (Vds 20 uV), which a transient's tones
match (core bandwidth 0.7 % under it at tt). The dummy runs at that vgfb into out_stage's inn; the output stage
between the core's dark output and the dummy's vref, with 150 fF and the 15 fF wire estimate on each output.
The fit is `scripts/model_fit.tcl`, tested by `tests/model_fit.test` (a known doublet and pole pair fitted back
within 1 %, half the natural frequency told apart, a third pole's effect on the -3 dB point under 3 %, known
noise terms fitted back, the mean of two tables and its refusals, missing, garbled and NaN tables failing).

## Fitted parameters

The CI sign-off run's model bench (five corners; its folder's command logs), the model bench's fit
at each corner (Zt in kOhm through the output stage; noise as densities):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vin0, V | 0.648 | 0.724 | 0.650 | 0.642 | 0.573 |
| Zt_d / Zt_l, kOhm | 19.98 / 20.47 | 21.75 / 22.45 | 23.67 / 24.32 | 16.55 / 16.91 | 17.77 / 18.17 |
| r_lf dark / lit | 1.000 / 1.121 | 1.000 / 1.280 | 1.000 / 1.096 | 1.000 / 1.147 | 1.000 / 1.049 |
| tau_d, us | 0.96 | 1.31 | 1.21 | 0.75 | 0.74 |
| fn dark / lit, MHz | 220.5 / 215.6 | 220.9 / 215.3 | 182.2 / 178.8 | 262.4 / 256.0 | 215.1 / 211.0 |
| q dark / lit | 0.593 / 0.554 | 0.534 / 0.495 | 0.570 / 0.533 | 0.617 / 0.578 | 0.649 / 0.614 |
| fo, MHz | 799 | 975 | 587 | 1090 | 672 |
| vcm, V | 0.887 | 0.984 | 0.892 | 0.869 | 0.791 |
| voff, mV | 0.38 | 2.78 | 2.87 | -2.11 | -1.91 |
| vsw_l / vsw_d, V | 0.511 / 0.197 | 0.318 / 0.159 | 0.512 / 0.204 | 0.473 / 0.200 | 0.702 / 0.243 |
| sqrt(s_w), pA/rtHz | 1.31 | 1.07 | 1.32 | 1.29 | 1.64 |
| f_c, kHz | 196 | 206 | 169 | 243 | 190 |
| fit's rms, 1 Hz-120 MHz, nA | 20.2 | 16.8 | 21.7 | 18.8 | 25.3 |

In the dark r_lf is 1: at Vds = 0 the triode's current does not depend on its gate to first order, so the
gate's bootstrap makes no doublet; with light it does, most at ss_cold, where Mfb's overdrive is lowest.

## What the model leaves out

- The gate pump's ripple and clock feed-through, the tracking loop's dynamics (power-up, settling, its
  response to a step of light beyond the doublet) and its noise on vgfb (filtered by the gate's 0.78 us RC).
- Supply rejection and anything on vdd; temperature, except through block runs at another temperature.
- Mismatch: the block runs are at the corner's nominal devices; the dark offset voff is the nominal one.
- The input impedance (a 1 Ohm virtual ground) and the output impedance (1 Ohm).
- Mfb's large-signal behaviour beyond the quadratic bend of the DC transfer, and the pole pair's movement
  with light beyond a straight line between the dark and lit fits.
- Noise in transient: ngspice's OSDI noise sources are silent there, so `make eye15` adds the noise as a
  seeded current sized from the model's own .noise density. The noise fit is made at the working point
  (5 uA) only.

## Agreement with the transistors

The transistors' figures are the ac bench's deck (an .ac of the whole TIA with the pump parked, 100 points a
decade from 100 kHz to 1 GHz, confirmed in the same deck by the running circuit's tones; tia_core extracted), run
inside the model bench at the same corner. The model's are its own .ac at a true DC point (benches/model_va.sp) on
the same grid, read by the same rule: Zt at the grid's 1 MHz point, the -3 dB frequency the first fall through
Zt(1 MHz)/sqrt 2 above it. The model is not run through the ac bench's deck: after an optran ngspice keeps the
integration conductance of the model's ddt() terms in its AC, and the model's .ac there read Zt at half its value
(design notes, "The model read half its Zt through the new ac deck"). `bw_err_pct` is the larger of the dark and
the lit errors; the model's own figures (model_zt, model_bw_lit) are the same AC response.
The CI sign-off run's model bench (revision a3d904e), five corners (its folder's command logs), model / transistors:

| corner | Zt dark, kOhm | Zt lit, kOhm | BW dark, MHz | BW lit, MHz | error dark / lit |
|---|---|---|---|---|---|
| tt | 19.98 / 19.92 | 20.61 / 20.45 | 173.8 / 172.5 | 154.1 / 155.1 | 0.7 / 0.6 % |
| ss_cold | 21.75 / 21.84 | 22.55 / 22.67 | 152.9 / 151.2 | 131.1 / 129.3 | 1.1 / 1.5 % |
| ss_hot | 23.67 / 23.77 | 24.41 / 24.62 | 135.4 / 133.2 | 120.7 / 119.9 | 1.7 / 0.6 % |
| ff_cold | 16.55 / 16.31 | 17.10 / 16.72 | 218.9 / 219.5 | 193.8 / 197.6 | 0.3 / 1.9 % |
| ff_hot | 17.77 / 17.72 | 18.24 / 18.20 | 187.1 / 184.3 | 171.4 / 171.2 | 1.5 / 0.2 % |

The earlier comparison, through the ten-tone transient on both sides, read 0.2-2.3 %; the tones read both about
3 % above the AC response, and the transistors' 1 MHz Zt about 2 % low (design notes, "The ten-tone ac bench read
Zt low and a peaking that was not there").

Before these fixes the dark state read 6.7-9.5 % high. At tt the gap was taken apart from the core block's AC
runs and from the waveforms of the block and of the whole TIA, read by the joint fit (design notes, "The
model's dark bandwidth, traced"): Mfb's two sides of Vds = 0 (the core block's
dark AC 191.7 MHz, the mean of the two sides 178.3 MHz, its transient 177.0 MHz); the string current (the
fixture fed I_s = Iref, track_ref feeds 0.981 Iref: Mfb 1.9 % under the TIA's, the core's Zt 19.30 against
the TIA's 19.75 kOhm at 1 MHz); the dummy on the bias lines (-1.8 %) and out_stage's wells and output wires (+1.0 %). With all of
them the blocks' product reads 167.0 / 146.6 MHz (dark / lit) against the whole TIA's 166.4 / 146.2 MHz by
the joint fit. What was left at tt in that trace's run (2.4 % dark; 2.0 % in the CI sign-off run above) is the fit's own error (0.5 %), the blocks' product against
the TIA (0.4 %) and the per-tone fit reading the two differently (about 1.4 %).
