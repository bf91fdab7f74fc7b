# KOTIA datasheet

20 kOhm differential transimpedance front end for 155 Mb/s fibre receivers, SKY130, 1.62-1.98 V, -40 to 105 C.
tia_core (input stage, feedback MOSFET, its ring of eight replicas, Cf) is drawn and every whole-TIA figure
runs it from its extracted layout (capacitance only): those figures are marked extracted. The other leaf cells
are schematics with their well junctions and estimated wire loads between blocks. The run that made each
figure is named.

## Port from the BiCMOS original

KOTIA ports "A Wideband Low-Noise Variable-Gain BiCMOS Transimpedance Amplifier" (Meyer and Mack): the
shunt-feedback topology of its section II and the replica loop of its section III (Fig. 5), which sets a
MOSFET's on-resistance as a multiple of a precision resistor with a noise filter on its gate. The Darlington
became a cascoded MOSFET stage, 5 V became 1.8 V, and the bipolar tracking loop became a CMOS OTA. The
original's figures are the paper's; KOTIA's are named by run below (tt unless a range is given).

| | original (BiCMOS, 5 V) | KOTIA (SKY130 CMOS, 1.62-1.98 V) |
|---|---|---|
| input stage | Darlington Q1-Q4 (1 mA in Q4, 140 uA in Q1), load R1 10 kOhm, open-loop gain about 125 (section II, eq. 2) | cascoded `nfet_01v8_lvt` common-source stage (M1 W 80 L 0.15) with a PMOS current-source load, 0.36 mA |
| feedback element | diffused R_F1 28 kOhm with C2 32 fF, f-3dB = 1/(2 pi R_F1 C2) = 160 MHz (section II, eq. 1) | triode `nfet_01v8_lvt` Mfb (W 1.45 L 5) in its own deep-n-well island, body on the input, about 20 kOhm, with a 3 x 3 um MIM Cf |
| setting the feedback resistance | M8's rds held at 3 x 8 x 1180 Ohm = 28.3 kOhm by a bipolar loop (Q33-Q35) against precision R20, R151/C44 filtering its gate (section III, Fig. 5) | eight replica units in series held at a split `res_high_po` Rref by a degenerated five-transistor CMOS OTA on a pumped rail (about 2 vdd), I_s 1.9 % under Iref; a low-Vt follower (gate_buf) drives two matched 1 : 4 dividers (fb_gate): Mfb's gate takes a fifth of its drain at DC and is bootstrapped from it by 1.2 pF above 200 kHz, the units' and the dummy's gate the same ratio to the dummy's output |
| supply | 5 V, 22 mA (section VI) | 1.62-1.98 V, 2.26 mA at tt (1.82-2.85 mA over the corners, dark at the top step, operating-point bench, run build/runs/oppoint4) |
| transimpedance | 98 kOhm differential measured, 100 kOhm simulated (sections VI-VII) | 20 kOhm differential (16.3-24.6 kOhm over corners and light, ac bench, CI sign-off run) |
| bandwidth | 128 MHz measured in its package; 160 MHz simulated at 1 pF source (sections VI-VII) | at least 119.9 MHz from 0.5 pF at every corner (ac bench, CI sign-off run) |
| input noise | 1.17 pA/rtHz measured midband (section VII); 2 q I_B1 + 4 kT/R_F (eq. 5) | 1.31 pA/rtHz white term of the model's fit at tt, 5 uA (model bench) |
| single-ended to differential | identical dummy stage with on-chip filtering of V_REF1 (section II) | half-scale dummy TIA, its output through a 200 kOhm / 3.3 pF low-pass to the output pair's inn |
| output | emitter followers with 50 Ohm back-termination (section II, Fig. 2) | resistively loaded `pfet_01v8` pair of unity gain (constant-gm bias) with `pfet_01v8_lvt` source followers, for 150 fF |
| gain control | five MOSFETs in a monotonic sequence, 100 kOhm to 40 Ohm (section IV) | eight steps of 6 dB, 20 kOhm to 156 Ohm, by seven triode shunts across Mfb on a gate line of their own, switched by a thermometer word, with a DC photocurrent canceller at the two lowest steps and an overload clamp at the top step (Gain control below; the clamp's open cases in signoff/pending) |
| supply bypass | active supply bypass (section V, Fig. 7) | none; supply rejection at 1 MHz 40 dB (psrr bench) |

## Pins

| pin | function |
|---|---|
| iin | photodiode input; the photocurrent is drawn from it, so the output rises with light; light only once vdd and ibias are up (Power-up) |
| outp, outn | differential output, for 150 fF each |
| ibias | bias current input, 20 uA from a source of 1 MOhm or more |
| g1n..g7n | gain word, 1.8 V CMOS, active low: step s has g1n..g<s>n at vss and the rest at vdd (the top step, 20 kOhm, all at vdd); only thermometer words are supported |
| vdd, vss | 1.62-1.98 V supply and ground; the deep n-wells sit on vdd |

Inside, gate_pump has a test input `park` (kotia_wired's port): high stops the pump's ring in a static state with
its reservoir holding vpump, so that the linearised benches (.noise, loop gain) see a defined state. kotia ties it
to vss; the pump runs.

## Specification table

Every row of `signoff/kotia.toml` (the locked rows of `signoff/kotia.limits.toml` and the project's) and of
`signoff/tia_core.toml`, from the CI sign-off run on a clean clone (2026-12-21, revision 59e2098): min, typical (tt; two values where a bench
prints dark, then lit) and max over the row's runs (five corners, or the mismatch samples), the worst's
corner, the limit, the margin (nearest distance to a bound, in the row's unit), what was simulated and the
status. Source "tia_core extracted, other leaves schematic": the whole TIA on transistors with tia_core from its
extracted layout (capacitance) and every other leaf from its schematic with its well junctions and wire
estimates; "schematic": the output stage's block benches; "model": the Verilog-A model from block runs;
"extracted": tia_core alone. Stretch rows are printed and gate nothing; rows in signoff/pending are open and
say so. The table is generated by `tclsh scripts/datasheet_table.tcl build/signoff/kotia/spec kotia
build/signoff/tia_core/spec tia_core` from the run's table.md and values.csv.

<!-- generated by scripts/datasheet_table.tcl from the CI sign-off run's folders; do not edit by hand -->
| row | min | typ (tt) | max | unit | worst at | limit | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | 0 | 0 | 0 |  | tt | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| function | 0 | 0 | 0 |  | tt | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| zt | 16.31 | 19.92 / 20.52 | 24.61 | kOhm | ff_cold | at least 15, at most 26 | 1.311 | tia_core extracted, other leaves schematic | met |
| bw | 118.7 | 166.3 / 154 | 212.6 | MHz | ss_hot | at least 100 | 18.73 | tia_core extracted, other leaves schematic | met |
| peaking | 0 | 0 | 0.0019 | dB | ff_cold | at most 1 | 0.9981 | tia_core extracted, other leaves schematic | met |
| noise | 12.68 | 15.19 / 15.47 | 18.47 | nA | ff_hot | at most 40 | 21.53 | tia_core extracted, other leaves schematic | met |
| linearity | 0.6228 | 1.152 | 2.298 | % | ss_cold | at most 4 | 1.702 | tia_core extracted, other leaves schematic | met |
| dcd | 0.018 | 0.018 | 0.378 | % UI | ss_cold | at most 5 | 4.622 | tia_core extracted, other leaves schematic | met |
| ratio | 0.07338 | 0.07373 | 1.071 | % | ff_cold | at most 6 | 4.929 | tia_core extracted, other leaves schematic | met |
| ratio_mismatch | 0.05131 | - | 4.638 | % | ff_cold sample 9 | at most 6 | 1.362 | tia_core extracted, other leaves schematic | met |
| idd | 2.259 | 2.259 | 2.259 | mA | tt | at most 5.2 | 2.941 | tia_core extracted, other leaves schematic | met |
| stability_tia | 69.73 | 70.91 | 74.28 | deg | ff_hot | at least 45 | 24.73 | tia_core extracted, other leaves schematic | met |
| stability_dummy | 73.88 | 75.83 | 78.35 | deg | ff_cold | at least 45 | 28.88 | tia_core extracted, other leaves schematic | met |
| stability_track | 66.93 | 74.8 | 79.81 | deg | ss_cold | at least 55 | 11.93 | tia_core extracted, other leaves schematic | met |
| startup | 0.213 | 1.127 | 2.425 | % | ss_cold | at most 6 | 3.575 | tia_core extracted, other leaves schematic | met |
| model_bw | 0.9621 | 1.033 | 1.098 | % | ss_cold | at most 10 | 8.902 | model vs tia_core extracted, other leaves schematic | met |
| drift | 4.743 | 4.743 | 4.743 | % | tt | at most 6 | 1.257 | tia_core extracted, other leaves schematic | met (stretch) |
| psrr | 35.61 | 37.72 | 39.08 | dB | ss_hot | at least 30 | 5.609 | tia_core extracted, other leaves schematic | met (stretch) |
| loop_steps_tia | 2.045 | 2.791 | 3.221 | % | ff_cold | at most 13 | 9.779 | tia_core extracted, other leaves schematic | met |
| loop_steps_dummy | 0.5782 | 1.559 | 1.559 | % | tt | at most 13 | 11.44 | tia_core extracted, other leaves schematic | met |
| loop_steps_track | 0 | 0.4258 | 2.611 | % | ss_cold | at most 13 | 10.39 | tia_core extracted, other leaves schematic | met |
| loop_steps_track_mismatch | 2.141 | - | 3.212 | % | ss_cold sample 4 | at most 13 | 9.788 | tia_core extracted, other leaves schematic | met |
| loop_steps_track_low_supply | 0 | - | 0 | % | ff_hot vdd=1.62 | at most 13 | 13 | tia_core extracted, other leaves schematic | met |
| loop_steps_dummy_low_supply | 0 | - | 0 | % | ff_hot vdd=1.62 | at most 13 | 13 | tia_core extracted, other leaves schematic | met |
| zt_lit | 16.76 | 20.52 | 24.61 | kOhm | ss_hot | at least 15, at most 26 | 1.394 | tia_core extracted, other leaves schematic | met |
| bw_lit | 118.7 | 154 | 196.3 | MHz | ss_hot | at least 100 | 18.73 | tia_core extracted, other leaves schematic | met |
| peaking_lit | 0 | 0 | 0 | dB | tt | at most 1 | 1 | tia_core extracted, other leaves schematic | met |
| noise_lit | 13.31 | 15.47 | 18.47 | nA | ff_hot | at most 40 | 21.53 | tia_core extracted, other leaves schematic | met |
| linear_noise | 0.006 | 0.008183 / 0.03524 | 0.2083 | % | ss_cold | at most 3 | 2.792 | tia_core extracted, other leaves schematic | met |
| linear_ac_zt | 0.03915 | 0.0532 / 0.06096 | 0.4415 | % | ss_cold | at most 3 | 2.559 | tia_core extracted, other leaves schematic | met |
| linear_ac_bw | 0.007026 | 0.1734 / 0.056 | 0.2629 | % | ff_cold | at most 3 | 2.737 | tia_core extracted, other leaves schematic | met |
| linear_stability | 0.001013 | 0.01842 | 0.03982 | % | ss_cold | at most 3 | 2.96 | tia_core extracted, other leaves schematic | met |
| dc_range | 1.234 | 2.552 | 5.63 | % | ss_cold | at most 6 | 0.37 | tia_core extracted, other leaves schematic | met |
| dc_monotonic | 0.756 | 0.8711 | 0.9286 |  | ss_cold | at least 0 | 0.756 | tia_core extracted, other leaves schematic | met |
| oxide_prbs | 1.62 | 1.8 | 1.98 | V | ff_cold | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met |
| oxide_startup | 1.62 | 1.8 | 1.98 | V | ff_cold | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met |
| oxide_cid | 1.62 | 1.8 | 1.98 | V | ff_cold | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met |
| oxide_bias_leg | 0.7191 | 0.8559 | 1.153 | V | ff_hot | at most 1.98 | 0.8265 | tia_core extracted, other leaves schematic | met |
| cid | 0 | 0 | 0 |  | tt | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| cid_creep | 2.13 | 4.082 | 6.634 | % | ss_cold | at most 5 | -1.634 | tia_core extracted, other leaves schematic | missed (stretch) |
| pump_tone_dark | 2.098 | 2.098 | 3.801 | uV | ff_cold | at most 100 | 96.2 | tia_core extracted, other leaves schematic | met |
| pump_tone_lit | 1.381 | 3.081 | 3.3 | uV | ss_cold | at most 100 | 96.7 | tia_core extracted, other leaves schematic | met |
| pump_tone_supply_dark | 16.6 | 29.7 | 62.68 | uV | ff_cold | at most 100 | 37.32 | tia_core extracted, other leaves schematic | met |
| pump_tone_supply_lit | 15.99 | 29.31 | 64.96 | uV | ff_cold | at most 100 | 35.04 | tia_core extracted, other leaves schematic | met |
| out_gain | 0.9904 | 1.006 | 1.006 |  | ff_hot | at least 0.97, at most 1.03 | 0.02041 | schematic | met |
| out_gain_mismatch | 0.994 | - | 1.009 |  | tt sample 6 | at least 0.97, at most 1.03 | 0.02132 | schematic | met |
| out_large_signal | 0.9918 | 0.9985 | 1.006 |  | ss_cold | at least 0.97, at most 1.03 | 0.02179 | schematic | met |
| out_bw | 459.1 | 593.7 | 777.3 | MHz | ss_hot | at least 400 | 59.12 | schematic | met |
| out_peaking | 0 | 0 | 0 | dB | tt | at most 0.1 | 0.1 | schematic | met |
| out_noise | 127.5 | 157.5 | 192.6 | uV | ss_hot | at most 200 | 7.406 | schematic | met |
| out_start | 1 | 1 | 1 |  | ss_cold | at least 0.99, at most 1.01 | 0.009998 | schematic | met |
| model_zt | 17.1 | 20.61 | 24.34 | kOhm | ss_hot | at least 15, at most 26 | 1.663 | model | met |
| model_bw_lit | 120 | 154.1 | 194.4 | MHz | ss_hot | at least 100 | 20.01 | model | met |
| gain_cancel_pm | 86.2 | 87.4 / 87.56 | 88.41 | deg | ss_cold | at least 55 | 31.2 | tia_core extracted, other leaves schematic | met |
| gain_cancel_fast_pm | 63.14 | - | 77.47 | deg | ss_cold | at least 55 | 8.139 | tia_core extracted, other leaves schematic | met |
| gain_cancel_off_leak | 0 | 0 | 8.882e-07 | nA | ss_hot | at most 1 | 1 | tia_core extracted, other leaves schematic | met |
| gain_ratio | 0 | - | 0.8323 | dB | ff_hot | at most 1 | 0.1677 | tia_core extracted, other leaves schematic | met |
| gain_ratio_mismatch | 0 | - | 0.954 | dB | ss_cold sample 11 | at most 1 | 0.04604 | tia_core extracted, other leaves schematic | met |
| gain_drop | 5.615 | - | 6.306 | dB | ss_cold | at least 4, at most 8 | 1.615 | tia_core extracted, other leaves schematic | met |
| gain_bw | 119 | - | 1034 | MHz | ss_hot | at least 100 | 19.03 | tia_core extracted, other leaves schematic | met |
| gain_bw_confirm | 0.004862 | - | 1.059 | % | ff_cold | at most 3 | 1.941 | tia_core extracted, other leaves schematic | met |
| gain_peaking | 0 | - | 0.4001 | dB | ff_cold | at most 1 | 0.5999 | tia_core extracted, other leaves schematic | met |
| gain_peak_gate | 9.494e-05 | - | 0.009853 | mV | ss_cold | at most 1 | 0.9901 | tia_core extracted, other leaves schematic | met |
| gain_mean_hold | 0.01666 | 0.05497 / 0.2102 | 0.2102 | nA | tt | at most 1 | 0.7898 | tia_core extracted, other leaves schematic | met |
| gain_tian | 55.4 | - | 76.8 | deg | ss_cold | at least 45 | 10.4 | tia_core extracted, other leaves schematic | met |
| walk_zt | 0.9937 | 1.404 | 2.881 | % | ss_cold | at most 3 | 0.1187 | tia_core extracted, other leaves schematic | met |
| walk_return | 0.001975 | 0.001975 | 0.2034 | % | ss_hot | at most 1 | 0.7966 | tia_core extracted, other leaves schematic | met |
| walk_offset | 1.86 | 1.86 | 4.394 | mV | ff_hot | at most 10 | 5.606 | tia_core extracted, other leaves schematic | met |
| walk_oxide | 1.62 | 1.8 | 1.98 | V | ff_cold | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met |
| gain_ratio_low_supply | 0 | - | 0.8952 | dB | ff_hot vdd=1.62 | at most 1 | 0.1048 | tia_core extracted, other leaves schematic | met |
| gain_drop_low_supply | 5.554 | - | 7.051 | dB | ff_hot vdd=1.62 | at least 4, at most 8 | 0.9486 | tia_core extracted, other leaves schematic | met |
| gain_cid_errors | 0 | - | 0 |  | tt fs_share=0.78125 step=7 | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| gain_cid_creep | 1.095 | - | 3.633 | % | ss_cold fs_share=0.78125 step=7 | at most 5 | 1.367 | tia_core extracted, other leaves schematic | met (stretch) |
| gain_prbs_errors | 0 | - | 0 |  | ss_cold fs_share=1.5 step=1 | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| gain_prbs_dcd | 0.087 | - | 4.729 | % UI | ss_cold fs_share=1.5 step=4 | at most 5 | 0.271 | tia_core extracted, other leaves schematic | met |
| gain_prbs_oxide | 1.62 | - | 1.98 | V | ff_hot fs_share=1.5 step=1 | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met |
| gain_prbs6_errors | 0 | - | 0 |  | ss_cold fs_share=1.5 step=6 | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| gain_prbs6_dcd | 1.056 | - | 2.324 | % UI | ss_cold fs_share=1.5 step=6 | at most 5 | 2.676 | tia_core extracted, other leaves schematic | met |
| gain_prbs6_oxide | 1.62 | - | 1.98 | V | ff_hot fs_share=1.5 step=6 | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met |
| gain_prbs_low_errors | 0 | - | 0 |  | tt fs_share=0.78125 step=7 | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| gain_prbs_low_dcd | 0.682 | - | 1.602 | % UI | ss_cold fs_share=0.78125 step=7 | at most 5 | 3.398 | tia_core extracted, other leaves schematic | met |
| gain_prbs_low_oxide | 1.62 | - | 1.98 | V | ff_cold fs_share=0.78125 step=7 | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met |
| gain_prbs_top_errors | 0 | - | 0 |  | ss_cold fs_share=1.25 step=0 | at most 0 | 0 | tia_core extracted, other leaves schematic | met (stretch) |
| gain_prbs_top_dcd | 0.366 | - | 1.288 | % UI | ss_cold fs_share=1.25 step=0 | at most 5 | 3.712 | tia_core extracted, other leaves schematic | met (stretch) |
| gain_prbs_top_oxide | 1.62 | - | 1.98 | V | ff_hot fs_share=1.25 step=0 | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met (stretch) |
| gain_overload_oxide | 1.753 | 1.8 | 1.98 | V | ff_cold | at most 1.98 | 0 | tia_core extracted, other leaves schematic | met |
| gain_overload_recovery | 0 | 0 | 0 |  | tt | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| gain_overload_clamp_dark | 1.776e-09 | 3.849e-7 | 0.0002605 | V | ff_hot | at most 0.3 | 0.2997 | tia_core extracted, other leaves schematic | met |
| gain_overload_clamp_back | 6.812e-05 | 9.139e-5 | 0.0003485 | V | ff_hot | at most 0.3 | 0.2997 | tia_core extracted, other leaves schematic | met |
| gain_overload_mfb | 1.365 | 1.587 | 1.896 | V | ff_hot | at most 1.98 | 0.08392 | tia_core extracted, other leaves schematic | met |
| gain_overload_clamp_margin | 0.02899 | 0.03449 | 0.0434 | V | ss_cold | at most 0.065 | 0.0216 | tia_core extracted, other leaves schematic | met |
| gain_overload_servo | -0.0003995 | -1.105e-6 | -6.066e-08 | V | ss_cold | at least -0.001, at most 0.001 | 0.0006005 | tia_core extracted, other leaves schematic | met |
| core_bw | 156.5 | 241.1 | 298.9 | MHz | ss_hot | at least 100 | 56.55 | extracted | met |
<!-- end of generated table -->

Verdicts of that run (`.ci/run` on a clean clone of 59e2098, 2026-12-21, alone on the machine: exit 0, 816 s and
about 5,780 CPU-seconds, under the 10,000 asked; README, CI):
tia_core.toml SIGNOFF PASS (zero DRC errors in the kit's KLayout deck and Magic's full rules, LVS match, core_bw, the
layout fault caught); kotia.toml SIGNOFF PASS (85 of 85 items met, both circuit faults caught: the string current
doubled by spec:ratio, the output stage's degeneration doubled by spec:model_zt). Open in `signoff/pending`, so no
release: the overload clamp's open cases (the lower steps unprotected, the top step between full scale and -8 dBm
at ff_hot, arming under light at the hot corners, chatter under a slow ramp, and the rest listed there; design
reviews R11 and R12), the lowest step's 3 mA aim, drawn shunts, model word and fault, and the CID creep aim
(stretch row cid_creep, 6.63 % at ss_cold and 5.77 % at ff_cold, the bench holding the light's mean from power-up and
settling 16 us). The sign-off notes, for the benches of the running TIA and tia_core's core_ac, that an operating
point converged only by ngspice's transient fallback: that is their optran, by design (the running TIA has no DC
state).

## Before and after the simulation-cost rework

Every row's figure at its worst corner, before (the CI sign-off run of 8bb86c3, the 45 MHz pump, the table of the
README at e27c484) and after (the CI sign-off run of a3d904e) the simulation-cost rework, with a tenth of the
row's earlier margin; each move over it is explained. "where" is the row's worst corner or sample.

| row | limit | before, worst (where) | after, worst (where) | margin before / after | a tenth of the margin | a move over a tenth, and why |
|---|---|---|---|---|---|---|
| function_tt | at most 0 | 0 (tt) | 0 (tt) | 0 / 0 | 0 | under |
| function | at most 0 | 0 (tt) | 0 (tt) | 0 / 0 | 0 | under |
| zt | at least 15, at most 26 | 15.96 kOhm (ff_cold) | 16.31 kOhm (ff_cold) | 0.9605 / 1.312 | 0.096 | the earlier ten tones at once read Zt at 1 MHz about 2 % low (design notes); the .ac agrees with the running circuit's tones within 0.3 % (rows linear_ac_zt, linear_ac_bw) |
| bw | at least 100 | 122.4 MHz (ss_hot) | 119.9 MHz (ss_hot) | 22.44 / 19.94 | 2.24 | as zt: the tones read the bandwidth 2-3 % high; the earlier method with the .ac's 1 MHz value read 118.7 / 133.7 MHz at ss_hot (lit / dark) on one netlist |
| peaking | at most 1 | 0.14 dB (ff_cold) | 0 dB (tt) | 0.86 / 1 | 0.086 | the earlier 0.14 dB at ff_cold was the tones' low 1 MHz reading (20 log 16.22/15.96); the .ac finds no peaking |
| noise | at most 40 | 24.02 nA (ff_hot) | 24.02 nA (ff_hot) | 15.98 / 15.98 | 1.6 | under |
| linearity | at most 4 | 2.394 % (ss_cold) | 2.325 % (ss_cold) | 1.606 / 1.675 | 0.161 | under |
| dcd | at most 5 | 1.276 % UI (ss_cold) | 1.304 % UI (ss_cold) | 3.724 / 3.696 | 0.372 | under |
| ratio | at most 6 | 1.091 % (ss_hot) | 1.017 % (ff_cold) | 4.909 / 4.983 | 0.491 | under |
| ratio_mismatch | at most 6 | 3.255 % (ff_cold sample 8) | 4.449 % (ff_cold sample 11) | 2.745 / 1.551 | 0.275 | each netlist change draws the samples anew: a 55 fF capacitor with no DC effect moved ff_cold's sample 11 from 2.42 to 4.45 % (run build/runs/mm_nocnc_ffc); the 150 samples' mean is 1.30 %, their spread 0.91 % |
| idd | at most 5.2 | 2.152 mA (tt) | 2.149 mA (tt) | 3.048 / 3.051 | 0.305 | under |
| stability_tia | at least 45 | 75.15 deg (tt) | 73.43 deg (ss_cold) | 30.15 / 28.43 | 3.01 | under |
| stability_dummy | at least 45 | 79.81 deg (ff_cold) | 79.8 deg (ff_cold) | 34.81 / 34.8 | 3.48 | under |
| stability_track | at least 55 | 59.7 deg (ss_hot) | 65.74 deg (ss_cold) | 4.703 / 10.74 | 0.47 | the parked 45 MHz pump's rail took phase at ss_hot (59.7 against the step's 70 and the diagnostic's 78.4; design notes); ss_hot now 78.4, the least ss_cold, 65.3 before |
| startup | at most 6 | 2.587 % (ss_cold) | 2.313 % (ss_cold) | 3.413 / 3.687 | 0.341 | under |
| model_bw | at most 10 | 2.302 % (ss_cold) | 1.934 % (ff_cold) | 7.698 / 8.066 | 0.77 | under |
| drift | at most 6 | 5.025 % (tt) | 5.014 % (tt) | 0.9752 / 0.9865 | 0.0975 | under |
| psrr | at least 30 | 40.55 dB (ff_cold) | 41.6 dB (ff_cold) | 10.55 / 11.6 | 1.06 | under |
| loop_steps_tia | at most 13 | 4.069 % (ff_cold) | 4.066 % (ff_cold) | 8.931 / 8.934 | 0.893 | under |
| loop_steps_dummy | at most 13 | 1.977 % (ff_cold) | 2.423 % (ff_hot) | 11.02 / 10.58 | 1.1 | under |
| loop_steps_track | at most 13 | 3.473 % (ss_cold) | 3.057 % (ss_cold) | 9.527 / 9.943 | 0.953 | under |
| loop_steps_track_mismatch | at most 13 | 3.972 % (ss_cold sample 4) | 3.689 % (ss_cold sample 4) | 9.028 / 9.311 | 0.903 | under |
| loop_steps_track_low_supply | at most 13 | (new row) | 0 % (ff_hot vdd=1.62) | - / 13 | - | new row |
| loop_steps_dummy_low_supply | at most 13 | (new row) | 1.42 % (ff_hot vdd=1.62) | - / 11.58 | - | new row |
| zt_lit | at least 15, at most 26 | 16.34 kOhm (ff_cold) | 16.72 kOhm (ff_cold); 24.62 (ss_hot) the nearer bound | 1.343 / 1.379 | 0.134 | as zt (its low end, ff_cold: 16.34 to 16.72 kOhm; the nearer bound is now the high end) |
| bw_lit | at least 100 | 122.4 MHz (ss_hot) | 119.9 MHz (ss_hot) | 22.44 / 19.94 | 2.24 | as bw |
| peaking_lit | at most 1 | 0 dB (tt) | 0 dB (tt) | 1 / 1 | 0.1 | under |
| noise_lit | at most 40 | 23.89 nA (ff_hot) | 23.89 nA (ff_hot) | 16.11 / 16.11 | 1.61 | under |
| linear_noise | at most 3 | 0.07242 % (ss_cold) | 0.1516 % (ss_cold) | 2.928 / 2.848 | 0.293 | under |
| linear_ac_zt | at most 3 | (new row) | 0.2806 % (ss_cold) | - / 2.719 | - | new row |
| linear_ac_bw | at most 3 | (new row) | 0.1692 % (ff_hot) | - / 2.831 | - | new row |
| linear_stability | at most 3 | 0.0508 % (ss_hot) | 0.03333 % (ss_cold) | 2.949 / 2.967 | 0.295 | under |
| dc_range | at most 6 | 4.415 % (ss_cold) | 4.286 % (ss_cold) | 1.585 / 1.714 | 0.159 | under |
| dc_monotonic | at least 0 | 0.76 (ss_cold) | 0.7673 (ss_cold) | 0.76 / 0.7673 | 0.076 | under |
| oxide_prbs | at most 1.98 | 1.684 V (ff_hot) | 1.792 V (ff_cold) | 0.2964 / 0.1883 | 0.0296 | the check now covers the 24 thin-oxide devices on the pumped rail's nets, listed from the netlists, not four: the worst is the output stage's level shifter, vdd to lsn (1.79 V at ff_cold), which the old list left out |
| oxide_startup | at most 1.98 | 1.69 V (ff_hot) | 1.789 V (ff_cold) | 0.2899 / 0.1906 | 0.029 | as oxide_prbs |
| oxide_cid | at most 1.98 | 1.684 V (ff_hot) | 1.792 V (ff_cold) | 0.2964 / 0.1882 | 0.0296 | as oxide_prbs |
| oxide_bias_leg | at most 1.98 | (new row) | 1.155 V (ff_hot) | - / 0.8252 | - | new row |
| cid | at most 0 | 0 (tt) | 0 (tt) | 0 / 0 | 0 | under |
| cid_creep | at most 5 | 7.946 % (ss_cold) | 7.865 % (ss_cold) | -2.946 / -2.865 | 0.295 | under |
| pump_tone_dark | at most 100 | (new row) | 2.866 uV (ff_cold) | - / 97.13 | - | new row |
| pump_tone_lit | at most 100 | (new row) | 2.043 uV (ff_hot) | - / 97.96 | - | new row |
| out_gain | at least 0.97, at most 1.03 | 1.008 (ss_hot) | 1.008 (ss_hot) | 0.02221 / 0.02221 | 0.00222 | under |
| out_gain_mismatch | at least 0.97, at most 1.03 | 1.012 (tt sample 9) | 1.012 (tt sample 9) | 0.01847 / 0.01847 | 0.00185 | under |
| out_large_signal | at least 0.97, at most 1.03 | 0.9887 (ff_cold) | 0.9887 (ff_cold) | 0.01866 / 0.01866 | 0.00187 | under |
| out_bw | at least 400 | 536.3 MHz (ss_hot) | 536.3 MHz (ss_hot) | 136.3 / 136.3 | 13.6 | under |
| out_peaking | at most 0.1 | 0 dB (tt) | 0 dB (tt) | 0.1 / 0.1 | 0.01 | under |
| out_noise | at most 200 | 190.8 uV (ss_hot) | 190.8 uV (ss_hot) | 9.209 / 9.209 | 0.921 | under |
| out_start | at least 0.99, at most 1.01 | 1 (tt) | 1 (tt) | 0.009999 / 0.009999 | 0.001 | under |
| model_zt | at least 15, at most 26 | 24.41 kOhm (ss_hot) | 24.41 kOhm (ss_hot) | 1.588 / 1.588 | 0.159 | under |
| model_bw_lit | at least 100 | 120 MHz (ss_hot) | 120.7 MHz (ss_hot) | 20 / 20.7 | 2 | under |
| core_bw | at least 100 | 129.8 MHz (ss_hot) | 129.8 MHz (ss_hot) | 29.75 / 29.75 | 2.98 | under |

## Gain control

Eight steps of 6 dB by a thermometer word on pins g1n..g7n, 1.8 V CMOS, active low (only thermometer words are
supported):

| step | word g1n..g7n (0 = vss) | design Zt | full scale (PRBS, p-p) | shunts on | load |
|---|---|---|---|---|---|
| 0 (top) | 1111111 | 20 kOhm (the specification's rows) | 10 uA | none | M3 |
| 1 | 0111111 | 10 kOhm | 20 uA | 1 | M3 |
| 2 | 0011111 | 5 kOhm | 40 uA | 1-2, damping on | M3 |
| 3 | 0001111 | 2.5 kOhm | 80 uA | 1-3 | M3 |
| 4 | 0000111 | 1.25 kOhm | 160 uA | 1-4 | M3 x 4 |
| 5 | 0000011 | 625 Ohm | 320 uA | 1-5 | M3 x 4 |
| 6 | 0000001 | 312 Ohm | 640 uA | 1-6 | M3 x 4 |
| 7 (lowest) | 0000000 | 156 Ohm | 1.28 mA | 1-7 | M3 x 4 |

- Feedback shunts (`gain_shunts`): seven triode nfet_01v8_lvt across Mfb (in to fb, body on the input, in Mfb's
  island), shunt k carrying about 2^(k-1) of Mfb's conductance with the 1/gm1 term designed in (Zt = Rf - 1/gm1):
  W 1.0 units at L 0.87-0.94 for shunts 1-3 (4 and 2 in series for shunts 1 and 2), W 1.45 fingers at L 0.65-0.84
  for shunts 4-7 (1, 2, 4 and 6 fingers); the sizes are in cells/dimensions.spice. A 40 fF MIM on fb, joined to
  the input from step 2 by an lvt NMOS in Mfb's island whose gate is shunt 2's, damps the middle steps.
- Their gate line (`shunt_gate`): vgl = fb + 8/9 (vgs - fb) at DC from fb_gate's poly segments, and Cboot as
  fb_gate's, so it follows fb above 200 kHz; never Mfb's vgb or the replicas' vgu. The shunts run at 10/9 of Mfb's
  Vgs, where short units track Mfb within about 1 % over the corners (design notes, the device bench).
- Switches (`shunt_drive`): per shunt a 5 V PMOS pass from vgl and a 5 V NMOS pull-down to vss, both gated by the
  word pin; no device on the pumped rail and no static current. The passes are W 0.42 L 0.5, and 0.84, 1.68 and
  2.52 um for shunts 5-7 with their fingers, so that each shunt's gate follows the line's bootstrap to a few hundred
  MHz (at W 0.42 step 7 at its peak light peaked 1.01 dB at ss_cold). There is no precharge: a shunt's gate takes its
  charge from vgl, which dips and recovers with its own time constant of about 1 us.
- Load (`gain_load`): from step 4 three more copies of M3 on out and the dummy's half-size copy on its output, and a
  small PMOS that lifts vcas so that M2 at four times the current leaves M1 in saturation; their gate line comes and
  goes through 1 MOhm (about 1 us). The input rises 70-100 mV and the tracking loop re-centres over 5-10 us. Supply
  current at steps 4-7: about 1.6 mA more (not yet run as a row).
- Driving the word: one step at a time, at least 5 us apart (9 us across steps 3-4, where the load switches, and 25 us
  after the step from 5 to 6, where the canceller comes on: while its fast start runs it acts as a high-pass of about
  0.36 MHz on the data, and a 72-bit run moves its current by about a third of the p-p, design review R9-2), with
  edges under 6 ns: both devices of a switch conduct while its pin crosses between about 0.6 V and 1.5 V, and a 1 us
  edge dipped the line 525 mV (design review, C3); a jump from the top step to step 7 in one edge dips it 169 mV and
  takes 6 us to come within 1 % (C6). Each switch puts a glitch on the data (a shunt's channel charge into the
  input: up to 162-225 mV differential for about 10 ns, settle table below; C2): step the gain between packets or
  in a preamble.
- Canceller (`gain_cancel`, steps 6-7, g6n low): MCS, an svt PMOS W 960, sources the mean photocurrent into the
  input through MCO, so that M1 keeps its current. A five-transistor OTA integrates the mean of out - in (the
  feedback's own DC drop, whose sign holds whatever M1 does) through 300 kOhm / 0.1 pF a side onto vgc with 16.2 pF;
  its crossover is 5.5-17.6 kHz over the corners, so 72 identical bits at step 7 move the output under 4 % of its
  swing. A built-in offset of 15-21 mV keeps it off in the dark, so 45-140 uA of the mean stays in the feedback. A
  fast start (the same pair, 25 kOhm in each source, on a 6 uA tail for 15-23 us after g6 rises: g6n falling, or
  the supply coming up at steps 6-7) brings it within 2 % in 8-23 us after enabling; that loop crosses at 0.25-0.40
  MHz with 69 degrees or more at the mean, and at up to 0.55 MHz with 63 degrees or more at 1.5 x the mean (row
  gain_cancel_fast_pm, both; a 5 % step with its tail held on overshoots 6.5 % or less).
  Light that arrives with the word already at step 6 or 7 gets no fast start, nor does a supply ramp much slower than
  30 us: the slow loop then takes the mean in about 0.4-0.8 ms (ramps of 50 and 100 us at ss_cold, 640 uA: within 2 %
  at 442 and 780 us; light arriving at step 7 after power-up: within 2 % at 592 us; R7-2, R9-3, R10-3), the core
  carrying it meanwhile up to its own capacity (at step 7's 1.28 mA peak M1 is then down to about 28 uA at ss_cold). Light over
  that capacity (about 1.3 mA, M1's dark current) before the canceller holds its mean pulls the input below ground,
  where the sense reads the wrong sign and the canceller latches off (R7-1): from dark the lowest step takes its full
  scale, 1.28 mA p-p; the 2 mA below holds with the light's mean there from a power-up whose supply rises within about
  30 us (at 1.5 mA a 100 us ramp left it latched off, R9-3). Off (steps 0-5) it loads the input with 7.4-8.8 fF and under 1 fA. The dummy carries
  a half-size held-off copy of MCO on din. Its figures are below.
- The overload clamp at the top step (ovl_clamp, the seventh attempt, design notes): a 3 um copy of M1 on the input
  against its own dark current, held by a slow servo bounded against the dummy's input, closes a switch from fb to
  the input once the input falls; -8 dBm holds Mfb at 1.37-1.90 V at the five corners (table below). 41 devices (33 MOSFETs, five of them 5 V
  devices on the word; 4 poly resistors, 4 MIM capacitors), on the core's supply pin; the block fixture carries its load on the input, fb, din and vcas, the TIA's benches the
  whole cell. Its open cases (the lower steps, arming under light, a slow ramp's chatter) are in signoff/pending.

Per step, on the block fixture at a true DC point (gain_steps; the CI sign-off run of c61a62d, every corner, tia_core
extracted, other leaves schematic): Zt at 1 MHz (differential), -3 dB bandwidth and peaking from a 0.5 pF source,
Tian's margin of the TIA loop, and the step's ratio to the top step off its design 2^-s, dark, at the step's mean
light (5 uA x 2^s; at steps 6-7 the canceller carries it) and at its peak (10 uA x 2^s), with the gate lines where
the running circuit's bootstrap holds them (row gain_peak_gate: within 0.01 mV) and, at steps 6-7, the canceller's
gate held at the mean's level, as its slow loop holds it through a pattern's ones. At steps 6-7 the mean's own DC
state is found with the canceller's gate held where the hold carries no current, and every state's analyses keep
it held, so the canceller's loop (under 20 kHz) is out of these .ac runs (design notes): at 1 MHz its lift is up
to about 0.7 points of Zt, and below 1 MHz up to 6.6 % (gain_cancel's lit-against-dark figures, design review R7-7,
R10-4). The dark state is the
mean of .ac runs at 1 nA of light either way (design notes); a tone of the fixture's own transient at the whole MHz
nearest each state's -3 dB frequency agrees with the .ac within 1.04 % (ff_cold; row gain_bw_confirm). The Zt at the
peak is the incremental one there: with the gate following fb by about 0.95 it reads 3-20 % under the mean's.

| step | light, uA | Zt, kOhm (tt; min-max) | bw, MHz (min over corners) | peaking, dB (max) | Tian, deg (min) | ratio off design, dB (min / max over corners) |
|---|---|---|---|---|---|---|
| 0 | 0 | 19.99 (16.49-23.65) | 128 | 0.01 | 70.4 | +0.00 / +0.00 |
| 0 | 5 | 20.60 (16.97-24.56) | 119 | 0.00 | 69.7 |  |
| 0 | 10 | 18.93 (15.40-23.20) | 123 | 0.00 | 68.7 |  |
| 1 | 0 | 10.01 (8.224-11.94) | 204 | 0.10 | 61.6 | -0.09 / +0.13 |
| 1 | 10 | 10.34 (8.491-12.44) | 195 | 0.04 | 60.9 |  |
| 1 | 20 | 9.525 (7.744-11.91) | 199 | 0.19 | 60.1 |  |
| 2 | 0 | 5.008 (4.102-6.006) | 224 | 0.00 | 64.2 | -0.16 / +0.22 |
| 2 | 20 | 5.186 (4.247-6.270) | 218 | 0.00 | 63.8 |  |
| 2 | 40 | 4.786 (3.882-6.048) | 223 | 0.00 | 63.1 |  |
| 3 | 0 | 2.494 (2.034-3.001) | 346 | 0.01 | 59.2 | -0.30 / +0.26 |
| 3 | 40 | 2.582 (2.104-3.133) | 337 | 0.16 | 58.8 |  |
| 3 | 80 | 2.371 (1.914-3.012) | 335 | 0.40 | 57.7 |  |
| 4 | 0 | 1.251 (1.036-1.528) | 486 | 0.00 | 61.8 | -0.24 / +0.35 |
| 4 | 80 | 1.318 (1.090-1.664) | 523 | 0.00 | 61.3 |  |
| 4 | 160 | 1.235 (1.010-1.718) | 535 | 0.00 | 60.0 |  |
| 5 | 0 | 0.6292 (0.5200-0.7650) | 552 | 0.00 | 56.5 | -0.27 / +0.42 |
| 5 | 160 | 0.6610 (0.5451-0.8304) | 612 | 0.24 | 56.5 |  |
| 5 | 320 | 0.6138 (0.5004-0.8484) | 636 | 0.05 | 55.4 |  |
| 6 | 0 | 0.3113 (0.2546-0.3774) | 521 | 0.00 | 57.1 | -0.56 / +0.39 |
| 6 | 320 | 0.3128 (0.2555-0.3804) | 529 | 0.00 | 60.3 |  |
| 6 | 640 | 0.2860 (0.2283-0.3759) | 577 | 0.00 | 60.6 |  |
| 7 | 0 | 0.1590 (0.1255-0.1911) | 517 | 0.00 | 58.7 | -0.83 / +0.80 |
| 7 | 640 | 0.1577 (0.1232-0.1901) | 525 | 0.00 | 61.9 |  |
| 7 | 1280 | 0.1115 (0.08151-0.1439) | 556 | 0.01 | 66.8 |  |

12 fixed-seed mismatch samples at ss_cold: the ratio off design at most 0.954 dB (sample 11, step 7); at ff, 105 C,
1.62 V at most 0.895 dB with drops of 5.55-7.05 dB (the off passes of shunts 5-7 leak more from the line there since
they widened; design review R8-4). The tables of this section that name the CI run are generated from its folders by
scripts/gain_tables.tcl (`make gain-tables`). The lowest step's spread over the corners (-0.83 to +0.80 dB) is
the 1/gm1 term's (design review, D1).

The whole TIA walking the word (gain_walk; the same run): each step's Zt from a 1 MHz tone of the running circuit
against the fixture's, the top step's Zt after the walk against before, the largest offset of any step, the dips
of the shunts' line (vgl - fb) and of Mfb's gate (vgb - fb) after the switches, the pumped rail and gate_buf's
headroom, and the thin oxide through every switch:

| corner | Zt against the fixture, worst | returned top step | offset, worst | line dip | Mfb gate dip | vpump min | headroom min | thin oxide |
|---|---|---|---|---|---|---|---|---|
| tt | 1.40 % | 0.002 % | 1.86 mV | 51.2 mV | 25.9 mV | 3.05 V | 0.93 V | 1.80 V |
| ss_cold | 2.88 % | 0.017 % | 2.81 mV | 38.8 mV | 18.5 mV | 2.85 V | 0.89 V | 1.63 V |
| ss_hot | 2.73 % | 0.203 % | 2.74 mV | 59.4 mV | 24.0 mV | 2.74 V | 0.37 V | 1.62 V |
| ff_cold | 0.99 % | 0.012 % | 4.07 mV | 52.8 mV | 22.0 mV | 3.33 V | 1.39 V | 1.98 V |
| ff_hot | 1.20 % | 0.180 % | 4.39 mV | 79.5 mV | 26.4 mV | 3.21 V | 0.69 V | 1.98 V |

Mfb's gate moves when the raised load switches (the input rises 70-100 mV and the tracking loop re-centres), not
when a shunt does.

Settle times (`make gain-settle`: the same walk held 10 us at every switch, dark, at every corner; run
build/gain_settle on 65fa841's circuit, in a clone, table by scripts/gain_tables.tcl -settle; the canceller in; dark,
it stays off at steps 6-7): the time after each switch until the shunts' line (vgl - fb), Mfb's
gate (vgb - fb) and the differential output stay within 2 mV of their level at the end of the step. The load
switches are those between steps 3 and 4, both ways; the output's glitch is the largest departure after any switch,
for about 10 ns.

| corner | line, after a shunt switch | line, after the load switches | Mfb's gate, after the load switches | output, after a shunt switch | output, after the load switches | output glitch |
|---|---|---|---|---|---|---|
| tt | 3.6 us | 6.3 us | 5.9 us | 10 ns | 4.3 us | 187 mV |
| ss_cold | 4.0 us | 5.3 us | 4.6 us | 9 ns | 5.0 us | 162 mV |
| ss_hot | 4.9 us | 8.0 us | 8.3 us | 11 ns | 5.5 us | 185 mV |
| ff_cold | 2.7 us | 4.3 us | 4.0 us | 9 ns | 3.4 us | 167 mV |
| ff_hot | 3.3 us | 8.1 us | 8.1 us | 11 ns | 3.7 us | 225 mV |

Mfb's gate moves under 5 mV after a shunt switch and is back within 2 mV in 6 ns. The line's settle is the on
shunt's gate drawing its charge from vgl; its error moves the step's Zt by about the error over the shunts'
overdrive (about 0.53 V at ss_cold). In the walk's step 7 window, 2-3 us after the switch at ss_cold, vgl - fb is
still about 10 mV under the fixture's (7 mV of it the dip's tail, 3 mV the tracking loop), about 1.3 % of Zt
(review R8's reading of the walk's waveforms): most of walk_zt's 2.87 % there. After the load switches the input's
level and the tracking loop take 4-8 us.

PRBS7 through the whole TIA held at a step (gain_prbs: 155.52 Mb/s with 200 ps optical edges, the word set from
power-up, pump running, one PRBS7 period to settle the light's mean and one scored; the CI sign-off run of c61a62d):
each step between the top and the lowest at 1.5 x its full scale at ss_cold and ff_hot, the lowest step at 1 mA
p-p at every corner, and the top step at 1.25 x (recorded, not judged). M1's least current is the input device's
lowest drain current over the run (a copy of M1 at its schematic size held at M1's terminal voltages).

| step | light, p-p | share of full scale | corner | bit errors | DCD, % UI | swing, mV | thin oxide, V | M1's least current, uA |
|---|---|---|---|---|---|---|---|---|
| 0 | 12.5 uA | 1.25 x | ss_cold | 0 | 1.29 | 275 | 1.620 | 303 |
| 0 | 12.5 uA | 1.25 x | ff_hot | 0 | 0.37 | 235 | 1.980 | 315 |
| 1 | 30.0 uA | 1.5 x | ss_cold | 0 | 2.75 | 326 | 1.620 | 250 |
| 1 | 30.0 uA | 1.5 x | ff_hot | 0 | 0.15 | 272 | 1.980 | 279 |
| 2 | 60.0 uA | 1.5 x | ss_cold | 0 | 2.70 | 323 | 1.620 | 207 |
| 2 | 60.0 uA | 1.5 x | ff_hot | 0 | 0.10 | 267 | 1.980 | 242 |
| 3 | 120.0 uA | 1.5 x | ss_cold | 0 | 2.28 | 321 | 1.620 | 116 |
| 3 | 120.0 uA | 1.5 x | ff_hot | 0 | 0.09 | 262 | 1.980 | 175 |
| 4 | 240.0 uA | 1.5 x | ss_cold | 0 | 4.73 | 309 | 1.620 | 801 |
| 4 | 240.0 uA | 1.5 x | ff_hot | 0 | 0.79 | 275 | 1.980 | 979 |
| 5 | 480.0 uA | 1.5 x | ss_cold | 0 | 4.67 | 309 | 1.620 | 443 |
| 5 | 480.0 uA | 1.5 x | ff_hot | 0 | 0.91 | 272 | 1.980 | 716 |
| 6 | 960.0 uA | 1.5 x | ss_cold | 0 | 2.32 | 345 | 1.620 | 496 |
| 6 | 960.0 uA | 1.5 x | ff_hot | 0 | 1.06 | 249 | 1.980 | 727 |
| 7 | 1.00 mA | 0.78125 x | tt | 0 | 1.17 | 156 | 1.800 | 698 |
| 7 | 1.00 mA | 0.78125 x | ss_cold | 0 | 1.60 | 186 | 1.620 | 609 |
| 7 | 1.00 mA | 0.78125 x | ss_hot | 0 | 1.44 | 190 | 1.620 | 727 |
| 7 | 1.00 mA | 0.78125 x | ff_cold | 0 | 0.87 | 123 | 1.980 | 659 |
| 7 | 1.00 mA | 0.78125 x | ff_hot | 0 | 0.68 | 121 | 1.980 | 751 |

- Duty-cycle distortion at ss_cold from step 4 down read 7.44, 7.72 and 6.57 % UI at steps 4, 5 and 6 until
  out_stage's pair was shortened to L 0.3: from step 4 the raised load lifts the input and 1.5 x full scale put
  0.44 V across the feedback, which left the pair's p-side tail 43 mV of Vsd on the ones (design notes); now
  2.32-4.73 %, the most at steps 4 and 5 (4.73 and 4.67 % in the table, 0.27 points from the row's 5 %), since the
  bench holds the light's mean from power-up at every step and settles 20 us: with the mean only from the pattern's
  start Mfb's gate was still taking its DC share in the scored bits, and those steps read 3.26 and 3.16 % (design
  review R8-2, R10-6).
- At steps 6 and 7 the canceller carries the mean: M1's least current is 464-753 uA (92-385 uA without it).
- The thin oxide reads 1.980 V at ff_hot and ff_cold, 1.62 V at ss_cold: the canceller's cascode MNC, its gate on vdd
  against its body, the supply itself; the largest other pair at ff_hot at 1.5 x is 1.91-1.96 V (shunt 3's gate to
  the input), under the rating (the clamp is armed at the top step only).

The canceller on the block fixture (gain_cancel; the same run; rows gain_cancel_pm, gain_cancel_fast_pm and
gain_cancel_off_leak): its slow loop's crossover from the .ac at step 7's mean light and from the decay after a light
step of 5 % of that mean, up and then down (the margin at steps 6 and 7), the fast start's loop with its tail held on
(crossover and margin at steps 6 and 7), the time to come within 2 % of its final current after the word enables it
(step 6's mean on) and after a step of the light to 1.5 x at step 7, what its built-in offset leaves in the feedback
at steps 6 and 7, and its off load on the input:

| corner | slow loop: crossover, .ac / 5 % step up, down, kHz | its margin, deg | fast start: crossover, kHz / margin, deg | enabling, within 2 % | a 1.5 x light step, within 2 % | left in the feedback at the mean, uA | off: on the input, fF |
|---|---|---|---|---|---|---|---|
| tt | 10.0 / 9.9, 10.2 | 87.4 | 303-432 / 67.4 | 20.2 us | 49 us | 55 / 95 | 8.1 |
| ss_cold | 13.4 / 13.2, 13.5 | 86.2 | 360-492 / 63.1 | 7.9 us | 38 us | 45 / 82 | 8.4 |
| ss_hot | 5.7 / 5.7, 5.7 | 87.7 | 245-347 / 68.9 | 17.1 us | 70 us | 53 / 95 | 8.8 |
| ff_cold | 17.2 / 17.2, 17.5 | 86.9 | 386-547 / 65.7 | 22.6 us | 29 us | 56 / 98 | 7.4 |
| ff_hot | 7.4 / 7.4, 7.6 | 88.3 | 253-382 / 70.9 | 15.3 us | 60 us | 79 / 137 | 7.8 |

The .ac's crossover and the small steps' decays agree within 2 % at every corner; the margins are the .ac's, the fast
start's confirmed by the overshoot of a 5 % light step with its tail held on (2.4 % or less). The 1.5 x step's own decay
is a large signal on a weak-inversion pair and read 10.5 against 13.8 kHz at ss_cold (design review R7-4).

At 1.6 mA of DC light (the 3 mA aim's mean) at step 7 the fixture's DC solve finds a state with the canceller off and
the input below ground: with a photodiode junction on the input the review found it a real state, the latch of R7-1
(light over the core's own capacity before the canceller holds its mean); not a row, and open with the clamps. CID at step 7 (gain_cid:
cid's 72 ones and 72 zeros in PRBS7 at 1 mA p-p, whole TIA, rows gain_cid_errors and the stretch gain_cid_creep):

| corner | bit errors | DCD, % UI | creep over 72 bits, % of the swing | swing, mV | thin oxide, V |
|---|---|---|---|---|---|
| tt | 0 | 1.21 | 1.87 | 157 | 1.80 |
| ss_cold | 0 | 1.62 | 3.63 | 189 | 1.62 |
| ss_hot | 0 | 1.50 | 1.54 | 192 | 1.62 |
| ff_cold | 0 | 0.89 | 2.24 | 125 | 1.98 |
| ff_hot | 0 | 0.72 | 1.09 | 122 | 1.98 |

Overload of the lowest step (`make gain-overload`: PRBS7 at step 7 at 1, 1.5, 2 and 3 mA p-p, five corners, the
light's mean on from power-up, as gain_prbs; run
build/gain-overload on 4ccb787's circuit, in a clone, with 20 us of settling where gain_prbs now has 25): 2 mA is the largest input taken at every corner (0 errors, DCD
1.83-3.70 % UI, the thin oxide at most 1.98 V, M1's least current 86-277 uA, least at ss_cold), against the 3 mA aim;
at 1.5 mA DCD 1.14-2.41 % and M1 at least 284 uA. At 3 mA the output dies at every corner (64 errors) and the thin
oxide reaches 2.76-2.91 V. Without the canceller (1273fbc's circuit) 1 mA had been the largest.

Light too strong for the top step, with the overload clamp (ovl_clamp) in the TIA (bench overload, rows
gain_overload_oxide, gain_overload_recovery, gain_overload_clamp_dark and gain_overload_clamp_back; `make overload`
runs the same: PRBS7 at -8 dBm, 230 uA p-p, then 10 uA p-p; the CI sign-off run of c61a62d). The thin oxide's 1.80
and 1.98 V are the supply across a logic device; the switch's gate stays at most 0.26 mV in the dark and 0.35 mV
through the 10 uA p-p recovery:

| corner | Mfb's gate-source, max | thin oxide, max | Mfb's Vds, max | the input's lowest | wrong bits at 10 uA p-p after it | last of them, after the strong light |
|---|---|---|---|---|---|---|
| tt | 1.587 V | 1.800 V | 0.48 V | 0.51 V | 0 | 0 ns |
| ss_cold | 1.753 V | 1.753 V | 0.87 V | 0.57 V | 0 | 0 ns |
| ss_hot | 1.879 V | 1.879 V | 0.62 V | 0.47 V | 0 | 0 ns |
| ff_cold | 1.365 V | 1.980 V | 0.39 V | 0.53 V | 0 | 0 ns |
| ff_hot | 1.896 V | 1.980 V | 0.42 V | 0.45 V | 0 | 0 ns |

With no clamp (the CI sign-off run of 8a142ac) the same light put 2.95-3.71 V on Mfb's gate oxide and 2-33 bits
wrong after it. Over 12 fixed-seed mismatch samples a corner (`make overload-mismatch`, whose rows judge the nominal run only: these
figures are the samples' ranges in signoff's mismatch summary lines; tia_core extracted, other leaves schematic; runs m2_mm_ss and m2_mm_ffh on
a copy of c61a62d's circuit, ff_cold b5_mm_ff_cold on a copy with the same cell): Mfb 1.729-1.775 V at ss_cold, 1.821-1.940 V at
ss_hot, 1.287-1.442 V at ff_cold and 1.855-1.934 V at ff_hot, 0 wrong bits after it, the switch's gate at most 0.38
mV in the dark and through the recovery. The clamp costs the top step 0.11-0.44 % of its dark bandwidth over the corners (the ac bench, the
CI sign-off runs of c61a62d against 8a142ac, whose circuits differ by the clamp alone: 166.26 against 166.71 MHz at
tt, 176.28 against 177.06 at ff_hot; lit, +0.09 to -0.33 %); on the block fixture at tt, about 0.15 % (gain_steps:
153.08 against 153.31 MHz).

Not covered, and open (signoff/pending, gain_clamps; design review R11): the lower steps are unprotected. With the
clamp not armed there, the thin oxide's peak over the light too strong for steps 1-5 (`make overload-steps` on
e5654c6's circuit, build/overload-steps; PRBS7, then 10 uA p-p; the device is the step's largest on shunt, its gate
to the input or, at step 2 at 2 x, to the damping switch's node, and Mfb at -8 dBm at steps 1-2; at 1.75 x at step 3,
ff_hot, 1.987 V, design notes):

| step | 2 x full scale, ff_hot | 2 x full scale, ss_hot | -8 dBm, ff_hot | -8 dBm, ss_hot |
|---|---|---|---|---|
| 1 | 1.998 V | 1.839 V | 3.382 V | 3.135 V |
| 2 | 2.003 V | 1.853 V | 2.657 V | 2.594 V |
| 3 | 2.034 V | 1.904 V | 2.192 V | 2.085 V |
| 4 | 2.003 V | 1.855 V | not run (1.44 x full scale) | not run |
| 5 | 2.023 V | 1.900 V | not run (0.72 x) | not run |

Further: light already there when the word enters the top step puts Mfb over the rating through the whole burst at
the hot corners (2.780 V at ff_hot, 2.308 V at ss_hot) and at 2.248 V for 0.53 ns on its first edge at ff_cold
(design review R12); at 1.5 x full scale from dark, 2 of 12 samples at ss_cold close the switch on every run of ones
(DCD 7.32 and 5.29 %, 0 errors); a slow ramp (50 to 150 uA over
10 us at ff_cold) is clamped (Mfb 1.740 V) but the switch chatters (3,856 closures) and x2 reads 1.990 V against vss across MND; at 1.25 x
full scale none of 12 samples at ss_cold closed the switch, but the trip's margin there is small (R11-1). And between its full scale and
-8 dBm the top step is not clamped in time at ff_hot (design review R12; `make overload-steps`, build/overload-steps
on e5654c6's circuit): Mfb reads 1.846, 1.930, 2.023, 2.074, 1.915, 1.918 and 1.910 V at 20, 25, 30, 35, 40, 45 and
70 uA p-p, over the rating at 3-3.5 x full scale, where the switch chatters (the review's sweeps read 1.69-1.72 V at
ss_hot and 1.29 V at ff_cold there). Until those are met, keep the light within what was run and held: 1.5 x full
scale at steps 1-6 (ss_cold and ff_hot) with 200 ps edges (with 1 ns edges steps 4 and 5 fail the 5 % DCD row at
ss_cold; design notes), 2 mA p-p at the lowest step, and at the top step 1.25 x full scale for
clean data (2.5 x within the rating) or -8 dBm, with the step reached before the light.

The top step against the revision before the gain control (the CI sign-off run of c61a62d against runs of
61ba598's circuit at the five corners, ac, noise and dc benches; dark / lit):

| corner | Zt | bandwidth | noise | 0-5 uA linearity |
|---|---|---|---|---|
| tt | -0.01 / +0.30 % | -3.6 / -0.7 % | 15.19 / 15.47 against 18.96 / 19.18 nA | 1.152 against 1.122 % |
| ss_cold | -0.09 / -0.39 % | -2.2 / +2.5 % | 12.68 / 13.31 against 15.58 / 16.13 nA | 2.298 against 2.325 % |
| ss_hot | -0.30 / -0.06 % | -4.3 / -1.0 % | 17.32 / 17.52 against 20.33 / 20.57 nA | 1.040 against 1.015 % |
| ff_cold | -0.00 / +0.22 % | -3.1 / -0.7 % | 13.75 / 14.10 against 17.80 / 18.02 nA | 1.290 against 1.267 % |
| ff_hot | -0.47 / -0.22 % | -4.3 / -2.1 % | 18.44 / 18.47 against 24.02 / 23.89 nA | 0.623 against 0.601 % |

Every figure is within what the gain control was asked to leave: Zt within 0.5 %, bandwidth within 5 %, noise no
more than 1 nA over (it is 2.9-5.6 nA under, since the cascode line's filter went in) and the 0-5 uA linearity within
5 % of its figure (at most 3.7 %). The gain control's own share of the noise, by removal runs, is still about
1.3-1.7 nA. Runs of 61ba598: r_ac_*, r_nz_*, r_dc_* on a copy at that revision.

## Operating point

`signoff sim signoff/kotia.toml oppoint --samples 0` (all five corners, tia_core extracted, the gain cells in,
the word at the top step; run build/runs/oppoint4 on revision 85467d1's circuit, the overload clamp in), dark, at the end of the 12 us
settling transient; Mfb's Vth and small-signal resistance are read from the dummy's
copy, the same device on an equal gate (vgu = vgb in the dark) at the dark level. Isat is the plain triode's
Vov/(2 n r) with n = 1.25; with a fifth of Vds on the gate at DC the DC capacity is Vov/(2 (n - 2/5) r), 1.47
times more. The bootstrap keeps the signal's conductance from falling towards it, but the DC light level must stay
under it.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input (and dark output) level, V | 0.648 | 0.724 | 0.650 | 0.642 | 0.573 |
| vgfb, the OTA's output, V | 1.486 | 1.130 | 1.769 | 1.281 | 2.120 |
| vgs, gate_buf's output / its headroom under vpump, V | 2.054 / 1.01 | 1.901 / 0.97 | 2.281 / 0.47 | 1.886 / 1.46 | 2.449 / 0.79 |
| Mfb's gate vgb (= vgu dark), V | 1.773 | 1.665 | 1.953 | 1.638 | 2.073 |
| Mfb Vgs / Vth / Vov, V | 1.125 / 0.443 / 0.682 | 0.942 / 0.520 / 0.421 | 1.304 / 0.397 / 0.906 | 0.996 / 0.479 / 0.517 | 1.500 / 0.356 / 1.143 |
| Mfb small-signal resistance, kOhm | 20.0 | 21.8 | 23.8 | 16.6 | 18.1 |
| Mfb Isat plain / with the DC share, uA | 13.6 / 20.1 | 7.7 / 11.3 | 15.2 / 22.4 | 12.5 / 18.3 | 25.3 / 37.2 |
| vpump, the OTA's rail after its filter and clamp, V | 3.07 | 2.87 | 2.75 | 3.35 | 3.24 |
| output pair tail Vsd (p / n side), V | 0.487 / 0.487 | 0.267 / 0.269 | 0.394 / 0.395 | 0.588 / 0.587 | 0.701 / 0.700 |
| cascode node n1, V | 0.268 | 0.300 | 0.321 | 0.219 | 0.222 |
| supply current (dark, 0.2 us average), mA | 2.263 | 1.817 | 2.209 | 2.341 | 2.848 |

The thin-oxide rows (oxide_prbs, oxide_startup, oxide_cid, in the table above) give the largest voltage across
any two terminals, over the run, of every 1.8 V device that shares a net with the pumped rail's domain, and of
the canceller and the overload clamp, each listed whole: 89 devices (build/oxide/oxide_meas.inc of this revision), listed from the netlists by
scripts/oxide_list.tcl (`make oxide`), so a device added to the circuit is checked without a list to keep: the
input stage, Mfb, the eight units, the feedback shunts, the dummy's devices, gate_buf's follower and its bias leg,
track_ref's string mirrors, the OTA's tail, the pump's devices on its filtered rail, the output stage's level
shifters, the canceller and the overload clamp. The rating is
the supply's maximum, 1.98 V. The run prints the worst pair and device. At ss_cold the DC Isat with the share (11.3 uA) is just over the 10 uA
of a long run of ones: the creep on such runs (cid bench) is largest there. gate_buf's headroom under vpump is
least at ss_hot: 0.47 V with the pump's supply filter, 0.52 V before it since the pump's rework, 0.23 V before that
(which had bounded the DC share at a fifth).

### Supply current by block

The same bench, each block's supply pin through a 0 V probe (cells/kotia.spice brings them out of
kotia_wired), averaged over 0.2 us of a transient from the settled state, since the pump's ring draws no
DC current; track_ota and gate_buf run from the pump's rail, so their current is in the pump's. mA, dark:

| block | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tia_core (input stage and the overload clamp) | 0.411 | 0.373 | 0.405 | 0.433 | 0.462 |
| tia_dummy | 0.176 | 0.167 | 0.179 | 0.170 | 0.182 |
| track_ref (string and reference currents) | 0.019 | 0.018 | 0.019 | 0.019 | 0.020 |
| gate_pump (with track_ota and gate_buf) | 0.032 | 0.019 | 0.024 | 0.043 | 0.044 |
| out_stage | 1.548 | 1.165 | 1.504 | 1.599 | 2.062 |
| bias_gen | 0.077 | 0.075 | 0.077 | 0.077 | 0.079 |
| total | 2.263 | 1.817 | 2.209 | 2.341 | 2.848 |

The output stage takes 68 % (1.55 of 2.26 mA at tt). Its constant-gm bias holds the pair's gm against the loads'
poly, not its current, so its current moves most over the corners (1.17-2.06 mA). The gain cells' currents are in
the core's (the raised load and the canceller, both off at the top step), and so is the overload clamp's: the core's
pin reads 36-92 uA more over the corners than on 058d1d8's circuit, before the clamp (oppoint3: 0.337-0.370 mA); the shunts' drivers run from their gate
line, so theirs is in the pump's.

### Power-up

`make powerup` (bench powerup; runs build/runs/p4_* on this revision's circuit): the supply and the bias
current up together in 0.1 us, 1 uA of DC light from 0.5 us, and the time after which the feedback ratio stays
within 0.1 % and 1 % of its value 30 us in. The benches' settling transients start the same way but at once; the
startup bench's row (startup, 6 %) is the ratio 20 us after a 10 us supply and bias ramp.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| to 0.1 % of the settled ratio, us | 7.6 | 11.5 | 11.5 | 6.1 | 8.9 |
| to 1 %, us | 6.2 | 8.8 | 9.0 | 4.6 | 6.6 |

The slow corners wait on the tracking loop (its 71-76 kHz crossover at the hot corners, the OTA's slew at the
cold ones) and on Mfb's gate through its divider and Cboot (design notes, "The power-up could not be brought to 5
us"). The benches settle 8-16 us, each as its figure needs (notes below). Through that fast start gate_buf's bias
leg stays within 1.153 V (row oxide_bias_leg, at ff_hot; the CI sign-off run of 59e2098, tia_core extracted, other leaves schematic); the output stage's level
shifters stand across the whole supply until their bias arrives (1.98002 V at ff_cold, the supply's 1.98 V and 20 uV
of coupling).

Light on the photodiode while ibias is absent, or while the supply and ibias rise faster than the startup bench's
10 us, drags the input and out below ground and puts 1.8 V devices over the 1.98 V rating (seen failing at the
PRBS's 5 uA mean; design notes); the TIA still starts. Keep the photodiode dark until vdd and ibias are up, or ramp
both over 10 us or more. The startup bench's 10 us ramp, with 1 uA of light from the start, puts the supply itself
on the thin oxide that its row reads (row oxide_startup: 1.62-1.98 V over the corners, 1.98 V at ff_cold, the CI
sign-off run of 59e2098, tia_core extracted, other leaves schematic; every 1.8 V device that shares a net with the pumped rail's domain, and every one in the
canceller and the overload clamp, listed from the netlists). No bench runs light on the input with ibias absent or
with a start faster than 10 us: the powerup bench's light comes on after the supply is up.

### Charge pump

gate_pump makes vpump, the rail of the tracking OTA and gate_buf: a three-stage current-starved ring into a
cross-coupled MIM doubler, a 20 kOhm / 2 pF filter and a clamp at vdd + Vsg (5 V PMOS, W 36 L 8). The clock is
the pump's tone: its fundamental and harmonics, 2.4-4.4 MHz, inside the data's band. pump_tone and pump_supply
benches, CI sign-off run of c61a62d (the tone at outp - outn and the ripples, peak to peak over four clock periods less
the window's mean and trend; rows pump_tone_dark and pump_tone_lit, 100 uV, aim 20 uV; table by scripts/gain_tables.tcl):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| clock, MHz | 3.60 | 2.40 | 3.18 | 4.04 | 4.44 |
| vpump, V | 3.07 | 2.87 | 2.75 | 3.36 | 3.23 |
| ripple at vpump, mV | 19.9 | 22.9 | 13.0 | 31.3 | 25.4 |
| ripple at vgu / vgb (Mfb's gate), dark, uV | 440 / 28 | 425 / 42 | 410 / 79 | 641 / 31 | 648 / 42 |
| tone at the output, dark / 5 uA of light, uV | 2.10 / 3.08 | 2.88 / 3.30 | 2.42 / 1.38 | 3.80 / 2.04 | 3.38 / 2.45 |
| the same through 1 nH and 0.5 Ohm, uV | 29.7 / 29.3 | 16.9 / 16.0 | 16.6 / 17.1 | 62.7 / 65.0 | 41.3 / 45.8 |

Against the 200 mV swing of a 10 uA input the largest tone is 94 dB down on the benches' ideal supply; through a
bond wire's 1 nH and 0.5 Ohm on each of vdd and vss (bench pump_supply, rows pump_tone_supply_*, the table's last
line) it is 16-68 uV with gate_pump's supply filter (1 kOhm, 5 pF), with the photodiode returned to KOTIA's vss pin.
Application: return the photodiode's AC ground to the vss pin, not to the board's ground; returned to the board's
ground, the vss pin's bounce (about 0.09 mV p-p) drives its 0.5 pF into the input and the tone reads 214-346 uV at the
fast corners (design review R8-1). Keep each of the vdd and vss bonds at 1 nH or less: the tone scales with the
inductance, and 2 nH read 114-135 uV at ff_cold against the 100 uV row (R10-2); there is no on-chip decoupling
between vdd and vss (10-20 pF of MIM between them read 151-169 uV at 2 nH, ff_cold: design notes). Through vdd alone, before the filter, it was 161 uV at ff_hot (design notes, "The
pump's tone through a real supply"). The tone bench's figure is good to a few
uV: twice its settling moved it at most 2.7 uV (ss_hot, lit; 2.4 at ss_cold, lit). The pump's capacitors are 13,340 um2
of MIM (ring 238 um2, flying capacitors 2 x 3,872, reservoir 1,936, filter 968, supply filter 2,454 in three 28.6 um units), against 5,927 um2 at the
earlier 4.6-8.3 MHz clock and 2,916 um2 for the 45 MHz pump before it, and Mclamp 288 um2 of 5 V gate. ngspice's devices are silent in transient, so the tone is
the pump's ripple alone, not its noise.

### Area

Only tia_core is drawn: 40.5 x 24.5 um, 994 um2 (`signoff run signoff/tia_core.toml`, figure
tia_core.area_um2). The other blocks are schematics and have no area yet; their MIM capacitors alone (W x L x m of
their netlists) come to 31,682 um2, of which gain_cancel's 8,682 um2 (Cc 8,100), gate_pump's 13,340 um2 (its flying capacitors doubled with the slower clock, and its supply filter), bias_gen's
filter on the cascode line 833 um2 and out_stage's drain capacitors 72 um2 (no floorplan is drawn yet).

## Layout of tia_core

![tia_core layout](plots/tia_core_layout.png)

40.5 x 24.5 um, 994 um2 (`make layout`, layout/tia_core.tcl, drawn with the kit's Magic device generators;
picture by `make layout-plot`). Left: M1 (16 fingers, bottom), the cascode M2 and the PMOS load M3 in its
n-well (top). Right: one deep n-well holding a 3 x 3 array of p-well islands, Mfb in the centre and the eight
replica units around it in string order, each island tapped to its own device's source (Mfb's to the input),
inside an n-well ring on vdd. Below it the 2.35 x 2.35 um MIM Cf (3 x 3 before the gain shunts, whose off junctions add between in and fb, and 2 x 2 until the top step's bandwidth was set against the design before them). Each island is 7.2 x 3.79 um (27.3 um2, 21.98 um),
the figure the island junctions in cells/kotia.spice use. `signoff run signoff/tia_core.toml`: zero errors in
the kit's KLayout deck and in Magic's full rules, LVS match, the core's closed loop on its extracted netlist
(core_bw), and the layout fault caught by LVS (CI sign-off run).

## Verilog-A model

`model/kotia.va`: differential transimpedance with the core's closed-loop pole pair, the feedback gate's
low-frequency doublet, the output stage's pole, the output's common mode, offset and swing limits, and the
input noise current (white, 1/f and rising terms). Its parameters come from block runs at the same corner
(drawn tia_core extracted; tia_dummy and out_stage schematic), fitted by scripts/model_fit.tcl; the model
bench then runs the whole TIA on transistors and compares the bandwidths. What it is fitted from and what it
leaves out: [doc/model.md](model.md). Agreement (model bench, CI sign-off run): see the table above, rows
model_bw, model_zt and model_bw_lit, and doc/model.md's per-corner table.

## Long runs

Records too long for CI, from the model where the transistors would take too long. Each was run once, on the
revision named; its command and result:

`make eye15` (run on revision 8bb86c3, the 45 MHz pump, and again on a3d904e, 2026-12-20, about 12 minutes wall
beside make sweeps; passed, the same figures to every digit below, since the model's block runs hold no pump): the model through all
32767 bits of PRBS15 at 155.52 Mb/s, 0-10 uA from the 0.5 pF photodiode, after 2048 lead-in bits, its parameters
fitted from block runs at each corner. ngspice's devices, the model's too, are silent in transient, so the
model's own .noise density at 5 uA (up to 1 GHz) is added as a seeded current (2^19 points, 0.43 ns apart, from
one inverse FFT in Tcl). Eye at the bit centre; Q from the rails' means and spreads there, BER = erfc(Q/sqrt 2)/2.
The rails' spread is mostly pattern (ISI and the gate's doublet), not noise, so Q and BER are an extrapolation of
the pattern's spread.

| corner | eye height | eye width | DCD (limit 5 % UI) | creep (aim 5 %) | Q | BER | bit errors |
|---|---|---|---|---|---|---|---|
| tt | 188.8 mV | 0.973 UI | 0.008 % UI | 2.13 % | 63.4 | 2e-876 | 0 of 32767 |
| ss_cold | 182.5 mV | 0.944 UI | 1.29 % UI | 3.13 % | 29.0 | 3e-185 | 0 of 32767 |
| ff_hot | 171.7 mV | 0.982 UI | 0.016 % UI | 1.91 % | 63.8 | 3e-887 | 0 of 32767 |

At ss_cold the model's low-frequency gain at the 5 uA mean is 1.28 times its midband gain (the gate's doublet,
r_lf; 1.45 before the DC share on Mfb's gate; 1.12 at tt, 1.05 at ff_hot), which took its ss_cold creep from 4.5 %
to 3.1 %; the transistors' cid bench, on 72-bit runs, reads more (CI sign-off run, row cid_creep;
signoff/pending, cid_creep_aim).

`make sweeps` (run on revision a3d904e's circuit, 2026-12-20, 23 minutes of simulation beside make eye15; every
check passed; on the 45 MHz pump it had taken about 70 minutes beside a CI run):
tables in build/sweeps, figures against the specification's limits.

- Linearity, whole TIA on transistors, 0.25 uA steps (bench sweep_linearity), deviation from the best-fit
  line as a share of the output span. Over 0-5 uA, the specification's range (limit 4 %): 1.09 % tt,
  2.30 % ss_cold, 0.98 % ss_hot, 1.22 % ff_cold, 0.57 % ff_hot; the CI dc bench's 0.2 uA/us ramp reads 2.33 % at
  ss_cold (table above). Over 0-10 uA (the project's dc_range row holds it at 6 % on the ramp): 2.41 / 4.34 /
  2.20 / 2.95 / 1.15 %. The staircase's DC slope is the low-frequency Zt with the gate's DC share: 22.9 kOhm at
  tt, 28.9 kOhm at ss_cold.
- Zt against temperature, -40 to 105 C in 5 C steps at tt, from the model fitted at each temperature
  (`signoff sim ... model_fit --at temp=...`): 19.33 kOhm (-40 C, dark) to 21.53 kOhm (105 C, lit), inside
  15-26 kOhm at all 30; the transistors' drift bench: 19.22 / 19.92 / 20.92 kOhm at -40 / 27 / 105 C, dark
  (5.0 % from 27 C, against the stretch row's 6 %).
- Input noise density, 1 kHz to 1 GHz at 5 uA: the transistors' .noise with the pump parked (bench
  sweep_noise) and the model's. Integrated 1 Hz-120 MHz, transistors / model: 20.2 / 18.6 nA tt, 16.9 / 15.4 nA
  ss_cold, 21.6 / 20.1 nA ss_hot, 19.0 / 17.4 nA ff_cold, 25.3 / 23.3 nA ff_hot (limit 40 nA). The parked
  circuit's Zt at 1 MHz there is 20.5 / 22.7 / 24.6 / 16.7 / 18.2 kOhm, as the noise bench's transient reads it.
  Between about 30 kHz and 1 MHz the transistors' density carries a shoulder of 4-5 pA/rtHz that the model
  lacks. The model's block runs hold Mfb's gate on a noiseless bench source, so the likely source is the
  tracking loop's and the gate network's noise onto the gate (near the loop's 70-280 kHz crossover); the
  transistors' noise was not broken down by source to show it. Taken in quadrature
  over that band it is some 2-3 nA, which adds a fraction of a nA to the 16-25 nA totals (the curve below).

## Curves

![Zt against frequency, transistors and model](plots/zt.png)

|Zt| at the five corners, dark and at 5 uA: the transistors' .ac (ac bench, every tenth point of its grid) as points and the model's AC as
lines, from the CI sign-off run's folder (scripts/plots.tcl; `make plots` makes one).

![Input noise density](plots/sweep_noise.png)

![PRBS7 eye, transistors](plots/eye.png)

PRBS7 at tt on transistors, tia_core extracted (prbs bench, CI sign-off run's folder).

![PRBS15 eye, model](plots/eye15.png)

![Linearity](plots/sweep_linearity.png)

![Zt against temperature](plots/sweep_zt_temp.png)

The layout is in the section above. Noise, linearity and Zt against temperature are `make sweeps`; the PRBS15
eye is `make eye15`.

## Notes on the figures

- ngspice holds no DC state for the pump, so every bench takes its operating point from a transient from
  power-up (`optran`, at a 5 ns step cap): 12 us for the ratio, ac, noise, stability, dc, drift and loop_steps
  benches, 8 us for prbs, cid and psrr, 12 / 16 us (dark / lit) for pump_tone; each is as long as its figure
  needs, shown at the slowest corner by doubling it (the figure moved under a tenth of its row's margin; each
  deck's comment names the runs). Supply rejection, the ratio, the DC transfer, the loop steps, drift and the PRBS
  run are transients with the pump running; Zt, bandwidth and peaking are an .ac of the parked circuit that
  the same deck confirms with the running circuit's tones (rows linear_ac_zt and linear_ac_bw).
- Noise and Tian's loop gains are linearised with the pump parked: the bench drives gate_pump's park input so
  that the ring stops in a static state 0.15 us before the optran that sets their operating point ends. The
  noise figure is an estimate from `.noise`, not a periodic noise analysis. Each of those benches also fits Zt
  at 1 MHz in a transient with the pump running and prints the difference (rows linear_noise and
  linear_stability, 3 %): they agree within 0.16 % at every corner, dark and lit (table above). That needs the
  well junctions written as capacitors (cells/junctions.spice, the kit's depletion equation at each junction's
  bias): after an optran ngspice's diode element keeps its capacitance's integration conductance in the
  small-signal model, which had read the parked circuit's Zt 5-59 % low and put the tracking loop's Tian
  crossover at 4-22 kHz (design notes). The loop_steps bench (a step in each feedback wire with the pump
  running) is the second measure of each loop's margin.
  `signoff` notes of every bench that its operating point came only from ngspice's transient method: here
  that is the method, chosen since the pump holds no DC state.
- Overshoot of a second-order loop against phase margin: 13 % at 55 degrees, 9 % at 60, 5 % at 65. The DC-point
  diagnostic (a deck with an ideal rail in the pump's place, not a bench: an ideal source may not stand in for a
  block) gave the tracking loop 65.6 degrees at ss_cold (crossover 283 kHz), 74.4 at tt (132 kHz), 78.4 at ss_hot
  (76 kHz), 70.5 at ff_cold (214 kHz), 79.4 at ff_hot (59 kHz) (runs build/lead/r_tl3, r_tln2, on the 45 MHz pump);
  the steps agree with it (loop_steps rows), and so does the stability bench's linearisation around the parked pump
  (row stability_track) at every corner since the pump's rework. Both measures per corner, CI sign-off run
  (stability bench: Tian around the parked pump for the TIA loops, the voltage loop gain for the tracking loop,
  whose cut drives only gate_buf's gate; degrees at the crossover; loop_steps: overshoot with the pump running):

  | loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | TIA: Tian / step | 75.1 deg at 343 MHz / 3.2 % | 73.4 / 2.1 % | 75.2 / 2.2 % | 76.0 / 4.1 % | 75.9 / 3.9 % |
  | dummy: Tian / step | 81.5 deg at 289 MHz / 1.1 % | 83.8 / 1.1 % | 83.6 / 0.9 % | 79.8 / 0.6 % | 80.1 / 2.4 % |
  | tracking: voltage loop gain / step | 74.4 deg at 131 kHz / 0.4 % | 65.7 at 280 kHz / 3.1 % | 78.4 at 76 kHz / 0 % | 70.0 at 218 kHz / 1.8 % | 79.5 at 58 kHz / 0 % |

  They tell the same story at every corner. Around the 45 MHz pump Tian read 59.7 degrees at ss_hot against the
  step's 1.0 % and the diagnostic's 78.4: the parked rail (98 kOhm into the reservoir) with gate_buf's 0.23 V of
  headroom took phase inside the loop's band; with the reworked pump it reads 78.4 (design notes). The 65-degree
  aim is met at every corner (65.7 at ss_cold the least). The loop steps at ff, 105 C and 1.62 V, where the
  clamped rail leaves gate_buf the least headroom (rows loop_steps_track_low_supply and
  loop_steps_dummy_low_supply): tracking 0 %, dummy 1.4 %.
- The model's block runs hold no pump (Mfb's gate network on a bench source), so its noise fit is a linearisation
  of a true DC state (make sweeps, below).
- The ac and noise benches run twice, dark and with 5 uA of DC light (the PRBS's mean), each state settled
  from power-up; both print under the specification's names, and the project's rows zt_lit, bw_lit,
  peaking_lit and noise_lit hold the lit state alone.
- The PRBS runs (prbs, cid, gain_prbs, gain_cid, overload) drive PRBS7 at 155.52 Mb/s with 200 ps linear optical
  edges (scripts/prbs.tcl): the conditions of the dcd rows. The PRBS run's scored window starts 0.8 us after the
  light comes on, about one time constant of Mfb's gate bootstrap (0.78 us), so its eye and DCD include the gate's
  return to vgfb.
- The mismatch row draws 30 fixed-seed samples at each corner; the bench copy of Rref draws its own sample,
  so its deviation is included in the error printed.

## Departures from the plan

- `track_ref` has no `ibn` port: the rbot sink mirrors a third device of the same pfet array (I_s + Iref),
  so that rmid carries only the array's mismatch current.
- Ten island junctions are written in `kotia`, not nine: the dummy's feedback MOSFET has its own island on
  din, and a cell netlist cannot hold the kit's primitive junction model.
- The well and island junctions are capacitors at their bias point (cells/junctions.spice), not the kit's diode
  element: the kit's equation and numbers with its corner multipliers, exact at -40, 27 and 105 C and within 0.3 %
  of the kit's diode (its value at a plain DC point), but without the voltage dependence over a signal swing, the
  fA leakage or a forward branch. The diode element's stored conductance after optran made every linearised
  figure wrong (design notes).
- Drift is measured with photocurrent tones in transients. Zt, bandwidth and peaking are an .ac of the parked
  circuit on a fine grid, held within 3 % of the running circuit's tones at 1 MHz and near the -3 dB frequency
  in the same deck; the earlier ten simultaneous tones read Zt at 1 MHz about 2 % low (design notes).
- The gate pump's ring and phase logic are 5 V devices: thin-oxide versions overshot the rails.
- Mfb's gate is not on vgfb directly. The OTA's output drives a low-Vt PMOS follower (gate_buf, in its own
  n-well, its drain held near 1 V by a 5 V PMOS diode so that its thin oxide sees at most 1.6 V, its bias leg
  under a 5 V cascode gated from vdd), whose output
  vgs feeds two matched 1 : 4 res_high_po dividers (fb_gate): Mfb's gate vgb = 4/5 vgs + 1/5 fb, bootstrapped from
  its drain by Cboot (1.2 pF) above 200 kHz, and the units' and the dummy's gate vgu = 4/5 vgs + 1/5 of the
  dummy's output. The DC share halves the triode's DC curvature and raises its DC Isat about 1.5 times, so the
  0-5 uA linearity and the 0-10 uA transfer hold at ss_cold; the bootstrap keeps light, which raises Mfb's Vds,
  from raising its incremental resistance (design notes). The MIM Cf is 20 fF, since the bootstrap makes Mfb's
  input-side gate charge feedback too; it is 2.35 um square (about 12.5 fF): beside the 11 fF that the off gain
  shunts add between in and fb it holds the top step's bandwidth to the design before the gain control. tia_core's port vgu is the units' gate line.
- The tracking OTA's native pair is degenerated by 100 kOhm a side and its mirror runs at W/L 0.5: the 3 uA
  tail keeps the slew that start-up needs while the crossover falls under the pole at stop (design notes).
- The output pair is standard-Vt `pfet_01v8`, not `pfet_01v8_lvt`: at the constant-gm bias's ff_hot current
  an lvt pair's drain leaves saturation (design review, R2-2).
- I_s is 1.9 % under Iref, so that Mfb lands on Rref/8 against the string's square-law departure.
- The pump's bias has a PMOS diode of its own in bias_gen, its raw output a 0.1-0.3 uA bleeder, and the
  OTA's rail an RC filter (20 kOhm, 2 pF) from it and a clamp at vdd + Vsg (5 V PMOS, W 36 L 8), which keeps the
  stiff doubler's rail from following 2 vdd up at the fast corners. The ring runs at 2.4-4.3 MHz, not tens of MHz,
  so that it does not set the simulator's step (design notes). The OTA's tail is 3 uA, not 1.5 uA, for the hot
  corners' settling; a larger tail loads the pump and did not shorten the power-up (design notes).
- The ratio bench reads Mfb's resistance from the in-phase part of a 0.5 uA, 4 MHz tone, not from DC steps:
  with the bootstrap, a step leaves the gate recovering for microseconds.
- The second circuit fault is out_stage's degeneration resistor at twice its length, not a doubled Cf: Cf is in
  the drawn core, and every bench runs the core from its extraction, which a schematic patch does not reach.
  It moves the model's fitted Zt (13.96 kOhm at tt) and is caught by the project's row model_zt.
- The model's noise has a 1/f term beside the planned white and rising ones: the core's density rises below
  200 kHz (corner 0.19 MHz at tt).
- `make eye15` plays its noise record through an XSPICE `filesource` with linear interpolation, not an
  ngspice PWL source: the PWL source scans its whole point list at every step (20 us took 127 s against
  1.1 s). The PRBS15 stimulus is an ordinary PWL source.
- Gain control, against its plan (design review, the gain control's tables): the shunts' gate line is a 1 : 8
  divider, so they run at 10/9 of Mfb's Vgs, where short units track Mfb (the plan: a matched 1 : 4 copy); the
  switches are two 5 V devices a shunt with no precharge, no level shifter and nothing on the pumped rail (the
  plan's drivers, built first at 27 devices a shunt, tripled the simulation's cost), so the word is active low and
  the line dips when a shunt joins it; the damping switch sits on the input side in Mfb's island, gated by shunt 2's
  gate; the raised load lifts vcas; the overload clamp guards the top step only, and the block fixture carries its load, not its logic.
