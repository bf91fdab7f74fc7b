# KOTIA design notes

Each design failure met while building the first cut: symptom, cause, fix. Figures are schematic
simulations at tt unless a corner is named.

## Tracking loop oscillated
- Symptom: vgfb rang and grew at about 1.4 MHz after a 100 nA step into `stop`; Tian's probe gave a
  crossover of 2.2 MHz with the phase already at -180 degrees (OTA tail 5 uA, Cc 1.9 pF).
- Cause: the pole at `stop` (the 160 kOhm string with its island junctions, gate overlap and the OTA's
  input) sits near 1-3 MHz, below the crossover.
- Fix: tail 1.5 uA and Cc 4 pF MIM. Phase margin 60 degrees at ss_cold (where the loop gain peaks, crossover
  0.55 MHz) and 80 degrees at ff_hot (crossover 60 kHz).

## Kit pw-DNW junction subcircuit leaked a false current in ngspice
- Symptom: with `sky130_fd_pr__model__parasitic__diode_pw2dn` (area 31 um2) on the TIA input, the dark output
  sat 26 mV above the input (1.4 uA through Mfb with no light); a test of the diode alone, fed through
  20 kOhm, lost 2.2 uA to no terminal. In AC the same junction cut Zt at 1 MHz from 20.0 to 17.2 kOhm.
- Cause: the subcircuit's series resistance rs = 900e-12 is divided by the area in ngspice's scaled units,
  which leaves a near-zero series resistor and an ill-conditioned internal node; the error grows as rs
  falls (rs 900e-9 is clean) and appears only where the anode is not held by a voltage source.
- Fix: the kit's own form of the same junction without series resistance,
  `sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor` (libs.tech/ngspice/parasitics), with the true
  island area and perimeter and its corner multipliers taken from the library's pw-DNW corner values. Its
  capacitance is the subcircuit's (14.8 fF at tt, 1.2 V reverse) and it leaks nothing. Because a cell's
  netlist may not hold a primitive kit diode, all ten island junctions (nine of tia_core, one of the dummy's
  feedback MOSFET) are written in `kotia`.

## The dummy's island junction hid in the schematic
- Symptom: after the main input was fixed, the dc bench still showed a slow 36 mV drift of vref
  and 9.8 % non-linearity.
- Cause: the dummy's copy of the same junction subcircuit, inside tia_dummy, with the same false current.
- Fix: moved to `kotia` with the others (above); linearity 0.67 %.

## Pumped rail has no DC operating point
- Symptom: in any DC or AC analysis the pump does not pump, vpump sits near vdd and the OTA cannot reach
  vgfb (1.8-2.7 V).
- Cause: a charge pump holds its output only while it switches.
- Fix: every AC, noise and transient bench takes its operating point from a transient started at power-up
  (`optran 0 0 0 1n 8u 0`), so pump, tracking loop and vref have settled; AC and noise then use that state
  with the clock frozen, which the noise figure states as an estimate.

## Supply rejection from a frozen clock was meaningless
- Symptom: AC around the frozen pump gave 3 dB of supply rejection at 1 MHz.
- Cause: the linearised ring oscillator, caught mid-edge, is a high-gain path from vdd to vpump and vgfb that
  the running circuit does not have.
- Fix: the psrr bench is a transient with 10 mV of 1 MHz ripple on vdd and a four-period correlation of
  the differential output: 44.6 dB at tt.

## Drain and source resistance of multi-finger devices
- Symptom: the main TIA's PMOS load carried 299 uA instead of 400 uA.
- Cause: nrd and nrs written as 0.29/Wf (per finger) instead of 0.29/W, adding a large undivided series
  resistance to every multi-finger device.
- Fix: nrd = nrs = 0.29/W on every MOSFET.

## Transimpedance low at ff_hot
- Symptom: Zt at 1 MHz read 14.5 kOhm at ff_hot against the 15 kOhm floor (AC around the frozen pump, since
  replaced, see below); the transient tone measurement now reads 15.8 kOhm there, a 5 % margin.
- Cause: Rf is lowest there (17.3 kOhm, low poly) and the output stage's gain falls to about 0.87: the PMOS
  pair's 1/gm is about 90 % of its degeneration rather than 10 %, so the gain follows mobility.
- Attempt 1: load resistors 5 % longer (L 4.46 to 4.70 um) to centre the window. At ff_hot Zt fell to
  12.2 kOhm while the DC slope rose to 17.1 kOhm: the pair's drain ran out of headroom there (0.35 V across
  R_L). Reverted. A gain set by poly ratio alone needs more pair headroom; not done in this cut. With Rref
  1.5 % shorter (the lit Zt note below), the margin at ff_hot is now 1.5 % (15.2 kOhm).

## AC around a frozen pump was not repeatable
- Symptom: the drift bench, AC at 1 MHz around the state left by an 8 us optran, read Zt 12.1 kOhm at -40 C;
  the same deck ending its optran 10 or 20 ns later read 20.8 and 21.0 kOhm, with the DC node voltages equal
  to 0.1 mV. The ac bench at ff_hot read 14.5 kOhm in one revision and 15.8 in the next.
- Cause: the linearised pump, caught in the middle of a ring-oscillator edge, is a high-gain network; its
  effect reaches the signal path (the path itself was not traced).
- Fix: Zt, bandwidth, peaking and drift come from transients with the pump running: photocurrent tones of
  0.2 uA at whole MHz (1 to 400 MHz), each fitted over whole periods together with the window's mean and
  linear trend (a plain correlation over one period of the 1 MHz tone took the settling drift for signal and
  read 12.5 kOhm at ss_cold). Noise and loop stability still need a linearisation; both are estimates (see
  the frozen pump's note below).

## Ratio missed the 6 % bound in one mismatch sample
- Symptom: the 30-sample ratio run at tt gave 6.13 % in sample 19 (sigma of r(Mfb) 1.75 %, systematic -1.85 %).
- Cause: the OTA's input offset over the 0.38 V across the string, and the rbot sink's mismatch current into
  rmid, with a native pair of 20 um2, a 5 V mirror of 8 um2 at L = 2 and a sink mirror of 100 um2.
- Fix: native pair W 20 L 4 (80 um2), 5 V mirror W 8 L 4, sink mirror W 40 L 10 (400 um2): worst 4.44 % at tt
  and 5.36 % over all 150 samples (ff_cold); the tracking loop's phase margin stays 90 degrees at ss_cold.

## Zt rose with the working photocurrent
- Symptom: with 5 uA of DC light, the PRBS's mean, the ac bench read Zt 32.8 kOhm at ss_cold and 26.2 kOhm
  at ss_hot (24.1 and 22.7 kOhm dark), over the 26 kOhm bound, and the bandwidth at ss_cold fell from 212 to
  140 MHz; the dark-only bench had passed.
- Cause: Mfb's triode conductance k (Vov - n Vds) falls as the light raises its Vds (0.12 V at 5 uA). At
  ss_cold Vov is 0.57 V, so the incremental resistance rose by about 35 %. More overdrive there would raise
  Mfb's Vgs at ff_hot, already over 1.8 V.
- Fix: Mfb's gate is bootstrapped. It reaches vgfb through Riso (500 kOhm res_high_po) and follows the
  drain through Cboot (2 pF MIM) above 155 kHz, so for the signal the conductance is
  k (Vov - (n - 0.95) Vds); DC, and so the tracking, is unchanged. The input-side half of Mfb's gate charge
  becomes feedback capacitance with it, so the MIM Cf went from 34 to 20 fF. The dc bench holds each level
  3 us, three of the gate's time constants, and the ratio bench reads Mfb's resistance from the in-phase part
  of a 4 MHz tone, which the gate's second-order effect does not reach. Both Rref halves went from 330 to
  325 um, 1.5 % down, to share the window's margin between ss_cold lit and ff_hot dark. CI sign-off run:
  Zt 23.8 kOhm dark and 25.6 kOhm lit at ss_cold, 15.2 kOhm dark at ff_hot; bandwidth 147 MHz worst (ss_hot,
  lit). What is left of the rise is the body effect, n - 1, which a passive bootstrap cannot reach.

## The lit Zt read low while Mfb's gate recovered
- Symptom: the first lit measurement, with the light stepped to 5 uA inside the ac bench's transient and its
  window 150 ns after the step, read 22.7 kOhm at ss_cold, below the dark 24.2 kOhm; the frozen circuit read
  26.5 kOhm lit.
- Cause: the step lifts Mfb's gate through Cboot by about 0.1 V, and Riso brings it back to vgfb with a 1 us
  time constant, so through the window the gate was still high and Mfb's resistance low.
- Fix: each light state settles from power-up with its own 16 us transient; lit, ss_cold then read
  25.98 kOhm against 26.04 kOhm frozen (before Rref was shortened).

## The power-up outlasted the 8 us settling transient
- Symptom: at the end of the 8 us optran, vref was 12.5 mV above its final value at ss_cold and vgfb about
  100 mV low at ss_hot and ff_hot; the dc bench, started there, read vref's tail as curvature.
- Cause: the OTA slews vgfb at 1.5 uA into 4 pF (0.4 V/us), the dummy's output sits near vdd until its Mfb
  turns on, and vref's 0.7 us filter then comes down from 1.6 V. At hot the tracking loop's crossover
  falls to 12 kHz (ss_hot), and its last 100 mV take several microseconds.
- Fix: the OTA's tail went from 1.5 to 3 uA (slew 0.75 V/us; crossover 19-157 kHz, phase margin 97 degrees
  or more), and every bench settles for 16 us (vref within 0.1 mV by 12 us at ss_cold, vgfb within 6 mV by
  12 us at ff_hot); the ratio bench, which does not use vref, settles for 12 us.

## The frozen pump upset every linearised bench
- Symptom: with the light on, .noise read 380 nA at tt, nearly all of it the 1/f noise of the OTA's tail;
  Tian's probe at tt read 134 and 158 degrees of phase margin for the TIA and dummy loops; the frozen
  circuit's Zt at 1 MHz read 11-16 kOhm at tt against 19.8 kOhm in the transient.
- Cause: in a DC or AC analysis the doubler's switches are frozen, so the pumped node is joined to
  capacitors only and floats at low frequency; and the ring, frozen with a stage mid-edge (a starved stage
  is away from its rails about 60 % of the time), is a high-gain network. It reached the OTA through its
  rail, and through its bias: the ring's edges kick ibn_pump through the bias mirror's Cgd onto the gate line
  that also set the OTA's tail and the cascode bias. An ideal stand-in for the pump on the OTA rail, or an
  ideal current into ibn_pump, each brought the frozen Zt back to 19.6-19.8 kOhm (diagnostic runs, not
  kept).
- Fix: the pump's bias mirror has a PMOS diode of its own in bias_gen; a bleeder (5 V PMOS, W/L 1/48,
  0.1-0.3 uA) gives the raw pumped node a DC path; an RC filter (100 kOhm, 2 pF) feeds the OTA's rail, which
  also takes the pump's ripple 35 dB down. In the CI sign-off run the frozen Zt at 1 MHz is within 1.4 % of
  the transient figure dark and up to 13 % low lit (ss_hot); the noise bench prints it beside its estimate.
  The residue is not gone: Tian's margins at ss_cold (110 and 122 degrees) stand apart from the other
  corners' 80-88.
