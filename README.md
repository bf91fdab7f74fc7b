# KOTIA: 20 kOhm differential transimpedance front end, SKY130

KOTIA is a differential transimpedance amplifier for 155 Mb/s fibre receivers: 20 kOhm from a 0.5 pF
photodiode, at least 100 MHz, on SKY130 CMOS at 1.62-1.98 V and -40 to 105 C. It ports the classic BiCMOS
low-noise shunt-feedback TIA ("A Wideband Low-Noise Variable-Gain BiCMOS Transimpedance Amplifier",
Meyer and Mack, sections II-III) to CMOS. Its feedback resistor is a small triode `nfet_01v8_lvt` in deep
n-well, body on the input, whose gate a replica loop sets so that eight matched units in series equal a
`res_high_po` reference: a small, low-capacitance feedback element that follows the poly over supply and
temperature. Its gate takes a fifth of its drain voltage at DC through matched dividers, whose twin holds the
replicas' gate at the same dark level, and follows the drain above 200 kHz, so light, which raises its Vds,
hardly raises its resistance and the DC transfer stays linear over the PRBS's 0-10 uA. The core (input stage,
feedback MOSFET, its ring of eight replicas, Cf) is drawn in Magic Tcl and every bench runs it from its extracted
layout. A Verilog-A model (`model/kotia.va`), fitted
from block runs at each corner, matches the transistors' bandwidth and runs the long PRBS15 eye.

The gain steps down from 20 kOhm in eight steps of 6 dB to 156 Ohm by a thermometer word on pins g1n..g7n
(active low): seven triode shunts across Mfb, on a gate line of their own at 10/9 of Mfb's Vgs, each switched by a
5 V pass and pull-down; the core's load rises from step 4. Built so far: the shunts, their line and switches, the
damping of the middle steps, the raised load and the DC photocurrent canceller of the two lowest steps, judged per
step on the core's block fixture, by a walk of the whole TIA through every step and by PRBS7 through the whole TIA
held at each step; an overload clamp at the top step (the lower steps unprotected, and other open cases: `signoff/pending`).

```
                  Cf (MIM)            tia_core (drawn)              out_stage
              +----||-----+                                   nfet level shift, pfet pair with split tails
              |   Mfb     |  (lvt, own DNW island, body = iin) from a constant-gm bias (beta multiplier on
 photodiode   +--[=====]--+ fb                                 R_B, the loads' poly): gain 1.00 +- 1 %,
              |     | vgb |                                    PMOS followers
              |   fb_gate: vgb = 4/5 vgs + 1/5 fb (res_high_po 1 : 4), Cboot 1.2 pF above 200 kHz;
              |     vgu = 4/5 vgs + 1/5 outd, the same ratio, for the replica units and the dummy's Mfb
              |   gate_buf: low-Vt PMOS follower, vgs = vgfb + 0.5-0.65 V, so no divider current loads the OTA;
              |     its bias leg under a 5 V cascode
 0.5 pF  iin -+-- M1 (lvt CS) -- M2 cascode --+-- out ------->+ inp        outp ----> 150 fF
              |              M3 PMOS load ----+               |            outn ----> 150 fF
              |                                    vref ----->+ inn
              |   tia_dummy: half-scale amp, din, Mfb copy -> RC low-pass -> vref
              |   track_ref: Iref -> rtop -[Rref/2]- rmid (= din) -[Rref/2]- rbot <- I_s through
              |              the 8 replica units from stop; rbot sinks I_s + Iref
              |   track_ota: 5T OTA on vpump, native pair degenerated 100 kOhm a side, inp = stop, inn = rtop,
              |              out = vgfb (into gate_buf)
              |   gate_pump: current-starved ring (2.4-4.3 MHz) + cross-coupled MIM doubler, RC filter and a
              |              clamp at vdd + Vsg -> vpump (2.8-3.4 V); park input (test only, tied low in kotia)
              |              stops the ring for linearised benches
              |   bias_gen:  ibias pin (20 uA through 1 MOhm || 1 pF) -> every block's bias
              |   gain_shunts: 7 triode lvt shunts iin-fb (2^(k-1) x Mfb's conductance), 40 fF damping from step 2
              |   shunt_gate: vgl = 8/9 vgs + 1/9 fb, Cboot 1.2 pF; shunt_drive: 5 V pass + pull-down a shunt,
              |     gated by g1n..g7n (active low); gain_load: M3 x 4 and the dummy's copy from step 4, vcas lift
```

## Results

From the CI run on a clean clone (`.ci/run`: `signoff run` on both configurations, 2026-12-21, revision 59e2098):
the same table as the datasheet's, generated from the run's folders by `scripts/datasheet_table.tcl`. Every row of
`signoff/kotia.toml` except the output stage's and the model's runs the whole TIA with every analog block on
transistors and tia_core from its extracted layout (capacitance only, "extracted core"); the other leaves are
schematics with their well junctions and wire estimates. The ac and noise rows print the dark state and then
5 uA of DC light, the PRBS's mean (typical column: dark / lit). The model rows judge the Verilog-A model,
fitted from block runs at each corner; model_bw compares its bandwidth with the transistors'.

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

tia_core.toml: SIGNOFF PASS (zero DRC errors in the kit's KLayout deck and Magic's full rules, LVS match,
core_bw, the layout fault caught). kotia.toml: SIGNOFF PASS (85 of 85 spec items met, both circuit faults caught),
with the overload clamp in the TIA at the top step. Only SIGNOFF PASS is signed off; the open items below keep this
revision from a release.
The gain rows (gain_*: each step on the core's block fixture, dark, at its mean light and at its peak,
with a tone of its transient at each step's -3 dB frequency; gain_cancel_*: the canceller of steps 6-7, both its
loops; walk_*: the whole TIA walking the word through every step and back; gain_prbs_* and gain_cid_*: PRBS7 through
the whole TIA held at a step) are met at every corner where they are asked; their tables are in the datasheet (Gain
control, generated from the run's folders by `scripts/gain_tables.tcl`), with the top step against the design before
the gain control (within 0.5 % of Zt, 5 % of bandwidth and under its noise at every corner). Open in
`signoff/pending`, and so not a release: the overload clamp's open cases (the lower steps unprotected, the top step not
clamped in time between full scale and -8 dBm at ff_hot, light present when the top step is entered at the hot
corners, chatter under a slow ramp with x2 at 1.99 V, the trip's spread at ss_cold; eight attempts in the design
notes, design reviews R11 and R12), the lowest step's 3 mA aim (2 mA taken at every
corner with the light's mean there from power-up), the drawn shunts, the model's word and the gain fault (the next
step), and **cid_creep_aim** (6.63 % at ss_cold against the 5 % aim of the stretch row).
The long runs in the datasheet (`make eye15`, `make sweeps`) were run on a3d904e's circuit, before the gain
control, and not since; `make gain-overload` on 4ccb787's and `make gain-settle` on 65fa841's, both this circuit
(the datasheet's gain section).

CI on this 8-core machine, `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of 59e2098, alone on the
machine: exit 0, both verdicts as above and make test passed; 816 s wall, about 5,780 CPU-seconds (bash times: 95.4
min user and 1.0 min system for the script and everything it ran), under the 10,000 asked. Its circuit is c61a62d's
(three rows added on the same runs, and a stop in gain_cancel's deck); why it took 31 % less CPU than c61a62d's run
was not traced (both alone on the machine). After it came only documents: this text, the datasheet's tables from its run, and the datasheet's statements on light at power-up and the PRBS stimulus's edges. On a clean clone of c61a62d, alone: 1195 s wall, about 8,380
CPU-seconds (138.25 min user and 1.35 min system), both verdicts as above, the exit code not captured: the clamp's devices cost the whole TIA's transients about 20 % (prbs at tt, 44.1 against 36.5 s of
analysis, the same time points), and the block fixture's vgs by bisection saved 35-44 % of gain_steps' and
gain_cancel's CPU at one corner each (design notes). The same circuit on a clean clone of 118ff63 (only docs and a
comment since), alone: exit 0, the same verdicts, 1132 s wall and about 7,880 CPU-seconds (129.9 + 1.3 min). Before the clamp, a clean clone of 8a142ac, alone: exit 0, 1051 s wall, about 7,360
CPU-seconds (121.5 min user and 1.2 min system). The same circuit on a clean clone of d1d89e2 (only docs, comments and
pending text changed since), alone on the machine: exit 0, the same verdicts, 1295 s and about 9,030 CPU-seconds
(149.0 + 1.4 min): most benches 5-50 % slower by its run folders' file times (the ratio bench 1,214 against 946 s,
gain_steps 1,117 against 900 s), not traced to anything in the project. Earlier clean-clone runs, alone:
a237966 (before the review R9 and R10 fixes) 992 s and 116.95 + 1.16 min, exit 0; 219243d 1246 s and 133.5 + 1.3 min,
with gain_bw_confirm missed at tt (design notes) and the gain tables' test cases missing from the clone (ignored as
*.log); 2b6683b 1182 s and 139.9 + 1.3 min. Per-bench CPU is not printed; from the run folders' file times (each
run's first to last file, which also counts the time a run waited for a free job slot, so these overstate) the largest shares in a237966's run were the ratio bench's 155 runs (about 960 s),
gain_steps (900 s) and gain_prbs (550 s); against 2b6683b's run gain_cancel fell from about 810 to 420 s (its DC
sweeps dropped) and gain_steps from 1,280 to 900 s (at steps 6-7 the mean's state solved with the canceller's gate
held; the cause of the saving was not traced). On a two-core machine CI would take about 60 minutes (not run).

## Tools

- `signoff` (on the machine's PATH) is the project's sign-off and is needed: `signoff run signoff/kotia.toml`
  judges every row of the specification over the corners and mismatch, and the Verilog-A model against the
  transistors; `signoff run signoff/tia_core.toml` the drawn core (DRC in both of the kit's rule sets, LVS, its
  extracted closed loop). Its last line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything missed is listed in `signoff/pending`.
- ngspice 45, OpenVAF (the model), xschem 3.4, Magic with the kit's sky130A technology, netgen, KLayout,
  tclsh 8.6 and make; gnuplot (Debian's gnuplot-nox, installed by the targets that draw) for the curves. The
  kit is `$PDK_ROOT/sky130A` (PDK_ROOT defaults to /opt/pdk).

## Use

On a fresh machine each of these sets up what it needs (tclsh and gnuplot from Debian if missing) and builds
from source:

    make prbs-tt     # the main job: PRBS7 at 155.52 Mb/s through the whole TIA at tt, tia_core from its extracted
                     # layout, with its figures (74 s on this machine after make all)
    make test        # the tests of the project's own measurement, fit and stimulus code
    make layout      # tia_core's GDS from layout/tia_core.tcl (part of make all), with Magic's DRC count
    make eye15       # the model through all of PRBS15 at tt, ss_cold and ff_hot (about 8 minutes)
    make sweeps      # linearity to 10 uA, Zt against temperature, noise to 1 GHz (about 25 minutes)
    make plots       # the Zt and PRBS7 curves from a fresh run of the ac, prbs and model benches
    make powerup     # the power-up time to 0.1 % of the settled feedback ratio at the five corners
    make gain-overload  # PRBS7 at the lowest step at 1-3 mA p-p, five corners: the largest input each takes
                     # (about 11 minutes, two runs at a time)
    make gain-settle    # the gain walk held 10 us a switch, dark, five corners: each switch's settle time
                     # (about 25 minutes, two runs at a time)
    make overload    # -8 dBm at the top step, then 10 uA p-p, five corners: the clamp's rows
    make overload-mismatch  # the same over 12 fixed-seed samples at ss_cold, ss_hot, ff_cold and ff_hot
    make overload-steps  # -8 dBm at steps 1-3 and 2 x full scale at steps 1-5, ff_hot and ss_hot, where the
                     # clamp is not armed, and the top step at 2-7 x full scale at ff_hot (23 runs, about
                     # 18 minutes two at a time)

`make signoff` runs the whole sign-off; `.ci/run` builds everything, runs `signoff run` on each configuration
in `signoff/` (side by side), prints `signoff/pending` and runs `make test`.

## Files

| path | what |
|---|---|
| `cells/*.sch` | leaf cells, xschem; netlisted by make into `build/xschem/` |
| `cells/kotia.spice` | top level: wiring, estimated wire loads between blocks, the well junctions |
| `cells/junctions.spice` | the well and island junctions as capacitors at their bias point, from the kit's depletion equation and corner multipliers |
| `cells/dimensions.spice`, `cells/out_stage_wells.spice` | dimensions that several files read (Rref's half length, the core's island size, the gain shunts' sizes) and out_stage's well junctions, each held in one place |
| `layout/tia_core.tcl` | tia_core drawn with the kit's Magic device generators; `layout/plot_tia_core.tcl` draws its picture |
| `model/kotia.va` | the Verilog-A model (OpenVAF); `doc/model.md` says where each parameter comes from |
| `benches/*.sp` | ngspice decks, one a bench (pump_tone: the pump's tone at the output; powerup: the power-up time and a fast start's thin oxide; gain_steps: each gain step on the block fixture; gain_walk: the whole TIA walking the word; gain_prbs: PRBS7 through the whole TIA held at a gain step; gain_unit: the shunt unit's device bench); `common.spice`, `core_fixture.spice`, `gain_fixture.spice`, `gain_vgfb.spice`, `gain_word.spice`, `ovl_clamp_load.spice`, `out_wells.spice` and `park_drive.spice` are shared fixtures; `model_*.sp` are the model bench's block decks |
| `scripts/prbs.tcl`, `scripts/prbs_measure.tcl` | PRBS7 / PRBS15 stimulus (with inserted runs of identical digits) and the bit-error, DCD and creep measurement |
| `scripts/model_bench.tcl`, `scripts/model_fit.tcl` | the model bench (block runs, fit, model, transistors) and the fit |
| `cells/gain_ctrl.spice` | the gain control's wiring (shunts, their line and switches, the raised load, junctions and wire loads), shared by the TIA and the block benches |
| `cells/ovl_clamp_wired.spice` | the top step's overload clamp with its well and wire loads, beside gain_ctrl in the TIA; the block benches carry `benches/ovl_clamp_load.spice`, its devices on the input, fb, din and vcas at its dark state |
| `scripts/gain_walk.tcl`, `scripts/run_deck.tcl` | the gain walk (a command bench: the block fixture's Zt per step, the whole TIA's tone per step, the returned top step, offsets and the lines' dips; with `settle`, each switch's settle time) and the deck runner it shares with the model bench |
| `scripts/eye15.tcl`, `scripts/eye_measure.tcl`, `scripts/sweeps.tcl` | `make eye15` and `make sweeps` |
| `scripts/gain_overload.tcl` | `make gain-overload`: per corner, the largest amplitude the lowest step takes with every smaller one |
| `scripts/tone_fit.tcl` | the tone fit of the ac, noise, stability and sweep_noise benches (a post script): each tone's Zt from the running circuit against the deck's linearised value |
| `scripts/oxide_list.tcl` | `make oxide`: from the netlists, every 1.8 V device on a net of the pumped rail's domain, and the ngspice lines that save and measure their terminal voltages (build/oxide, read by prbs, cid, startup and powerup) |
| `scripts/plots.tcl`, `scripts/datasheet_table.tcl` | the datasheet's Zt and PRBS7 curves, and its specification table from a sign-off run's folders |
| `scripts/gain_tables.tcl` | `make gain-tables`: the datasheet's gain-control tables (steps, walk, stepped PRBS, canceller, CID, overload, pump, the top step against a reference) from a sign-off run's folders |
| `signoff/kotia.toml` | sign-off of the whole TIA; `kotia.limits.toml` is the locked specification part |
| `signoff/tia_core.toml` | sign-off of the drawn core (kind analog); `tia_core.limits.toml` is locked |
| `signoff/pending` | every row, cell and fault not yet met or built, with its reason |
| `doc/datasheet.md` | datasheet; `doc/model.md` the model; `doc/design_review.rst` review findings; `doc/design_notes.md` design failures |
| `tests/` | tcltest suites, their cases, and the planted faults |
