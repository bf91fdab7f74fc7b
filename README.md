# KOTIA: 20 kOhm differential transimpedance front end, SKY130

KOTIA is a differential transimpedance amplifier for 155 Mb/s fibre receivers: 20 kOhm from a 0.5 pF
photodiode, at least 100 MHz, on SKY130 CMOS at 1.62-1.98 V and -40 to 105 C. It ports the classic BiCMOS
low-noise shunt-feedback TIA ("A Wideband Low-Noise Variable-Gain BiCMOS Transimpedance Amplifier",
Meyer and Mack, sections II-III) to CMOS. Its feedback resistor is a small triode `nfet_01v8_lvt` in deep
n-well, body on the input, whose gate a replica loop sets so that eight matched units in series equal a
`res_high_po` reference: a small, low-capacitance feedback element that follows the poly over supply and
temperature. Its gate is bootstrapped from its drain above 200 kHz, so light, which raises its Vds, hardly
raises its resistance. The core (input stage, feedback MOSFET, its ring of eight replicas, Cf) is drawn in
Magic Tcl and every bench runs it from its extracted layout.

```
                  Cf (MIM)            tia_core (drawn)              out_stage
              +----||-----+                                   nfet level shift, pfet pair with split tails
              |   Mfb     |  (lvt, own DNW island, body = iin) from a constant-gm bias (beta multiplier on
 photodiode   +--[=====]--+ fb                                 R_B, the loads' poly): gain 1.00 +- 1 %,
              |     | vgb |                                    PMOS followers
              |   fb_gate: Cboot 1.5 pF, the gate follows the drain above 200 kHz
              |     +-Riso 500 kOhm- vgfb (DC)
 0.5 pF  iin -+-- M1 (lvt CS) -- M2 cascode --+-- out ------->+ inp        outp ----> 150 fF
              |              M3 PMOS load ----+               |            outn ----> 150 fF
              |                                    vref ----->+ inn
              |   tia_dummy: half-scale amp, din, Mfb copy -> RC low-pass -> vref
              |   track_ref: Iref -> rtop -[Rref/2]- rmid (= din) -[Rref/2]- rbot <- I_s through
              |              the 8 replica units from stop; rbot sinks I_s + Iref
              |   track_ota: 5T OTA on vpump, inp = stop, inn = rtop, out = vgfb (Mfb, dummy, units)
              |   gate_pump: current-starved ring + cross-coupled MIM doubler, RC filter -> vpump (~2 vdd)
              |   bias_gen:  ibias pin (20 uA through 1 MOhm || 1 pF) -> every block's bias
```

## Results

From the CI run of this revision on a clean clone (`.ci/run`: `signoff run` on both configurations; worst
corner named; margin to the limit). Every row of `signoff/kotia.toml` runs the whole TIA with every analog
block on transistors and tia_core from its extracted layout (capacitance only, "extracted core"); the other
leaves are schematics with their well junctions. The ac and noise rows hold the dark state and 5 uA of DC
light, the PRBS's mean. The Verilog-A model is not built yet: see `signoff/pending`.

| row | limit | worst | where | margin | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, tt / every corner | 0 | 0 | all five corners | | extracted core |
| Zt at 1 MHz, dark and lit | 15-26 kOhm | 15.84 / 24.47 kOhm | ff_cold dark / ss_hot lit | 5.6 % / 5.9 % | extracted core |
| -3 dB bandwidth, 0.5 pF source | >= 100 MHz | 115.9 MHz | ss_hot, lit | 16 % | extracted core |
| peaking | <= 1 dB | 0.11 dB | ff_cold, dark | | extracted core |
| input noise, 1 Hz-120 MHz (.noise estimate; ss_cold's linearisation is off, see below) | <= 40 nA | 33.7 nA | ss_cold, lit | 16 % | extracted core |
| linearity, 0-5 uA | <= 4 % | 3.84 % | ss_cold | 4 % | extracted core |
| duty-cycle distortion | <= 5 % UI | 1.56 % UI | ss_cold | 69 % | extracted core |
| Mfb against Rref/8, untrimmed | <= 6 % | 0.82 % | ff_cold | 86 % | extracted core |
| the same, 30 mismatch samples a corner | <= 6 % | 4.25 % | ss_cold, sample 12 | 29 % | extracted core |
| supply current, tt | <= 5.2 mA | 2.15 mA | tt | 59 % | extracted core |
| phase margin: TIA / dummy / tracking loop (estimates) | >= 45 / 45 / 55 deg | 76.2 / 78.8 / 91.6 deg | ss_cold / ff_cold / ss_cold | | extracted core |
| ratio 20 us after a cold start | <= 6 % | 4.54 % | ss_cold | 24 % | extracted core |
| model bandwidth against the transistors | <= 10 % | not built | | | open |
| Zt drift, -40 to 105 C (stretch) | <= 6 % | 4.64 % | tt | 23 % | extracted core |
| supply rejection at 1 MHz (stretch) | >= 30 dB | 40.1 dB | ss_hot | | extracted core |
| project: lit Zt / bandwidth / peaking / noise | as above | 24.47 kOhm / 115.9 MHz / 0 dB / 33.7 nA | ss_hot / ss_hot / all / ss_cold | | extracted core |
| project: thin oxide, PRBS7 / start-up / CID | <= 1.98 V (aim 1.8) | 1.705 / 1.690 / 1.708 V | ff_hot | 14 % | extracted core |
| project: CID bit errors (72 ones, 72 zeros) | 0 | 0 | all five corners | | extracted core |
| project: CID creep (stretch, the aim) | <= 5 % | 10.5 % | ss_cold | missed | extracted core |
| project: out_stage gain, 5 corners / 12 mismatch samples | 0.97-1.03 | 0.994-1.008 / 0.997-1.012 | ff_hot, ss_hot / tt | | schematic |
| project: out_stage large-signal / bandwidth / noise / start-up | 0.97-1.03 / 400 MHz / 200 uV / 0.99-1.01 | 0.989 / 535 MHz / 191 uV / 1.000 | ff_cold / ss_hot / ss_hot / all | | schematic |
| tia_core alone: core_bw (tia_core.toml) | >= 100 MHz | 149.0 MHz | ss_hot | 49 % | extracted |

tia_core.toml: zero DRC errors (KLayout deck and Magic's full rules), LVS match, core_bw met, the layout fault
caught: SIGNOFF PASS. kotia.toml: SIGNOFF OPEN, only model_bw failing (not built). Still open, in
`signoff/pending`: the model, its row model_bw and its PRBS15 target, the doubled-Cf circuit fault, the gain
control (later per the specification), the CID creep aim (10.5 % at ss_cold against 5 %, a stretch row;
three attempts in the design notes), and the frozen-pump linearisation at ss_cold, which reads Zt 2.5 times
low there, so that corner's noise and phase-margin estimates are not reliable (datasheet, design notes). CI's wall time on this 8-core machine was 3296 s; the slowest bench
runs were the stability bench at ff_cold and ff_hot (about 720 s each), and the 150 mismatch runs of the
ratio bench take the most CPU.

## Tools

- `signoff` (on the machine's PATH) is the project's sign-off and is needed: `signoff run signoff/kotia.toml`
  judges every row of the specification over the corners and mismatch, `signoff run signoff/tia_core.toml`
  the drawn core (DRC in both of the kit's rule sets, LVS, its extracted closed loop). Its last line is the
  verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything missed is listed in
  `signoff/pending`.
- ngspice 45, xschem 3.4, Magic with the kit's sky130A technology, netgen, KLayout, tclsh 8.6 and make; the
  kit is `$PDK_ROOT/sky130A` (PDK_ROOT defaults to /opt/pdk).

## Use

On a fresh machine each of these sets up what it needs (tclsh from Debian if missing) and builds from source:

    make prbs-tt     # the main job: PRBS7 at 155.52 Mb/s through the whole TIA at tt, with its figures
    make test        # the tests of the project's own measurement and stimulus code
    make layout      # tia_core's GDS from layout/tia_core.tcl (part of make all), with Magic's DRC count

`make signoff` runs the whole sign-off; `.ci/run` builds everything, runs `signoff run` on each configuration
in `signoff/`, prints `signoff/pending` and runs `make test`.

## Files

| path | what |
|---|---|
| `cells/*.sch` | leaf cells, xschem; netlisted by make into `build/xschem/` |
| `cells/kotia.spice` | top level: wiring, estimated wire loads between blocks, the well junctions |
| `layout/tia_core.tcl` | tia_core drawn with the kit's Magic device generators; `layout/plot_tia_core.tcl` draws its picture |
| `benches/*.sp` | ngspice decks, one a bench; `common.spice` is their shared fixture |
| `scripts/prbs.tcl`, `scripts/prbs_measure.tcl` | PRBS7 stimulus (with inserted runs of identical digits) and the bit-error, DCD and creep measurement |
| `signoff/kotia.toml` | sign-off of the whole TIA; `kotia.limits.toml` is the locked specification part |
| `signoff/tia_core.toml` | sign-off of the drawn core (kind analog); `tia_core.limits.toml` is locked |
| `signoff/pending` | every row, cell and fault not yet met or built, with its reason |
| `doc/datasheet.md` | datasheet; `doc/design_review.rst` review findings; `doc/design_notes.md` design failures |
| `tests/` | tcltest suite, its cases, and the planted faults |
