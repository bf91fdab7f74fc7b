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
| setting the feedback resistance | M8's rds held at 3 x 8 x 1180 Ohm = 28.3 kOhm by a bipolar loop (Q33-Q35) against precision R20, R151/C44 filtering its gate (section III, Fig. 5) | eight replica units in series held at a split `res_high_po` Rref by a five-transistor CMOS OTA on a pumped rail (about 2 vdd), I_s 1.9 % under Iref; Mfb's gate through 500 kOhm, bootstrapped from its drain by 1.5 pF |
| supply | 5 V, 22 mA (section VI) | 1.62-1.98 V, 2.15 mA at tt (1.75-2.66 mA over the corners, operating-point bench) |
| transimpedance | 98 kOhm differential measured, 100 kOhm simulated (sections VI-VII) | 20 kOhm differential (15.8-24.5 kOhm over corners and light, ac bench) |
| bandwidth | 128 MHz measured in its package; 160 MHz simulated at 1 pF source (sections VI-VII) | at least 116 MHz from 0.5 pF at every corner (ac bench) |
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

## Specification table

The same table as the README's, from the CI sign-off run: see [README](../README.md#results). The locked rows
are in `signoff/kotia.limits.toml`; whole-TIA figures run tia_core extracted, the output stage's block rows
are schematic.

## Operating point

`signoff sim signoff/kotia.toml oppoint --samples 0` (all five corners, tia_core extracted), dark, at the end of
the 16 us settling transient; Mfb's Vth and small-signal resistance are read from the dummy's copy, the same
device on the same gate at the dark level. Isat is the triode device's Vov/(2 n r) with n = 1.25: the
bootstrap keeps the signal's conductance from falling towards it, but the DC light level must stay under it.
The thin-oxide and output-stage rows are from the CI sign-off run (rows oxide_prbs, oxide_startup, oxide_cid,
out_gain).

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input (and dark output) level, V | 0.648 | 0.724 | 0.649 | 0.642 | 0.573 |
| vgfb, Mfb's gate at DC, V | 1.778 | 1.668 | 1.964 | 1.641 | 2.091 |
| Mfb Vgs / Vth / Vov, V | 1.131 / 0.443 / 0.688 | 0.944 / 0.520 / 0.424 | 1.315 / 0.397 / 0.917 | 0.999 / 0.479 / 0.520 | 1.517 / 0.356 / 1.161 |
| Mfb small-signal resistance, kOhm | 19.8 | 21.7 | 23.6 | 16.5 | 17.9 |
| Mfb Isat, uA | 13.9 | 7.8 | 15.6 | 12.6 | 26.0 |
| vpump, the OTA's rail after its filter, V | 3.21 | 2.87 | 2.81 | 3.62 | 3.56 |
| output pair tail Vsd (p / n side), V | 0.458 / 0.458 | 0.238 / 0.239 | 0.375 / 0.377 | 0.549 / 0.549 | 0.675 / 0.675 |
| cascode node n1, V | 0.268 | 0.299 | 0.320 | 0.220 | 0.223 |
| supply current (dark, 0.2 us average), mA | 2.150 | 1.748 | 2.112 | 2.192 | 2.663 |
| largest thin-oxide voltage, PRBS7 / start-up / CID, V | 1.33 / 1.44 / 1.33 | 1.15 / 1.58 / 1.15 | 1.55 / 1.54 / 1.56 | 1.16 / 1.45 / 1.16 | 1.70 / 1.69 / 1.71 |
| output stage gain at 1 MHz (block bench) | 1.005 | 1.002 | 1.008 | 0.998 | 0.994 |

The thin-oxide figure is the largest voltage across any two terminals of Mfb, the eight replica units and the
dummy's Mfb over the run; the rating is the supply's maximum, 1.98 V. At ss_cold the DC Isat (7.8 uA) is under
the 10 uA of a long run of ones: the creep on such runs (cid bench) is largest there.

### Supply current by block

The same bench, each block's supply pin through a 0 V probe (cells/kotia.spice brings them out of
kotia_wired), averaged over 0.2 us of a transient from the settled state, since the pump's ring draws no
DC current; track_ota runs from the pump's rail, so its current is in the pump's. mA, dark:

| block | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tia_core (input stage) | 0.356 | 0.337 | 0.362 | 0.347 | 0.370 |
| tia_dummy | 0.176 | 0.167 | 0.179 | 0.170 | 0.182 |
| track_ref (string and reference currents) | 0.019 | 0.018 | 0.019 | 0.019 | 0.020 |
| gate_pump (with track_ota) | 0.031 | 0.020 | 0.026 | 0.035 | 0.040 |
| out_stage | 1.492 | 1.131 | 1.449 | 1.543 | 1.973 |
| bias_gen | 0.077 | 0.075 | 0.077 | 0.077 | 0.079 |
| total | 2.150 | 1.748 | 2.112 | 2.192 | 2.663 |

The output stage takes 70 %. Its constant-gm bias holds the pair's gm against the loads' poly, not its
current, so its current moves most over the corners (1.13-1.97 mA).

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

## Curves

![Zt against frequency](plots/zt.png)

![PRBS7 eye](plots/eye.png)

Drawn by scripts/plots.tcl (gnuplot) from a run folder of the ac and prbs benches: `make plots` makes one, and
these two are from the CI sign-off run's folder (build/signoff/kotia), tia_core extracted.

## Notes on the figures

- The pump switches at about 28-52 MHz (its block bench over the five corners). ngspice holds no DC state for
  it, so every bench takes its operating point from a transient from power-up (`optran`, 16 us; 12 us for the
  ratio bench, which does not use vref). Zt, bandwidth, peaking, drift, supply rejection, the ratio and the
  PRBS run are transients with the pump running. Noise and loop stability are linearised with the pump's
  clock frozen at the end of that transient: the noise figure is therefore an estimate from `.noise`, not a
  periodic noise analysis, and the pump's own noise is taken as stationary. `signoff` notes of every bench
  that its operating point came only from ngspice's transient method: here that is the method, chosen since
  the pump holds no DC state.
- The frozen pump gives a fair linearisation only since the pump has its own bias diode, a bleeder and an RC
  filter to the OTA's rail (design notes), and even so not an exact one. As a check, the noise bench prints
  the frozen circuit's Zt at 1 MHz; the table sets it beside the transient figure of the ac bench (CI
  sign-off run, schematic):

  | corner | Zt, transient, dark / lit | Zt, frozen pump, dark / lit |
  |---|---|---|
  | tt | 19.39 / 20.41 kOhm | 18.24 / 16.24 kOhm |
  | ss_cold | 21.34 / 23.41 kOhm | 8.69 / 7.58 kOhm |
  | ss_hot | 23.17 / 24.47 kOhm | 19.69 / 21.64 kOhm |
  | ff_cold | 15.84 / 16.76 kOhm | 14.71 / 16.05 kOhm |
  | ff_hot | 17.14 / 17.81 kOhm | 15.97 / 14.49 kOhm |

  In this revision the frozen circuit reads 4-20 % low at four corners and 2.5 to 3 times low at ss_cold,
  where the previous revision agreed within 1.4 % dark. With tia_core's schematic in place of its extraction
  the same bench reads 19.5 / 17.2 kOhm and 15.6 / 17.9 nA at ss_cold (design notes), so the drawn core's
  coupling is involved; the net was not found. The noise figure refers the
  frozen circuit's output noise through the frozen circuit's own gain, so at ss_cold it rests on a
  linearisation that is plainly wrong, and so do Tian's margins there; that corner's 29.9 / 33.7 nA is not a
  figure to rely on (signoff/pending, frozen_pump_ss_cold).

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
- Zt, bandwidth, peaking and drift are measured with photocurrent tones in transients, not in AC, because AC
  around the frozen pump was not repeatable (design notes).
- The gate pump's ring and phase logic are 5 V devices: thin-oxide versions overshot the rails.
- Mfb's gate is not on vgfb directly: it reaches it through Riso (500 kOhm) and follows Mfb's drain through
  Cboot (1.5 pF, in the leaf fb_gate), so that light, which raises Mfb's Vds, does not raise its incremental
  resistance (design notes). The MIM Cf is 20 fF, since the bootstrap makes Mfb's input-side gate charge
  feedback too.
- The output pair is standard-Vt `pfet_01v8`, not `pfet_01v8_lvt`: at the constant-gm bias's ff_hot current
  an lvt pair's drain leaves saturation (design review, R2-2).
- I_s is 1.9 % under Iref, so that Mfb lands on Rref/8 against the string's square-law departure.
- The pump's bias has a PMOS diode of its own in bias_gen, its raw output a 0.1-0.3 uA bleeder, and the
  OTA's rail an RC filter (100 kOhm, 2 pF) from it; the OTA's tail is 3 uA, not 1.5 uA, so that the hot
  corners settle within the benches' 16 us. A 6 uA tail, tried for start-up, drops 0.6 V in that filter and
  gives the OTA a systematic offset (design notes).
- The ratio bench reads Mfb's resistance from the in-phase part of a 0.5 uA, 2 MHz tone, not from DC steps:
  with the bootstrap, a step leaves the gate recovering for microseconds.
