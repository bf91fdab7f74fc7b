# KOTIA: 20 kOhm differential transimpedance front end, SKY130

KOTIA is a differential transimpedance amplifier for 155 Mb/s fibre receivers: 20 kOhm from a 0.5 pF
photodiode, at least 100 MHz, on SKY130 CMOS at 1.62-1.98 V and -40 to 105 C. It ports the classic BiCMOS
low-noise shunt-feedback TIA ("A Wideband Low-Noise Variable-Gain BiCMOS Transimpedance Amplifier",
Meyer and Mack, sections II-III) to CMOS. Its feedback resistor is a small triode `nfet_01v8_lvt` in deep
n-well, body on the input, whose gate a replica loop sets so that eight matched units in series equal a
`res_high_po` reference: a small, low-capacitance feedback element that follows the poly over supply and
temperature. Its gate is bootstrapped from its drain above 155 kHz, so light, which raises its Vds, hardly
raises its resistance.

```
                  Cf (MIM)                                          out_stage
              +----||-----+                                   nfet level shift, split-tail
              |   Mfb     |  (lvt, own DNW island, body = iin) pfet_01v8_lvt pair, R loads,
 photodiode   +--[=====]--+ fb                                 PMOS followers
              |     | vgb |
              |     +-||--+  Cboot 2 pF: the gate follows the drain above 155 kHz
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

Schematic simulation of the whole TIA, every analog block on transistors, by `signoff run signoff/kotia.toml`
(the CI run of this revision, on a clean clone; worst corner named). The ac and noise rows hold both the dark
state and 5 uA of DC light, the PRBS's mean; the project's own lit rows are listed below them. Nothing is
drawn or extracted yet, and the Verilog-A model does not exist yet: see `signoff/pending`.

| row | limit | worst | where | status |
|---|---|---|---|---|
| PRBS7 bit errors, tt / every corner | 0 | 0 | all five corners | met, schematic |
| Zt at 1 MHz, dark and lit | 15-26 kOhm | 15.2 kOhm (25.6 lit at ss_cold) | ff_hot, dark | met, schematic |
| -3 dB bandwidth, 0.5 pF source | >= 100 MHz | 147 MHz | ss_hot, lit | met, schematic |
| peaking | <= 1 dB | 0.20 dB | ff_cold, dark | met, schematic |
| input noise, 1 Hz-120 MHz (.noise estimate) | <= 40 nA | 33.5 nA (dark: 25.4 nA, ff_hot) | ss_hot, lit | met, schematic |
| linearity, 0-5 uA | <= 4 % | 2.11 % | ss_cold | met, schematic |
| duty-cycle distortion | <= 5 % UI | 0.79 % UI | ss_cold | met, schematic |
| Mfb against Rref/8, untrimmed | <= 6 % | 1.90 % | ff_cold | met, schematic |
| the same, 30 mismatch samples a corner | <= 6 % | 5.33 % | ff_cold, sample 4 | met, schematic |
| supply current, tt | <= 5.2 mA | 1.63 mA | tt | met, schematic |
| phase margin: TIA / dummy / tracking loop (estimates) | >= 45 / 45 / 55 deg | 80.6 / 80.4 / 97.3 deg | ff_hot | met, schematic |
| ratio 20 us after a cold start | <= 6 % | 2.73 % | ss_cold | met, schematic |
| model bandwidth against the transistors | <= 10 % | not built | | open |
| Zt drift, -40 to 105 C (stretch) | <= 6 % | 4.8 % | tt | met, schematic |
| supply rejection at 1 MHz (stretch) | >= 30 dB | 38.6 dB | ss_cold | met, schematic |
| project rows, 5 uA of light: Zt / bandwidth / peaking / noise | as above | 25.6 kOhm / 147 MHz / 0.0004 dB / 33.5 nA | ss_cold / ss_hot / ff_cold / ss_hot | met, schematic |

Also open: Mfb's Vgs reaches 2.14 V dark and 2.28 V on the PRBS's ones at ff_hot (limit 1.8 V); layout,
model, two of the planted faults and the gain control are not built. CI's wall time on this 8-core machine
was 1553-1794 s in three runs on clean clones.

## Tools

- `signoff` (on the machine's PATH) is the project's sign-off and is needed: `signoff run signoff/kotia.toml`
  judges every row of the specification over the corners and mismatch. Its last line is the verdict; only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything missed is listed in `signoff/pending`.
- ngspice 45, xschem 3.4, tclsh 8.6 and make; the kit is `$PDK_ROOT/sky130A` (PDK_ROOT defaults to /opt/pdk).

## Use

On a fresh machine each of these sets up what it needs (tclsh from Debian if missing) and builds from source:

    make prbs-tt     # the main job: PRBS7 at 155.52 Mb/s through the whole TIA at tt, with its figures
    make test        # the tests of the project's own measurement and stimulus code

`make signoff` runs the whole sign-off; `.ci/run` builds everything, runs `signoff run` on each configuration
in `signoff/`, prints `signoff/pending` and runs `make test`.

## Files

| path | what |
|---|---|
| `cells/*.sch` | leaf cells, xschem; netlisted by make into `build/xschem/` |
| `cells/kotia.spice` | top level: wiring, estimated wire loads, the island junctions |
| `benches/*.sp` | ngspice decks, one a bench; `common.spice` is their shared fixture |
| `scripts/prbs.tcl`, `scripts/prbs_measure.tcl` | PRBS7 stimulus and the bit-error and DCD measurement |
| `signoff/kotia.toml` | sign-off configuration; `kotia.limits.toml` is the locked specification part |
| `signoff/pending` | every row, cell and fault not yet met or built, with its reason |
| `doc/datasheet.md` | datasheet; `doc/design_review.rst` review findings; `doc/design_notes.md` design failures |
| `tests/` | tcltest suite, its cases, and the planted faults |
