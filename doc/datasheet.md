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
| supply | 5 V, 22 mA (section VI) | 1.62-1.98 V, 2.16 mA at tt (1.75-2.68 mA over the corners, operating-point bench, run build/runs/oppoint) |
| transimpedance | 98 kOhm differential measured, 100 kOhm simulated (sections VI-VII) | 20 kOhm differential (16.3-24.6 kOhm over corners and light, ac bench, CI sign-off run) |
| bandwidth | 128 MHz measured in its package; 160 MHz simulated at 1 pF source (sections VI-VII) | at least 119.9 MHz from 0.5 pF at every corner (ac bench, CI sign-off run) |
| input noise | 1.17 pA/rtHz measured midband (section VII); 2 q I_B1 + 4 kT/R_F (eq. 5) | 1.31 pA/rtHz white term of the model's fit at tt, 5 uA (model bench) |
| single-ended to differential | identical dummy stage with on-chip filtering of V_REF1 (section II) | half-scale dummy TIA, its output through a 200 kOhm / 3.3 pF low-pass to the output pair's inn |
| output | emitter followers with 50 Ohm back-termination (section II, Fig. 2) | resistively loaded `pfet_01v8` pair of unity gain (constant-gm bias) with `pfet_01v8_lvt` source followers, for 150 fF |
| gain control | five MOSFETs in a monotonic sequence, 100 kOhm to 40 Ohm (section IV) | not built (signoff/pending, gain_control; the specification puts it later) |
| supply bypass | active supply bypass (section V, Fig. 7) | none; supply rejection at 1 MHz 40 dB (psrr bench) |

## Pins

| pin | function |
|---|---|
| iin | photodiode input; the photocurrent is drawn from it, so the output rises with light |
| outp, outn | differential output, for 150 fF each |
| ibias | bias current input, 20 uA from a source of 1 MOhm or more |
| vdd, vss | 1.62-1.98 V supply and ground; the deep n-wells sit on vdd |

Inside, gate_pump has a test input `park` (kotia_wired's port): high stops the pump's ring in a static state with
its reservoir holding vpump, so that the linearised benches (.noise, loop gain) see a defined state. kotia ties it
to vss; the pump runs.

## Specification table

Every row of `signoff/kotia.toml` (the locked rows of `signoff/kotia.limits.toml` and the project's) and of
`signoff/tia_core.toml`, from the CI sign-off run on a clean clone (2026-12-20): min, typical (tt; two values where a bench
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
| zt | 15.96 | 19.55 / 20.08 | 24.26 | kOhm | ff_cold | at least 15, at most 26 | 0.9605 | tia_core extracted, other leaves schematic | met |
| bw | 122.4 | 175.5 / 158.9 | 224.8 | MHz | ss_hot | at least 100 | 22.44 | tia_core extracted, other leaves schematic | met |
| peaking | 0 | 0.01123 / 0 | 0.14 | dB | ff_cold | at most 1 | 0.86 | tia_core extracted, other leaves schematic | met |
| noise | 15.58 | 18.95 / 19.17 | 24.02 | nA | ff_hot | at most 40 | 15.98 | tia_core extracted, other leaves schematic | met |
| linearity | 0.6024 | 1.131 | 2.394 | % | ss_cold | at most 4 | 1.606 | tia_core extracted, other leaves schematic | met |
| dcd | 0.207 | 0.674 | 1.276 | % UI | ss_cold | at most 5 | 3.724 | tia_core extracted, other leaves schematic | met |
| ratio | 0.07711 | 0.07711 | 1.091 | % | ss_hot | at most 6 | 4.909 | tia_core extracted, other leaves schematic | met |
| ratio_mismatch | 0.01493 | - | 3.255 | % | ff_cold sample 8 | at most 6 | 2.745 | tia_core extracted, other leaves schematic | met |
| idd | 2.152 | 2.152 | 2.152 | mA | tt | at most 5.2 | 3.048 | tia_core extracted, other leaves schematic | met |
| stability_tia | 75.15 | 75.15 | 75.99 | deg | tt | at least 45 | 30.15 | tia_core extracted, other leaves schematic | met |
| stability_dummy | 79.81 | 81.49 | 86.42 | deg | ff_cold | at least 45 | 34.81 | tia_core extracted, other leaves schematic | met |
| stability_track | 59.7 | 74.23 | 79.47 | deg | ss_hot | at least 55 | 4.703 | tia_core extracted, other leaves schematic | met |
| startup | 0.2592 | 1.258 | 2.587 | % | ss_cold | at most 6 | 3.413 | tia_core extracted, other leaves schematic | met |
| model_bw | 1.506 | 2.008 | 2.302 | % | ss_cold | at most 10 | 7.698 | model vs tia_core extracted, other leaves schematic | met |
| drift | 5.025 | 5.025 | 5.025 | % | tt | at most 6 | 0.9752 | tia_core extracted, other leaves schematic | met (stretch) |
| psrr | 40.55 | 41.96 | 41.96 | dB | ff_cold | at least 30 | 10.55 | tia_core extracted, other leaves schematic | met (stretch) |
| loop_steps_tia | 2.14 | 3.222 | 4.069 | % | ff_cold | at most 13 | 8.931 | tia_core extracted, other leaves schematic | met |
| loop_steps_dummy | 0.3704 | 1.227 | 1.977 | % | ff_cold | at most 13 | 11.02 | tia_core extracted, other leaves schematic | met |
| loop_steps_track | 0 | 0.6963 | 3.473 | % | ss_cold | at most 13 | 9.527 | tia_core extracted, other leaves schematic | met |
| loop_steps_track_mismatch | 2.681 | - | 3.972 | % | ss_cold sample 4 | at most 13 | 9.028 | tia_core extracted, other leaves schematic | met |
| zt_lit | 16.34 | 20.08 | 24.26 | kOhm | ff_cold | at least 15, at most 26 | 1.343 | tia_core extracted, other leaves schematic | met |
| bw_lit | 122.4 | 158.9 | 203.8 | MHz | ss_hot | at least 100 | 22.44 | tia_core extracted, other leaves schematic | met |
| peaking_lit | 0 | 0 | 0 | dB | tt | at most 1 | 1 | tia_core extracted, other leaves schematic | met |
| noise_lit | 16.13 | 19.17 | 23.89 | nA | ff_hot | at most 40 | 16.11 | tia_core extracted, other leaves schematic | met |
| linear_noise | 0.008282 | 0.01996 / 0.008282 | 0.07242 | % | ss_cold | at most 3 | 2.928 | tia_core extracted, other leaves schematic | met |
| linear_stability | 0.005948 | 0.01693 | 0.0508 | % | ss_hot | at most 3 | 2.949 | tia_core extracted, other leaves schematic | met |
| dc_range | 1.172 | 2.455 | 4.415 | % | ss_cold | at most 6 | 1.585 | tia_core extracted, other leaves schematic | met |
| dc_monotonic | 0.76 | 0.8732 | 0.9313 |  | ss_cold | at least 0 | 0.76 | tia_core extracted, other leaves schematic | met |
| oxide_prbs | 1.15 | 1.321 | 1.684 | V | ff_hot | at most 1.98 | 0.2964 | tia_core extracted, other leaves schematic | met |
| oxide_startup | 1.183 | 1.324 | 1.69 | V | ff_hot | at most 1.98 | 0.2899 | tia_core extracted, other leaves schematic | met |
| oxide_cid | 1.15 | 1.321 | 1.684 | V | ff_hot | at most 1.98 | 0.2964 | tia_core extracted, other leaves schematic | met |
| cid | 0 | 0 | 0 |  | tt | at most 0 | 0 | tia_core extracted, other leaves schematic | met |
| cid_creep | 2.466 | 4.984 | 7.946 | % | ss_cold | at most 5 | -2.946 | tia_core extracted, other leaves schematic | missed (stretch) |
| out_gain | 0.9942 | 1.005 | 1.008 |  | ss_hot | at least 0.97, at most 1.03 | 0.02221 | schematic | met |
| out_gain_mismatch | 0.9967 | - | 1.012 |  | tt sample 9 | at least 0.97, at most 1.03 | 0.01847 | schematic | met |
| out_large_signal | 0.9887 | 0.9941 | 1.004 |  | ff_cold | at least 0.97, at most 1.03 | 0.01866 | schematic | met |
| out_bw | 536.3 | 679.4 | 867.1 | MHz | ss_hot | at least 400 | 136.3 | schematic | met |
| out_peaking | 0 | 0 | 0 | dB | tt | at most 0.1 | 0.1 | schematic | met |
| out_noise | 126.3 | 156.1 | 190.8 | uV | ss_hot | at most 200 | 9.209 | schematic | met |
| out_start | 1 | 1 | 1 |  | tt | at least 0.99, at most 1.01 | 0.009999 | schematic | met |
| model_zt | 17.1 | 20.61 | 24.41 | kOhm | ss_hot | at least 15, at most 26 | 1.588 | model | met |
| model_bw_lit | 120 | 153.7 | 193.2 | MHz | ss_hot | at least 100 | 20 | model | met |
| core_bw | 129.8 | 193 | 242.1 | MHz | ss_hot | at least 100 | 29.75 | extracted | met |
<!-- end of generated table -->

Verdicts of that run (`.ci/run` on a clean clone, 2026-12-20, 5412 s wall beside `make sweeps`, about 33,200
CPU-seconds; a second run on the next revision, alone, gave the same verdicts and figures in 4505 s): tia_core.toml SIGNOFF PASS (zero DRC errors in the kit's KLayout deck and Magic's full rules, LVS
match, core_bw, the layout fault caught); kotia.toml SIGNOFF PASS (41 of 41 items met, both circuit faults
caught: the string current doubled by spec:ratio, the output stage's degeneration doubled by spec:model_zt).
Open in `signoff/pending`, none a signoff item: gain control (not built; the specification puts it later), the
CID creep aim (stretch row cid_creep, 7.9 % at ss_cold) and the tracking loop's margin aim of 65 degrees (59.7
at ss_hot, 65.3-79.5 elsewhere; the specification's 55 is met at every corner).

## Operating point

`signoff sim signoff/kotia.toml oppoint --samples 0` (all five corners, tia_core extracted; run
build/runs/oppoint on this revision's circuit), dark, at the end of the 12 us settling transient; Mfb's Vth and small-signal resistance are read from the dummy's
copy, the same device on an equal gate (vgu = vgb in the dark) at the dark level. Isat is the plain triode's
Vov/(2 n r) with n = 1.25; with a fifth of Vds on the gate at DC the DC capacity is Vov/(2 (n - 2/5) r), 1.47
times more. The bootstrap keeps the signal's conductance from falling towards it, but the DC light level must stay
under it.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input (and dark output) level, V | 0.648 | 0.724 | 0.650 | 0.642 | 0.573 |
| vgfb, the OTA's output, V | 1.556 | 1.184 | 1.849 | 1.343 | 2.221 |
| vgs, gate_buf's output / its headroom under vpump, V | 2.053 / 0.93 | 1.901 / 0.96 | 2.280 / 0.41 | 1.886 / 1.36 | 2.445 / 0.64 |
| Mfb's gate vgb (= vgu dark), V | 1.772 | 1.665 | 1.953 | 1.637 | 2.071 |
| Mfb Vgs / Vth / Vov, V | 1.124 / 0.443 / 0.681 | 0.942 / 0.520 / 0.421 | 1.303 / 0.397 / 0.906 | 0.995 / 0.479 / 0.516 | 1.497 / 0.356 / 1.141 |
| Mfb small-signal resistance, kOhm | 20.0 | 21.8 | 23.8 | 16.6 | 18.1 |
| Mfb Isat plain / with the DC share, uA | 13.6 / 20.0 | 7.7 / 11.3 | 15.2 / 22.4 | 12.5 / 18.3 | 25.2 / 37.0 |
| vpump, the OTA's rail after its filter and clamp, V | 2.98 | 2.86 | 2.69 | 3.24 | 3.08 |
| output pair tail Vsd (p / n side), V | 0.458 / 0.458 | 0.238 / 0.239 | 0.375 / 0.376 | 0.549 / 0.548 | 0.675 / 0.674 |
| cascode node n1, V | 0.268 | 0.300 | 0.321 | 0.219 | 0.222 |
| supply current (dark, 0.2 us average), mA | 2.158 | 1.750 | 2.114 | 2.205 | 2.678 |

The thin-oxide rows (oxide_prbs, oxide_startup, oxide_cid, in the table above) give the largest voltage across
any two terminals, over the run, of every 1.8 V device that shares a net with the pumped rail's domain: 24
devices, listed from the netlists by scripts/oxide_list.tcl (`make oxide`), so a device added to the circuit is
checked without a list to keep: the input stage, Mfb, the eight units, the dummy's devices, gate_buf's follower
and its bias leg, track_ref's string mirrors, the OTA's tail and the output stage's level shifters. The rating is
the supply's maximum, 1.98 V. The run prints the worst pair and device. At ss_cold the DC Isat with the share (11.3 uA) is just over the 10 uA
of a long run of ones: the creep on such runs (cid bench) is largest there. gate_buf's headroom under vpump is
least at ss_hot, 0.41 V since the pump's rework (0.23 V before, which had bounded the DC share at a fifth).

### Supply current by block

The same bench, each block's supply pin through a 0 V probe (cells/kotia.spice brings them out of
kotia_wired), averaged over 0.2 us of a transient from the settled state, since the pump's ring draws no
DC current; track_ota and gate_buf run from the pump's rail, so their current is in the pump's. mA, dark:

| block | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tia_core (input stage) | 0.356 | 0.337 | 0.362 | 0.347 | 0.370 |
| tia_dummy | 0.176 | 0.167 | 0.179 | 0.170 | 0.182 |
| track_ref (string and reference currents) | 0.019 | 0.018 | 0.019 | 0.019 | 0.020 |
| gate_pump (with track_ota and gate_buf) | 0.039 | 0.022 | 0.028 | 0.048 | 0.055 |
| out_stage | 1.492 | 1.131 | 1.449 | 1.543 | 1.973 |
| bias_gen | 0.077 | 0.075 | 0.077 | 0.077 | 0.079 |
| total | 2.158 | 1.750 | 2.114 | 2.205 | 2.678 |

The output stage takes 70 %. Its constant-gm bias holds the pair's gm against the loads' poly, not its
current, so its current moves most over the corners (1.13-1.97 mA).

### Power-up

`make powerup` (bench powerup, run build/runs/powerup in a copy of this revision's circuit): from all nodes at 0
with the supply and the bias current switched on at once (how every bench's settling transient starts), 1 uA of
DC light, the time after which the feedback ratio stays within 0.1 % and 1 % of its value 30 us in. The startup
bench's row (startup, 6 %) is the ratio 20 us after a 10 us supply and bias ramp.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| to 0.1 % of the settled ratio, us | 7.8 | 11.4 | 11.6 | 5.9 | 8.8 |
| to 1 %, us | 6.2 | 8.7 | 9.0 | 4.4 | 6.6 |

The slow corners wait on the tracking loop (its 71-75 kHz crossover at the hot corners, the OTA's slew at the
cold ones) and on Mfb's gate through its divider and Cboot (design notes, "The power-up could not be brought to 5
us"). The benches settle 8-16 us, each as its figure needs (notes below).

### Charge pump

gate_pump makes vpump, the rail of the tracking OTA and gate_buf: a three-stage current-starved ring into a
cross-coupled MIM doubler, a 20 kOhm / 2 pF filter and a clamp at vdd + Vsg (5 V PMOS, W 144 L 8). The clock is
the pump's tone: its fundamental and harmonics, 4.6-8.3 MHz, inside the data's band. pump_tone bench, CI sign-off
run (the tone at outp - outn and the ripples, peak to peak over four clock periods less the window's mean and
trend; rows pump_tone_dark and pump_tone_lit, 100 uV, aim 20 uV):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| clock, MHz | 6.90 | 4.57 | 6.08 | 7.74 | 8.30 |
| vpump, V | 2.98 | 2.86 | 2.69 | 3.25 | 3.08 |
| ripple at vpump, mV | 14.3 | 14.6 | 10.0 | 21.9 | 20.8 |
| ripple at vgu / vgb (Mfb's gate), dark, uV | 339 / 40 | 272 / 53 | 338 / 42 | 475 / 7 | 557 / 16 |
| tone at the output, dark / 5 uA of light, uV | 1.17 / 1.02 | 1.46 / 3.10 | 1.43 / 5.21 | 2.06 / 1.19 | 2.17 / 2.15 |

Against the 200 mV swing of a 10 uA input the largest tone is 92 dB down. The tone bench's figure is good to a few
uV: twice its settling moved it at most 2.7 uV (ss_hot, lit; 2.4 at ss_cold, lit). The pump's capacitors are 5,927 um2
of MIM (ring 119 um2, flying capacitors 2 x 1,936, reservoir and filter 968 each), against 2,916 um2 for the
earlier 45 MHz pump, and Mclamp 1,152 um2 of 5 V gate. ngspice's devices are silent in transient, so the tone is
the pump's ripple alone, not its noise.

### Area

Only tia_core is drawn: 40.5 x 24.5 um, 994 um2 (`signoff run signoff/tia_core.toml`, figure
tia_core.area_um2). The other blocks are schematics and have no area yet.

## Layout of tia_core

![tia_core layout](plots/tia_core_layout.png)

40.5 x 24.5 um, 994 um2 (`make layout`, layout/tia_core.tcl, drawn with the kit's Magic device generators;
picture by `make layout-plot`). Left: M1 (16 fingers, bottom), the cascode M2 and the PMOS load M3 in its
n-well (top). Right: one deep n-well holding a 3 x 3 array of p-well islands, Mfb in the centre and the eight
replica units around it in string order, each island tapped to its own device's source (Mfb's to the input),
inside an n-well ring on vdd. Below it the 3 x 3 um MIM Cf. Each island is 7.2 x 3.79 um (27.3 um2, 21.98 um),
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

Records too long for CI, from the model where the transistors would take too long. Each was run once on this
revision; its command and result:

`make eye15` (this revision, 2026-12-20; about 19 minutes wall beside other runs; passed): the model through all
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

`make sweeps` (this revision, 2026-12-20, about 70 minutes wall beside the CI sign-off run; every check passed):
tables in build/sweeps, figures against the specification's limits.

- Linearity, whole TIA on transistors, 0.25 uA steps (bench sweep_linearity), deviation from the best-fit
  line as a share of the output span. Over 0-5 uA, the specification's range (limit 4 %): 1.09 % tt,
  2.31 % ss_cold, 1.00 % ss_hot, 1.22 % ff_cold, 0.57 % ff_hot; the CI dc bench's slow ramp reads 2.39 % at
  ss_cold (table above). Over 0-10 uA (the project's dc_range row holds it at 6 % on the ramp): 2.43 / 4.35 /
  2.21 / 2.95 / 1.15 %. The staircase's DC slope is the low-frequency Zt with the gate's DC share: 22.9 kOhm at
  tt, 29.0 kOhm at ss_cold.
- Zt against temperature, -40 to 105 C in 5 C steps at tt, from the model fitted at each temperature
  (`signoff sim ... model_fit --at temp=...`): 19.33 kOhm (-40 C, dark) to 21.53 kOhm (105 C, lit), inside
  15-26 kOhm at all 30; the transistors' drift bench: 19.24 / 19.94 / 20.94 kOhm at -40 / 27 / 105 C, dark
  (5.0 % from 27 C, against the stretch row's 6 %).
- Input noise density, 1 kHz to 1 GHz at 5 uA: the transistors' .noise with the pump parked (bench
  sweep_noise) and the model's. Integrated 1 Hz-120 MHz, transistors / model: 20.2 / 18.6 nA tt, 16.9 / 15.4 nA
  ss_cold, 21.6 / 20.1 nA ss_hot, 19.0 / 17.4 nA ff_cold, 25.3 / 23.3 nA ff_hot (limit 40 nA). The parked
  circuit's Zt at 1 MHz there is 20.5 / 22.7 / 24.7 / 16.7 / 18.2 kOhm, as the noise bench's transient reads it.
  Between about 30 kHz and 1 MHz the transistors' density carries a shoulder of 4-5 pA/rtHz that the model
  lacks. The model's block runs hold Mfb's gate on a noiseless bench source, so the likely source is the
  tracking loop's and the gate network's noise onto the gate (near the loop's 70-280 kHz crossover); the
  transistors' noise was not broken down by source to show it. Taken in quadrature
  over that band it is some 2-3 nA, which adds a fraction of a nA to the 16-25 nA totals (the curve below).

## Curves

![Zt against frequency, transistors and model](plots/zt.png)

|Zt| at the five corners, dark and at 5 uA: the transistors' tones (ac bench) as points and the model's AC as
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
  linear_stability, 3 %): they agree within 0.08 % at every corner, dark and lit (table above). That needs the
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
  (76 kHz), 70.5 at ff_cold (214 kHz), 79.4 at ff_hot (59 kHz) (runs build/lead/r_tl3, r_tln2); the steps agree
  with it (loop_steps rows), and so does Tian's probe around the parked pump (row stability_track) but at ss_hot.
  Both measures per corner, CI sign-off run (stability bench: Tian around the parked pump, degrees at the
  crossover; loop_steps: overshoot with the pump running):

  | loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | TIA: Tian / step | 75.2 deg at 343 MHz / 3.2 % | 75.3 / 2.1 % | 75.2 / 2.1 % | 76.0 / 4.1 % | 75.9 / 3.9 % |
  | dummy: Tian / step | 81.5 deg at 289 MHz / 1.2 % | 83.8 / 0.9 % | 86.4 / 0.4 % | 79.8 / 2.0 % | 80.1 / 1.4 % |
  | tracking: Tian / step | 74.2 deg at 131 kHz / 0.7 % | 65.3 at 282 kHz / 3.5 % | 59.7 at 71 kHz / 1.0 % | 69.9 at 217 kHz / 1.7 % | 79.5 at 58 kHz / 0 % |

  They tell the same story but at ss_hot, where Tian's 59.7 degrees would give a second-order loop about 9 %
  overshoot and the step with the pump running gives 1.0 % (about 70 degrees; the DC-point diagnostic read 78.4):
  the parked pump's rail may take phase there that the running pump's does not; not traced (signoff/pending,
  track_margin_aim, since the aim was 65).
- The model's block runs hold no pump (Mfb's gate network on a bench source), so its noise fit is a linearisation
  of a true DC state (make sweeps, below).
- The ac and noise benches run twice, dark and with 5 uA of DC light (the PRBS's mean), each state settled
  from power-up; both print under the specification's names, and the project's rows zt_lit, bw_lit,
  peaking_lit and noise_lit hold the lit state alone.
- The PRBS run's scored window starts 0.8 us after the light comes on, about one time constant of Mfb's gate
  bootstrap (0.78 us), so its eye and DCD include the gate's return to vgfb.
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
  input-side gate charge feedback too. tia_core's port vgu is the units' gate line.
- The tracking OTA's native pair is degenerated by 100 kOhm a side and its mirror runs at W/L 0.5: the 3 uA
  tail keeps the slew that start-up needs while the crossover falls under the pole at stop (design notes).
- The output pair is standard-Vt `pfet_01v8`, not `pfet_01v8_lvt`: at the constant-gm bias's ff_hot current
  an lvt pair's drain leaves saturation (design review, R2-2).
- I_s is 1.9 % under Iref, so that Mfb lands on Rref/8 against the string's square-law departure.
- The pump's bias has a PMOS diode of its own in bias_gen, its raw output a 0.1-0.3 uA bleeder, and the
  OTA's rail an RC filter (20 kOhm, 2 pF) from it and a clamp at vdd + Vsg (5 V PMOS, W 144 L 8), which keeps the
  stiff doubler's rail from following 2 vdd up at the fast corners. The ring runs at 4.6-8.3 MHz, not tens of MHz,
  so that it does not set the simulator's step (design notes). The OTA's tail is 3 uA, not 1.5 uA, for the hot
  corners' settling; a larger tail loads the pump and did not shorten the power-up (design notes).
- The ratio bench reads Mfb's resistance from the in-phase part of a 0.5 uA, 2 MHz tone, not from DC steps:
  with the bootstrap, a step leaves the gate recovering for microseconds.
- The second circuit fault is out_stage's degeneration resistor at twice its length, not a doubled Cf: Cf is in
  the drawn core, and every bench runs the core from its extraction, which a schematic patch does not reach.
  It moves the model's fitted Zt (13.96 kOhm at tt) and is caught by the project's row model_zt.
- The model's noise has a 1/f term beside the planned white and rising ones: the core's density rises below
  200 kHz (corner 0.19 MHz at tt).
- `make eye15` plays its noise record through an XSPICE `filesource` with linear interpolation, not an
  ngspice PWL source: the PWL source scans its whole point list at every step (20 us took 127 s against
  1.1 s). The PRBS15 stimulus is an ordinary PWL source.
