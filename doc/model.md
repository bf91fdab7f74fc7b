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
| Zt_d, Zt_l | core x output stage | core's Zt plateau above the doublet (at 3 MHz, less the fitted doublet and pole pair), dark and at 5 uA, times the stage's gain at 1 MHz |
| r_lf, tau_d | core | ratio of the 1 kHz Zt to the plateau; tau_d from the frequency where the doublet is half-way (in power) |
| fn, q | core | least squares of 1/G = 1 + a1 s + a2 s^2 to G = Zt/(plateau x doublet) from 1 MHz to 1.5 times G's -3 dB frequency, dark and lit |
| polarity, fo | output stage (`benches/model_out.sp`) | sign of the gain at 1 MHz; the single pole with the stage's measured attenuation at 100-200 MHz, where the TIA's band edge lies |
| vcm, voff | output stage | output common mode and offset with its inputs at the core's dark output and the dummy's vref |
| vsw_l, vsw_d | output stage | differential output 1 V either side of the dark input, less voff |
| s_w, f_c, s_f2 | core (lit), dummy (`benches/model_dummy.sp`), output stage | least squares (relative) of the density S_core + (v_dummy^2 + v_stage^2)/abs(Zt_core)^2, 1 kHz to 120 MHz |

The core deck is the core_ac bench's fixture (`benches/core_fixture.spice`): Mfb's gate on a bench source set
where the replica string's drop equals the bench copy of Vref (`benches/core_vgfb.spice`), the gate bootstrap
leaf, bias_gen, out_stage's input as its load and the islands' junctions. The dummy runs at that vgfb into
out_stage's inn; the output stage between the core's dark output and the dummy's vref, with 150 fF and the
15 fF wire estimate on each output. The fit is `scripts/model_fit.tcl`, tested by `tests/model_fit.test`
(a known doublet and pole pair fitted back within 1 %, half the natural frequency told apart, a third pole's
effect on the -3 dB point under 3 %, known noise terms fitted back, missing, garbled and NaN tables failing).

## Fitted parameters

CI sign-off run, the model bench's fit at each corner (Zt in kOhm through the output stage; noise as
densities):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vin0, V | 0.648 | 0.724 | 0.649 | 0.642 | 0.573 |
| Zt_d / Zt_l, kOhm | 19.44 / 20.36 | 21.16 / 22.94 | 23.03 / 24.07 | 16.09 / 16.90 | 17.28 / 17.83 |
| r_lf dark / lit | 1.000 / 1.168 | 1.000 / 1.453 | 1.000 / 1.129 | 1.000 / 1.209 | 1.000 / 1.063 |
| tau_d, us | 0.95 | 1.42 | 1.19 | 0.75 | 0.71 |
| fn dark / lit, MHz | 240.8 / 229.8 | 244.5 / 228.8 | 202.5 / 194.8 | 281.3 / 267.0 | 230.2 / 222.4 |
| q dark / lit | 0.591 / 0.522 | 0.519 / 0.454 | 0.556 / 0.491 | 0.630 / 0.557 | 0.666 / 0.595 |
| fo, MHz | 799 | 970 | 585 | 1092 | 673 |
| vcm, V | 0.887 | 0.984 | 0.892 | 0.869 | 0.791 |
| voff, mV | 0.33 | 2.74 | 2.80 | -2.16 | -2.00 |
| vsw_l / vsw_d, V | 0.511 / 0.197 | 0.318 / 0.159 | 0.512 / 0.204 | 0.473 / 0.200 | 0.702 / 0.243 |
| sqrt(s_w), pA/rtHz | 1.31 | 1.06 | 1.33 | 1.29 | 1.66 |
| f_c, kHz | 187 | 186 | 164 | 229 | 188 |
| fit's rms, 1 Hz-120 MHz, nA | 20.3 | 16.8 | 22.0 | 18.9 | 25.4 |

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

The transistors' figures are the ac bench's deck (photocurrent tones in a transient with the pump running,
16 us of settling, tia_core extracted), run inside the model bench at the same corner; the model's are its
AC response read at the same tones with the same interpolation. `bw_err_pct` is the larger of the dark and
the lit errors. From the CI sign-off run (row model_bw; a development run of `signoff sim signoff/kotia.toml
model --samples 0` gave the same figures to the last digit):

| corner | Zt dark, model / transistors | Zt lit | BW dark, MHz | BW lit, MHz | error dark / lit |
|---|---|---|---|---|---|
| tt | 19.44 / 19.39 kOhm | 20.56 / 20.41 | 187.0 / 171.1 | 150.2 / 151.4 | 9.3 / 0.8 % |
| ss_cold | 21.16 / 21.34 | 23.03 / 23.41 | 161.4 / 151.3 | 120.9 / 120.0 | 6.7 / 0.8 % |
| ss_hot | 23.03 / 23.17 | 24.21 / 24.47 | 143.4 / 133.3 | 115.9 / 115.9 | 7.6 / 0.0 % |
| ff_cold | 16.09 / 15.84 | 17.18 / 16.76 | 237.8 / 221.3 | 189.5 / 193.7 | 7.5 / 2.1 % |
| ff_hot | 17.28 / 17.14 | 17.92 / 17.81 | 203.9 / 186.2 | 172.1 / 171.7 | 9.5 / 0.3 % |

The lit state, where the specification's rows are judged, agrees within 2.1 %; the dark state reads 7-10 %
high, close to the 10 % limit. At tt the dark gap (187.0 against 171.1 MHz) was taken apart with three more
runs of the same decks: the core block measured by the ac bench's tones in a transient reads 186.6 MHz
against 192.1 MHz from its own AC response (the tone method reads 2.9 % low dark, and 5.0 % high lit:
162.6 against 154.9 MHz); the whole TIA's core output, by the same tones, reads 180.2 MHz against the core
block's 186.6 MHz, 3.4 % lower, of which the dummy on the shared cascode and load bias lines, left out of
the core run, accounts for 1.2 % (an AC run of the core deck with the dummy added); the output stage then
takes 5 % off in the whole TIA against 4 % in the blocks' product. The remaining 2 % of the core's share was
not traced.
