# KOTIA design notes

Each design failure met: symptom, cause, fix. Figures are simulations at tt unless a corner is named. A run
named build/NAME is a `signoff sim` run made while designing (single benches, some on variant netlists); those
folders are not kept. "CI sign-off run" is `signoff run` in .ci/run on a clean clone.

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

## Thin oxide over its rating at the hot corners
- Symptom: at ff_hot, settled and dark, vgfb 2.72 V; Mfb's Vgs 2.15 V (2.28 V on the PRBS's ones, the
  bootstrap lifting the gate with the output); the bottom replica unit's Vgs 2.31 V; the dummy's Mfb 2.15 V.
  The thin oxide's rating is the supply's maximum, 1.98 V.
- Cause: with W/L 1.2/5, hot mobility and the large overdrive's own mobility degradation make Rf = Rref/8
  need Vgs 2.10 V at ff_hot. A device run (build/explore, Rf = Rref/8 at Vds = 10 mV, source at 0.55 V)
  gave the Vgs needed for W 1.2 / 1.5 / 1.8 um at L 5: 2.10 / 1.57 / 1.31 V at ff_hot, 1.09 / 0.96 / 0.88 V
  at ss_cold; mobility degradation makes the hot figure fall much faster than 1/W. The price is the DC
  capacity at ss_cold: Isat 12.1 / 9.5 / 8.0 uA.
- Fix: Mfb, the eight units and the dummy's Mfb at W 1.6 L 5 (8 um2). Largest voltage across any two
  terminals of those devices (new rows oxide_prbs, oxide_startup, oxide_cid): 1.66 V (ff_hot, PRBS7 and
  start-up) in `signoff sim signoff/kotia.toml prbs startup cid --samples 0` (run build/runA).

## Start-up ratio missed after the resize
- Symptom: with W 1.6 the start-up bench read 6.82 % at ss_cold (limit 6 %); the other corners 0.5-1.2 %.
- Cause: Mfb's gate vgb lagged vgfb by 20 mV at 20 us (waveform of that run): the TIA's output sits near
  1.4 V until Mfb conducts, and its fall from there drags vgb down through Cboot, which Riso (1 us) must
  restore; vgfb itself came up only at 12 us, slewing at 0.4 V/us. At ss_cold's 0.41 V overdrive 20 mV is
  5 %; the figure also holds the triode's compression at the bench's 1 uA of light, about +3 %.
- Fix: the OTA's tail from 3 to 6 uA, so vgfb is up sooner and the gate recovers earlier: 3.0 % at ss_cold,
  0.04-1.4 % elsewhere (run build/runA). A 1 pF Cboot (0.5 us) gave 0.9 % but 14 % of creep (below).

## Creep across long runs of identical digits
- Symptom: across 72 ones at 10 uA the output creeps away from the slicer (cid bench, creep from the run's
  third bit to its last, share of the swing): 8.5 % at ss_cold, 5.2 % at tt, 2.6 % at ff_hot with W 1.6
  (run build/cid16); the aim is 5 %. No bit errors.
- Cause: the bootstrap is AC-coupled (Riso Cboot = 1 us). Over a long run the gate relaxes from following
  the drain (conductance k (Vov - (n - 0.95) Vds)) towards the plain triode (k (Vov - n Vds)), whose DC
  capacity at ss_cold (8.8 uA at W 1.6) is under the run's 10 uA. The resize for the oxide lowered it from
  12 uA, so the two findings pull Mfb's overdrive in opposite directions: the overdrive needed at ff_hot is
  about three times that at ss_cold.
- Attempts (ss_cold, Riso 500 kOhm, 6 uA OTA tail unless said; variant netlists in build/var_*):

  | attempt | tau | creep | start-up ratio |
  |---|---|---|---|
  | Cboot 2 pF (kept) | 1 us | 8.5 % | 3.0 % |
  | Cboot 3 pF | 1.5 us | 6.2 % | 34 % |
  | Cboot 4 pF | 2 us | 4.8 % | 159 % |
  | Cboot 1 pF, 3 uA tail | 0.5 us | 14.4 % | 0.9 % |

  A longer time constant lowers the creep but the start-up's recovery of the gate grows with it, past the
  6 % row at 1.5 us. A one-way catch from vgfb to vgb (native 5 V nfet, W 1 L 4, as a diode) was looked at
  for the start-up and dropped: at ss_cold it conducts 1 nA only at 0.45 V, above the 0.25-0.4 V dip.
- Analysis of the way out (not built): couple the gate partly at DC, alpha ~ 0.3, so that the DC path is
  linearised, I = k [Vov Vds - (n/2 - alpha) Vds^2], with a DC capacity at ss_cold of about 13.7 uA. Divider
  resistors straight on the OTA's output would load it with 1-2 uA, which a 5T OTA of 3-6 uA tail sources
  only with tens of mV of input offset against the 0.38 V string span (over 10 % of ratio error); so a
  native follower of vgfb would feed two matched dividers, one to fb (Mfb) and one to the dummy's output
  (the units and the dummy's Mfb), and the divider ratio's mismatch then costs about 0.5 mV. The creep
  aim stays open (signoff/pending, cid_creep_aim).

## Output stage gain ran 0.87-1.17 over corners
- Symptom: Zt sat 1.5 % inside each end of 15-26 kOhm (ff_hot dark, ss_cold lit); the stage's gain followed
  mobility from about 0.87 (ff_hot) to 1.17 (ss_cold).
- Cause: the pfet pair's 1/gm was of the order of its degeneration R_s/2, so the gain R_L/(R_s/2 + 1/gm)
  followed gm, which a fixed bias current leaves to mobility and Vt.
- Fix: a constant-gm bias inside out_stage (beta multiplier, K = 4, R_B of the loads' poly and width, with a
  start-up leg) sets the pair's tails, so gm R_B and the pair gain are ratios of the same poly. The changed
  plan was reviewed before it was built (design review, R2-1 to R2-9). Failures met while building it, each
  from the block benches out_gain and out_start (build/outstage, five corners):
  - the level-shift sink in triode with a W80/L0.5 level shifter (gain 0.80 at ff_hot): the pair's gate
    sat at 0.08-0.13 V; level shifters at L 0.15 like the TIA's M1, 0.5 uA/um, sinks W160/L1;
  - 0.3-0.7 dB of peaking with a W40 pair, gone with the pair scaled to W90 and the resistors down (the
    mechanism was not separated);
  - 220 uV of noise at ss_hot against the old stage's 199 uV: pair, unit, tails and resistors scaled about
    2.4x, now 191 uV;
  - large-signal gain 0.93 of small-signal at ss_cold (the low side dropped to a third of its tail):
    R_s raised from about 1/gm to 2.6/gm;
  - expansion of 3-4 % at ss_hot, the p-side tail entering triode: tails at W/L 280;
  - gain sigma 1.03 % with lvt tails and a 5-finger unit: standard-Vt tails, 10-finger unit, 0.65 % over 40
    samples;
  - the lvt pair of the plan: pair margin -0.17 V at ff_hot, gain 0.46 (rejected); a flipped-voltage-follower
    level shifter: gain 0.83-0.90 (rejected); one common tail: triode at ss_cold (rejected);
  - the start-up bench first read a settled current of 0: its operating point took the ramps' values at
    t = 0; the ramp sources now have DC values. With the start-up leg tied off no corner started by 20 us.
  Result: gain 0.994-1.008, large-signal ratio 0.989-1.004, bandwidth 535-868 MHz with no peaking, stage
  current 1.13-1.97 mA.

## out_stage's wells were not modelled
- Symptom: the level shifters' isolated p-wells and the followers' and pair's own n-wells had no junction in
  the netlist.
- Cause: the kit's device models carry no well junction; the first cut wrote only the feedback islands'.
- Fix: the p-well islands (pw-DNW, on the level shifters' sources) and the n-wells off vdd (n-well to
  substrate, on sp, sn, nk, outp, outn) are written in kotia from the kit generators' outlines with guard
  rings, as the islands are; the block benches carry the same lines.

## Ratio's mismatch worst went over 6 % after the resize
- Symptom: with W 1.6 and the OTA's tail at 6 uA, the 30-sample ratio run read 6.61 % (ss_cold, sample 23)
  and 6.97 % (ff_cold); the untrimmed systematic error was -0.7 % (ss_hot) to -3.6 % (ff_cold), sigma
  1.0-1.7 % (run build/runB).
- Cause: two systematic terms. The 6 uA tail drops 0.6 V in the OTA's rail filter (vpump 2.47 V at ss_cold),
  so the mirror's output and diode sides sit at different Vsd and the native pair's drains at different
  Vds: a systematic offset over the 0.38 V string (ratio -3.1 % at ss_cold on the schematic core, -1.6 % with
  the 3 uA tail). And the string's square-law departure reads the units' resistance 1.0-2.7 % high.
- Fix: the tail back to 3 uA, with Cc halved to 2 pF so that start-up keeps its slew (3.8 % at ss_cold in the
  variant run build/var_F); I_s 1.9 % under Iref (MPs W 9.81 against MPr's 10, MPk = MPs + MPr), so Mfb lands
  on Rref/8. Systematic -1.0 % (ff_cold) to +0.9 % (ss_hot), mismatch worst 4.56 % (ff_cold) over 150
  samples (run build/runC).

## Tracking loop rang with a 2 pF Cc
- Symptom: with Cc halved to 2 pF for a faster start-up, the ac bench at ff_cold read Zt 12.8 kOhm dark at
  1 MHz and 1.39 dB of peaking against 15.1 kOhm at 50 MHz (run build/runD), and a rerun 13.2 kOhm; the
  stability bench gave no TIA or dummy margin there.
- Cause: vgfb swung 70 mV peak to peak through the ac bench's window (a probe copy of that deck); with 4 pF
  it moved 0.7 mV and the deck read 14.9 kOhm and 0.11 dB. The linearised loop (Tian, pump frozen) still read
  105 degrees at ff_cold, so the ringing involves the running pump; it was not traced further.
- Fix: Cc back to 4 pF (four 1 pF units); start-up's slew from the gate network instead (Cboot 1.5 pF,
  below): start-up 4.9 % at ss_cold (run build/runE).

## Zt window against DC linearity
- Symptom: with the new output stage (gain 1.00) Zt ran from 14.93 kOhm (ff_cold, dark: under the 15 kOhm
  row) to 23.2 kOhm (ss_hot, lit); lengthening Rref 5 % to centre it raised the dc bench's linearity at
  ss_cold from 3.81 % to 4.47 %, over the 4 % row (runs build/runE, build/var_R).
- Cause: Zt follows Rf, and the triode's DC deviation follows Vds/Vov, that is I k Rf^2: at a fixed W/L a
  longer Rref raises the deviation twice as fast as Zt. The range itself, 1.55:1, is the poly's 1.42 over
  corners, the lit rise at ss_hot (5 %), the ratio's systematic spread (2 %) and the stage's gain (1.4 %),
  against 1.57:1 for the window with 5 % margins. A longer PMOS load (M3 L 1, W 80) to raise the loop gain
  added only 0.3 % to Zt (schematic run build/var_M3) and was dropped.
- Fix: W 1.45 (Vov up 7 %) and Rref halves 325 to 345 um: dc 3.77 % at ss_cold; Zt 15.7 kOhm at ff_cold
  dark to 24.3 kOhm at ss_hot lit with Rref at 343 um (run build/runF), oxide 1.71 V worst (ff_hot, PRBS7).

## The ratio fault no longer reached the simulation
- Symptom: the planted fault on tia_core's schematic (the units' bodies on vss) no longer applied after the
  resize, and once the core runs from its extracted layout a schematic patch of it cannot move a figure.
- Cause: the kotia configuration now simulates tia_core from its GDS.
- Fix: the circuit fault moved to a schematic leaf, track_ref: the string current source drawn with two
  fingers, so I_s is twice Iref and the ratio row must fail; the ring's own slip is the layout fault of the
  tia_core configuration (a unit's body tap on its drain, caught by LVS).

## The frozen-pump linearisation went wrong at ss_cold
- Symptom: in the CI sign-off run of this revision the noise bench's frozen circuit reads Zt 8.7 / 7.6 kOhm
  (dark / lit) at 1 MHz at ss_cold, against 21.3 / 23.4 kOhm in the ac bench's transient; 4-20 % low at the
  other corners. In the first cut's last CI run the two agreed within 1.4 % dark.
- Cause: not traced to a net. The extracted core is involved: the same bench at ss_cold with tia_core from
  its schematic (`signoff sim signoff/kotia.toml noise --corner ss_cold --schematic`, run build/x_noise_sch)
  reads the frozen Zt 19.5 / 17.2 kOhm and 15.6 / 17.9 nA, against 8.7 / 7.6 kOhm and 29.9 / 33.7 nA
  extracted, while the transient Zt is right with either. A coupling capacitance of the drawn core into a node
  that the frozen pump leaves at high gain (the string or the OTA's rail) would do it; not checked.
- Fix: the cause was later traced to the junction diodes' stored conductance after optran, and the fix built
  (the note "The linearisation's error traced to the junction diodes"). Why the schematic core read nearer was
  not looked into again.

## The model's tone bandwidth landed on a tone
- Symptom: the first model runs read bw_dark_mhz = 175 and bw_lit_mhz = 150 exactly, two of the ac bench's
  tone frequencies.
- Cause: the interpolation between tones divided the two integer tone frequencies (175/150) in Tcl's integer
  arithmetic, so log(1) = 0 and the crossing snapped to the lower tone.
- Fix: the division in floating point in scripts/model_fit.tcl, with the test tones-1.1 (a 160 MHz pole
  read between the 150 and 175 MHz tones) in tests/model_fit.test. tt then read 187.0 / 150.2 MHz.

## A symmetric clip squeezed the model's lit transimpedance
- Symptom: the model's Zt at 1 MHz with 5 uA of light read 19.59 kOhm at tt against the 20.36 kOhm fitted.
- Cause: the swing limit was vsw tanh(w/vsw) with vsw the smaller of the output stage's two swings, 0.197 V:
  the stage clips at 0.51 V towards light and 0.20 V the other way, and a tanh already bends the gain by
  4.5 % at the 0.1 V that 5 uA gives.
- Fix: a clip of each side at its own measured swing (vsw_l, vsw_d), of the form w / (1 + (w/vsw)^6)^(1/6),
  which bends the gain by 1e-5 at a fifth of vsw. Lit Zt then 20.56 kOhm (model_fit, tt).

## The output stage's swing read differently from run to run
- Symptom: vecmax and vecmin of the stage's DC sweep gave 0.511 / -0.197 V in one run and 0.502 / -0.215 V in a
  rerun of the same deck, though the end points of the sweep agreed.
- Cause: not traced; the interior of the sweep passes through the stage's overload, where the DC solution
  follows the previous point.
- Fix: the clip levels are read at the sweep's end points (1 V either side of the dark input level).

## The model's dark bandwidth reads 7-10 % over the transistors'
- Symptom: model bench, five corners: the lit bandwidth within 2.1 %, the dark one 6.7-9.5 % high
  (tt: 187.0 against 171.1 MHz), close to the 10 % limit.
- Cause, measured at tt: the tone method of the ac bench reads the core block 2.9 % under its AC response in
  the dark (5.0 % over it lit); the whole TIA's core output reads 3.4 % under the core block by the same
  tones, 1.2 % of it from the dummy on the shared cascode and load bias lines, left out of the core run;
  the output stage takes 5 % off in the whole TIA against 4 % in the blocks' product. The remaining 2 % was
  not traced.
- Fix: none built; the row is met at every corner (doc/model.md). Adding the dummy to the core run would
  take 1.2 % off.

## The fine-step linearity at ss_cold was over its limit
- Symptom: make sweeps' staircase of 0.25 uA steps reads 4.19 % from the best-fit line over 0-5 uA at ss_cold,
  against the specification's 4 %; the CI dc bench, at 0.5 uA steps, reads 3.84 % (and the staircase's own
  points at those levels 3.92 %). Over 0-10 uA the output stage clips near 8.75 uA at ss_cold (7.08 %).
- Cause: the least-squares line of the finer record sits differently against the triode's bend; the bend is
  Vds/Vov with Vov 0.42 V at ss_cold (DC Isat 7.8 uA). The CI row's margin is the coarse steps'.
- Fix: the DC share on Mfb's gate and a dc bench on a slow ramp at 0.025 uA samples (the note on DC linearity
  and the 0-10 uA range below).

## The PRBS15 noise record stalled ngspice
- Symptom: with the model's noise as a 524k-point PWL current, 20 us of the PRBS15 transient took 127 s;
  the whole 226 us would have taken about 24 minutes a corner.
- Cause: ngspice's PWL source searches its point list from the start at every time step.
- Fix: the same record written as a time-value file and played by an XSPICE `filesource` with linear
  interpolation (1.1 s for the 20 us). An XSPICE device makes ngspice set trtol to 1, which doubled the
  steps; `.options xtrtol=7` restores its normal value (make eye15: about 3 minutes a corner).

## The model's dark bandwidth, traced
- Symptom: the model bench read the model's dark bandwidth 6.7-9.5 % over the transistors' (tt: 186.4 against
  170.8 MHz); 2 % of the core's share was untraced (the note above).
- Cause, at tt, from AC runs of the core deck and waveforms of the core block and the whole TIA read by a joint
  least-squares fit of all ten tones with the window's mean and trend (run build/repairs_exp):
  - Mfb sits at Vds = 0 in the dark, where BSIM4's small-signal response differs on the two sides: the core's
    Zt at 175 MHz reads 14.53 kOhm at Vds = 0 and at -1 nA of light, 13.20 kOhm at +1 nA; a 175 MHz tone in a
    transient, of any size, reads 13.84 kOhm, the mean. The core run's AC at 0 read the dark core 191.7 MHz,
    the mean of the two sides 178.3 MHz, the block's transient 177.0 MHz. Lit (Vds 0.1 V) AC and transient agree.
  - The core fixture fed the replica string I_s = Iref; track_ref feeds 9.81/10 of it, so the TIA's Mfb sits
    1.9 % higher: Zt at 1 MHz 19.75 kOhm on the TIA's core output against the block's 19.30 kOhm. This was the
    untraced 2 %.
  - The dummy on the shared cascode and load bias lines took 1.8 % off; out_stage's wells and the 15 fF output
    wires, missing from the core run, put 1.0 % back. inn on the dummy's vref instead of the bench source: 0.01 %.
    The string's bottom on a current sink instead of a source: nothing.
  - The ac bench's per-tone fit reads 3-4 % above the AC response, the model and the TIA alike (model 186.4 AC,
    193.0 MHz through the tones); the model bench compared the model's AC with the transistors' tones.
- Fix: the core run reads the dark state as the mean of AC runs at 1 nA either side of Vds = 0, with the dummy
  on its bias lines, out_stage's wells and wires, and the string at I_s = 0.981 Iref (benches/model_core.sp,
  core_fixture.spice); the model is read through the ac bench's own deck for the comparison (model_bench.tcl).
  Blocks' product 167.0 / 146.6 MHz (dark / lit) against the TIA's 166.4 / 146.2 MHz by the joint fit.
  `signoff sim signoff/kotia.toml model --samples 0` (run build/repairs_model5, on this revision's committed
  cells): errors dark / lit 2.4 / 0.4 % (tt), 0.8 / 1.9 (ss_cold), 0.7 / 1.0 (ss_hot), 0.5 / 2.3 (ff_cold),
  1.6 / 0.0 (ff_hot). The core_ac bench's fixture now carries the same I_s: core_bw 145.4-239.0 MHz (was 149-244).

## Tracking loop rang with the pump running
- Symptom: a 20 mV step (1 ns edge) in series with the OTA-out-to-vgfb wire, 1 us after a 12 us settling with
  the pump running, made vota overshoot its new level by 57 % at ss_cold, 47 % ff_cold, 27 % tt, 13 % ss_hot and
  1 % ff_hot (run build/lead/r1), where the stability bench's Tian margin read 92-97 degrees. The same loop at a
  true DC point, with an ideal source at the pump's settled rail in place of gate_pump (a diagnostic deck, not
  kept), read 17 degrees at 1.33 MHz (ss_cold), 42 at 0.68 MHz (tt), 70 at 226 kHz (ff_hot): the transient and
  the DC-point linearisation agree, the frozen pump does not (see the frozen pump's note below).
- Cause: the crossover had risen with the 3 uA tail (the native pair in weak inversion, gm 57 uS at -40 C) to
  1.3 MHz, above the pole at stop (the string's 175 kOhm plus Rref/2 with the OTA's input and the units'
  distributed gate-channel charge, which also feeds vgfb forward into stop) and at 3.9x the ff_hot crossover: the
  string's gain Vs/Vov runs 0.9 (ss_cold, Vov 0.42 V) to 0.3 (ff_hot, 1.16 V). The gate network on vgfb (Riso 500
  kOhm to Cboot 1.5 pF) added a doublet at 200 kHz whose slow tail held vgfb 1-2 mV/us off its end 12 us into
  the power-up at ff_hot.
- Attempts (step overshoot with the pump running, ss_cold / ff_hot, runs build/lead/r_rs*, r_pota*):
  | attempt | ss_cold | ff_hot |
  |---|---|---|
  | Rs 30 kOhm each side of the native pair, one tail | 16.5 % | 1.1 % |
  | Rs 45 kOhm | 9.1 % | 1.8 % (not settled 6 us after) |
  | Rs 70 kOhm | 2.5 % | 25 % of the step still to go after 6 us |
  | 5 V PMOS pair, split tails, 140 kOhm between sources, 5 V PMOS follower | 8.3 % | loop gain 1.5 at DC: the pair out of saturation |
  A 5 V PMOS follower ahead of the dividers (below) put vgfb at 0.74 V at ss_cold, under the native OTA's
  output floor; a 5 V PMOS-input OTA's ceiling (1.5 V at ff_hot) was under the 1.6 V needed there.
- Fix: native pair degenerated by 100 kOhm res_high_po per side (gm_eff 6x lower at ss_cold, 4x at ff_hot,
  the 3 uA tail and its 0.75 V/us slew kept), and vgfb isolated from the gate network by gate_buf's low-Vt
  follower, whose 2 uA bias first came from a W 0.5 mirror leg that the narrow-width effect starved (the
  follower's own pole fell to 0.7 MHz; W 2 L 8 now). DC-point diagnostic: 68-80 degrees, crossover 59-277 kHz;
  step overshoot with the pump running 3.8 % (ss_cold), 1.0 % (ff_cold), 0.6 % (tt), 0.8 % (ss_hot), 2.1 %
  (ff_hot) (run build/lead/r_live_trk).

## DC linearity and the 0-10 uA range at ss_cold
- Symptom: make sweeps' 0.25 uA staircase read 4.19 % from the best-fit line over 0-5 uA at ss_cold against the
  specification's 4 %, where the CI dc bench's 0.5 uA steps read 3.84 %; a slow ramp of the same circuit read
  4.12 % over 0-5 uA and 7.16 % over 0-10 uA (run build/lead/r_base_ramp). The DC transfer flattened above 8 uA
  (DC Isat 7.8 uA at Vov 0.42 V), and the creep over 72 identical digits was 10.5 %.
- Cause: Mfb's gate was bootstrapped only above 200 kHz (Riso to vgfb, Cboot to fb), so at DC its current is the
  plain triode's k (Vov Vds - n/2 Vds^2); W and Rref were boxed in by the Zt window at ff_cold and the thin oxide at
  ff_hot (the notes above). The 0.5 uA grid read 0.35 points low because the least-squares line of 11 points sits
  differently against the bend.
- Fix: a DC share a = 1/5 of Mfb's drain on its gate (fb_gate: two matched 1 : 4 res_high_po dividers from a
  buffered vgs, one to fb for Mfb, one to the dummy's output for the units and the dummy's Mfb, so the dark gates
  stay equal), I = k [Vov Vds - (n/2 - a) Vds^2]; the OTA sees only a follower's gate (gate_buf). The changed plan
  was reviewed before it was built (design review, R3 and R4). The dc bench now reads a 0.1 uA/us ramp from 0 to
  10 uA at 0.025 uA samples. Mfb's gate lags a ramp through Cboot and flattens the bend a little, so the rate was
  halved until the figure stood: at ss_cold 0.2 / 0.1 / 0.05 uA/us read 2.33 / 2.39 / 2.43 % over 0-5 uA and
  4.30 / 4.42 / 4.48 % over 0-10 uA, smallest rise per 0.25 uA 0.77 / 0.76 / 0.76 of the mean (runs
  build/lead/r_dchalf, r_dcq): halving the bench's 0.1 uA/us moves the linearity figure 0.04 points.

## The follower's bias leg was starved
- Symptom: the DC-point loop gain showed a pole near 0.7 MHz between vgfb and vgs, 8 degrees at 100 kHz
  (diagnostic deck, ss_cold).
- Cause: the 0.5 uA leg was a W 0.5 L 2 mirror of the W 10 L 2 diode; the narrow-width effect raised its Vt,
  the leg gave a fraction of its share, and the dividers took nearly all of what MPfs passed on, leaving the
  follower at tens of nA.
- Fix: the leg at W 2 L 8 (the same W/L ratio, no narrow device): the follower's lag fell to 2 degrees at 100
  kHz and the loop's margin rose from 62 to 68 degrees at ss_cold.

## Start-up read 7 % while the units' divider settled
- Symptom: the startup bench read 7.04 % at ss_cold and 5.45 % at ss_hot (limit 6 %), 2.2 % at tt, with the
  units' divider at 8 MOhm; vgs crept up 40 mV between 14 and 20 us while vgu stood still (run build/lead/r_suw).
- Cause: the compensated divider is not flat: the units' effective gate charge is about 0.25 pF (the string's
  channel follows its gate), not the 0.6 pF of Cox W L, and the resistor's body capacitance dips the ratio near
  300 kHz; the doublet's time constant, (Rgu || Rdu)(Cg + C(vgu)), was 3.7 us. The loop holds vgu, so the tail
  shows in vgs and, through Mfb's own divider, in Mfb's gate.
- Fix: the units' divider at 2 MOhm in all (0.9 us): 2.58 % at ss_cold, 2.40 % at ss_hot (run build/lead/r_suw2).
  Cg stays 2.3 pF, which keeps vgu/vgs within 5 degrees of phase through the loop's crossover (1.0 pF flattened
  the high end but dipped 2 dB at 500 kHz and cost 3 degrees of margin).
- Also found: with the supply still at 0.1-0.2 V the bench's ideal 1 uA photocurrent dragged the input to -0.9 V
  and, through Mfb and the new dividers, every gate node below ground, until ngspice stopped with a timestep too
  small at tt and ss_cold. A photodiode forward-biases there; the bench now carries its junction (input held near
  -0.45 V until the TIA powers up).

## The linearised benches still disagreed with the running circuit
- Symptom: with the pump parked (gate_pump's park input, driven by the bench 0.15 us before its optran ends),
  the noise bench's frozen Zt at 1 MHz reads 5-36 % under the same deck's transient tone dark and up to 59 %
  lit (ff_hot: 11.4 / 7.5 kOhm against 17.7 / 18.2), and Tian's probe finds the tracking loop's crossover at
  11-22 kHz (none at ss_hot) where a DC-point diagnostic with an ideal rail finds 59-283 kHz and the transient
  steps with the pump running overshoot at most 3.6 % (runs build/park_final, build/lead/r_tl3, build/lead/r_ls).
- What was found (ff_hot, lit, run build/lead/r_pdbg): with the pump parked every node's DC level, the pump's
  own and out_stage's internal nodes included, sits within 0.1-1 mV of its average over the running window; the
  ring stops with r0 at vdd, r1 at 0 and r2 at 39 mV, the doubler at rest. Yet the AC gain from out to the
  differential output reads 0.47, flat from 1 kHz to 10 MHz (outp 0.14 of out, outn 0.33), where out_stage's
  block bench at a true DC state reads 1.00, and the core's own Zt at 1 MHz (v(out)/i, 16.0 kOhm) is plausible.
  So the parked pump's DC state is right and the linearisation goes wrong elsewhere: the junction diodes (the
  next note).
- Fix: the junctions written as capacitors (the next note, its last two points); until then the rows
  linear_noise, linear_stability and stability_track stood in signoff/pending, and the noise figures, referred
  through the parked circuit's low gain, read high (safe side).

## The linearisation's error traced to the junction diodes
- Symptom: before the park input, the noise bench's frozen circuit read Zt at 1 MHz 8.7 / 7.6 kOhm (dark / lit) at
  ss_cold against 21.3 / 23.4 kOhm in the ac bench's transient (CI sign-off run), and Tian's tracking margin 91.6
  deg at 561 kHz, where a transient step with the pump running rang with 57 % overshoot and the loop linearised at
  a DC point with an ideal source on the pump's rail (diagnostic) read 17 deg at 1.33 MHz. With the pump parked
  the error stayed (the note above).
- Cause, at ss_cold, from variant decks of the stability and noise benches (build/park_work):
  - Not the pump's nets (revision before gate_buf). With the track probe driven, vpump (0.81 V/V at 100 kHz),
    vpraw, the OTA's tail and mirror, ibn_ota, ibn_pump and ibias (under 1e-7 V/V) carried the same signal with
    the ring frozen mid-edge (r1 1.43 V, r2 1.10 V) as with it parked; Tian read 93 and 92 deg, and 94 deg with an
    ideal source on vpump.
  - The junction diodes. The optran's end and the DC point agreed, outside the pump, on every node voltage to 1 uV
    and on every MOSFET's gm, gds and capacitances to 1 %, yet the tracking loop's gain at 100 kHz read 3.8
    against 15. ngspice's diode (D element) adds its capacitance's integration conductance, 2C/h for the last time
    step h, to the conductance it keeps for the small-signal model, and the small-signal set-up does not replace
    it: after a DC point h plays no part, after optran it does. A lone island junction fed through 100 kOhm: 1e-12
    S after op, 4.4e-5 S after optran. Each of kotia's 19 junctions (the islands on iin, din, rbot and s1-s7,
    out_stage's and gate_buf's wells) so reads 10-40 kOhm to its rail: the string's gain from vgfb to stop fell
    from 1.78 to 0.44 V/V, iin lost photocurrent to vdd, and out_stage's wells on lsp, lsn, sp, sn, nk, outp and
    outn loaded its constant-gm loop and outputs (the AC gain of 0.47 above). With the diodes taken out, the
    optran and the DC point gave the same loop (13.0 deg at 1.45 MHz, before gate_buf). h is what the optran's
    stop leaves, tiny during a ring edge, which is why the frozen figures followed where the ring stopped and
    moved when the optran ended 10-20 ns later (the note "AC around a frozen pump was not repeatable").
  - With the 19 junctions written as capacitors at their bias-point value (16-52 fF, variant netlist), the frozen
    circuit's Zt at 1 MHz read 21.99 kOhm unparked and parked against 21.99 kOhm in transient; Tian's tracking
    margin 65.1 deg at 280 kHz unparked, 65.2 deg at 279 kHz parked and 65.3 deg at 281 kHz at the DC point; noise
    15.5 / 16.1 nA. The ring stopped mid-edge did not reach the signal at this corner. Open: the TIA loop read
    74.2 deg parked against 71.6 deg unparked and at the DC point, with the same operating point but vpump (36 mV
    of droop).
- Fix:
  - gate_pump's park input. Park high holds r2 low through Mpark (5 V nfet, W 0.42 L 0.5, against stage 2's
    starved 4 uA: r2 at 30-40 mV), so r0 rests high, r1 low, u high, pa low, pb high, clka high and clkb low; the
    doubler rests with fa on vpraw through M40 and fb on vdd through M43, and the reservoir and filter hold vpump
    (droop 0.2-0.7 V/us). Park low: 45.752 MHz and vpump 3.1377 V at tt (gate_pump alone, 3 uA load) against
    45.752 MHz and 3.1378 V before; C12 is 0.07 um shorter to take back Mpark's drain (0.7 % on the period). kotia
    ties park to vss.
  - The noise, stability and sweep_noise benches linearise with the pump parked 0.15 us after a timed edge (a
    timer RC from a DC source and a triggered 2 ns edge through 10 kOhm, since only DC sources act during optran)
    and fit the running circuit's Zt at 1 MHz in the same deck; rows linear_noise and linear_stability hold the
    two within 3 %.
  - The junctions written as their bias-point capacitance (cells/junctions.spice): each of the 19 is a plain
    capacitor with the kit's depletion equation and numbers (the pw-DNW and n-well models' cj, mj, pb, cjsw,
    mjsw, php, their tlevc 1 temperature terms and the library's corner multipliers) at the node's reverse bias at
    the typical corner's operating point, its value at 27 C and tc1, tc2 through the equation's values at -40
    and 105 C. Against the kit's own diode at a plain DC point (.ac at 1 MHz, no optran) at tt, ss and ff and at
    -40, 27 and 105 C: within 0.3 % (scratch deck, 27.3 um2 / 22 um island and 116.9 um2 / 48.3 um well at 1.2
    V). Their leakage (under 1 fA) and their forward branch are left out: at the five corners' operating points
    (optran, 16 us) each is reverse biased by 0.8-2.4 V; a forward excursion during power-up was not looked for.
    A first form failed (the note "A temperature-dependent junction capacitor stopped the optran").
  - Result (`signoff sim signoff/kotia.toml noise|stability --corner C`, runs build/jn): linear_noise 0.008-0.072
    % over the five corners dark and lit (noise 15.6 / 16.1 nA at ss_cold, 24.0 / 23.9 nA at ff_hot, 19.0 / 19.2
    nA at tt), linear_stability 0.03 % (ss_cold) and 0.05 % (ss_hot); Tian's tracking margin 65.3 deg at 282 kHz
    (ss_cold) and 59.7 deg at 71 kHz (ss_hot), the TIA loop 75.3 / 75.2 deg, the dummy's 83.8 / 86.4 deg.

## A temperature-dependent junction capacitor stopped the optran
- Symptom: the first cells/junctions.spice, each junction's capacitance written as the kit's equation with
  ngspice's temper inside the capacitor's value, stopped every noise and stability run at the optran's first
  step: "timestep too small; initial timepoint: trouble with node e.xdut.xwell_vgs.ecj#branch" (ss_cold,
  ff_hot, ss_hot; runs build/jn before their rerun).
- Cause: ngspice builds a capacitor whose value holds temper from a controlled source with a branch of its own
  (the "e." prefix of the node), not a plain capacitor; a small deck's .ac read the right value, but the
  transient operating point from all-zero nodes did not start with it.
- Fix: a plain capacitor with its value at 27 C and ngspice's tc1 and tc2 through the same equation at -40 and
  105 C, exact at the three corner temperatures (`show c` lists it as a fixed capacitor). Within 0.3 % of the
  kit's diode at tt, ss and ff, -40, 27 and 105 C.

## The power-up could not be brought to 5 us
- Symptom: from all nodes at 0 with a lighter pump (ring caps x10, flying caps x3, reservoir x3; a scratch stand-in),
  vgb came within 2 mV of its end only 8.2 us (tt), 11.2 us (ss_cold), 13.1 us (ss_hot) and 10.6 us (ff_hot)
  after power-up, vref within 0.5 mV at 6.4 / 9.0 / 8.9 / 4.6 us (runs build/runs/base_settle_*, on a copy of the project).
  The aim was about 5 us at every corner, so that each bench could settle that long.
- Causes, one a corner:
  - At ss_cold and ss_hot the OTA slews at about 0.3 V/us, not the tail's 0.75: with the string still off, stop
    sits at 1.5-1.8 V while the mirror diode's gate pm is vpump less a 1.46-1.58 V Vsg (0.75 V at ss_cold), so the
    input device's drain sits near its source, it starves, and the output gets 1.2-1.8 uA of the 3 uA.
  - Mfb's gate follows vgs through its divider and Cboot with one 0.93 us pole, which also holds the bootstrap:
    while vgs rises, fb falls 0.35 V through Cboot. A shorter time constant brings the creep back (the note
    "Creep across long runs of identical digits").
  - At ff_hot the OTA never slews: the string's gain of 0.3 keeps the loop linear, and vgfb settles with the
    loop's own 1.4-1.8 us time constant (its 59-71 kHz crossover at the hot corners).
- Attempts (settle times of vgfb / vgb / vref in us, tt / ss_cold / ff_hot):
  | attempt | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | none (stand-in pump) | 4.7 / 8.2 / 6.4 | 8.6 / 11.2 / 9.0 | 10.0 / 10.6 / 4.6 |
  | power-on timer (2.1 pF from 0.3 uA, about 5 us) bypassing vref's filter and tying vgb to vgu | 8.4 / 9.9 / 5.3 | 8.2 / 10.5 / 9.4 | 11.8 / 12.2 / 5.5 |
  | the same with the OTA's tail at 5 uA and its mirror W 24 L 8 | 8.0 / 9.9 / 5.0 | 8.4 / 10.7 / 9.5 | 13.5 / 14.1 / 4.8 |
  | the timer's vref bypass alone | 5.1 / 8.2 / 4.1 | 8.6 / 11.2 / 8.8 | 10.0 / 10.6 / 5.1 |
  Tying vgb to vgu loaded the units' compensated divider with Cboot and Mfb's gate (0.6 of vgs at high frequency
  against 0.8 at DC), a doublet in the tracking loop: vgu overshot 50 mV with a 2 us tail. The larger tail pulled
  the stand-in's vpump down 0.25 V and overshot vgfb 34 mV (tt) to 135 mV (ff_hot).
- Not fixed; none of these was taken into the design. The hot corners need a higher tracking crossover, the slow
  corners the OTA's common-mode headroom during power-up, and Mfb's gate a start-up drive that loads neither the
  units' divider nor the bootstrap. The benches instead settle as long as each figure needs (the datasheet's
  power-up table), on a pump that costs less to simulate.

## gate_buf's bias leg stood at 1.96 V on a thin oxide
- Symptom: once the thin-oxide check covered every 1.8 V device on the pumped rail's nets (scripts/oxide_list.tcl),
  the startup bench at ff_cold read 1.959 V across gate_buf's MNf (nfet_01v8), drain nfd to ground, against the
  1.98 V rating (run build/runs/ox_startup_ffc); the hand-kept list had named only the feedback devices and the
  follower, so this was never measured.
- Cause: MNf's drain is nfd, one 5 V PMOS Vsg under vpump, which reaches 3.3 V at the fast corners.
- Fix: a 5 V cascode MNc (nfet_g5v0d10v5, W 2 L 0.5) between nfd and MNf, gate on vdd (a new gate_buf pin):
  MNf's drain sits under vdd - Vt. startup at ff_cold (stand-in pump): largest thin-oxide voltage 1.789 V, now the
  output stage's level shifter during the supply ramp; ratio 0.256 % against 0.259 % (run build/runs/ox2_startup_ffc).
- Then a review found the cascode's source node nfc, a few fF, lifted to 3.38 V (ss_hot), 3.86 V (tt) and 4.12 V
  (ff_cold) for 15-20 ns when the bias current steps on: MNf's channel, forming, draws its charge from that node,
  and nothing holds it (the startup bench's 10 us ramp of supply and bias together did not show it). Fix: Cnc, a 5 x
  5 um MIM (55 fF) from nfc to ground: 0.83 V at tt in the reviewer's run; through the powerup bench's fast start
  (supply and bias up together in 0.1 us) the bias leg peaks at 0.857 V (tt) and 0.994 V (ff_cold) (runs
  build/runs/p5_*), held by the row oxide_bias_leg.

## The well junctions through the power-up, with the kit's diodes (a comparison)
- Question: the 19 well and island junctions are capacitors at their bias point (cells/junctions.spice), which
  cannot conduct; does any forward-bias while the supply and bias ramp from 0 in 10 us (startup bench)?
- Run: the startup bench at the five corners twice, once with each junction subcircuit holding the kit's own
  junction diode (sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor and _ps2nw_noresistor, area in um2 and pj
  in um, the same corner multipliers; their capacitance within 0.3 % of the capacitors' at 1.15-1.36 V reverse at
  tt, ss_cold, ff_hot), once with the capacitors, saving every junction's two nodes (scratch decks in a
  copy, runs build/runs/wells_diode, wells_cap; the revision with gate_buf's cascode, today's 45 MHz pump).
- Result: 17 of the 19 stay reverse biased through the whole 20 us at every corner (the closest to zero bias
  after 2 us: the string's islands, 0.08-0.10 V reverse, 7-9 us in). gate_buf's follower well on vgs goes 0.131 V
  forward at ff_cold (0.112 at ss_cold, 0.050 at tt, 0.001 at the hot corners) and its fdr well 12 mV, for about 4
  us: at -40 C the photodiode holds iin near -0.63 V until the TIA powers up, out follows it through Mfb, and
  fb_gate's dividers pull vgs to a third of the way from outd to out while vpump is still near 0. The largest
  conducted current (diode current less its charging current) is 0.15 pA. startup with diodes against capacitors:
  1.2582 / 1.2582 % (tt), 2.587 / 2.583 (ss_cold), 2.364 / 2.334 (ss_hot), 0.247 / 0.253 (ff_cold), 1.003 / 1.004
  (ff_hot); oxide the same within 1 mV. No junction conducts; the capacitors stand.

## The 45 MHz pump set the simulator's step everywhere
- Symptom: the ratio bench at tt took 48 s, 94,756 Newton iterations, most of them in its 12 us settling transient
  (about 7,000 a simulated us); every bench runs the pump, and the sign-off run cost about 34,600 CPU-seconds.
- Cause: gate_pump's ring ran at 38-50 MHz, and each of its edges forces a few small time steps.
- Fix: the ring's capacitors from 2 x 2 to 6.3 x 6.3 um (4.6-8.3 MHz over the corners, 6.9 MHz at tt); the flying
  capacitors four times larger (4 pF each) and the filter resistor Rf from 98 to 20 kOhm, so the pump is stiffer at a
  tenth of the clock; the benches' settling optrans at a 5 ns step cap. The ratio bench at tt: 17,420 iterations
  (5 ns cap) against 94,756, err_pct 0.0519 % against 0.0771 % (runs before_ratio_tt, ratio_cap5 on a copy). MIM in
  the pump 5,927 um2 against 2,916.
- Met on the way, each fixed in this design:
  - A stiffer doubler lifts vpump with 2 vdd at every corner: at ff_cold it would have put gate_buf's bias leg
    (nfd, a Vsg under vpump) at 2.36 V, and the ss_hot and ff_cold rails cannot be moved apart by sizing alone.
    Mclamp (5 V PMOS W 144 L 8, nf 8, gate on vdd) holds vpump at vdd + Vsg: 2.69 V at ss_hot (2.51 V before, so
    gate_buf keeps 0.41 V of headroom there, 0.24 V before), 2.86 V ss_cold, 2.98 V tt, 3.25 V ff_cold, 3.08 V
    ff_hot. With W 72 ss_hot had 2.74 V but ff_hot 1.945 V on the bias leg; since then gate_buf's cascode holds that
    leg under vdd anyway (the note "gate_buf's bias leg stood at 1.96 V on a thin oxide"). A review then showed W
    144 too strong at ff, 105 C and 1.62 V (a point between the locked corners): vpump 2.65 V against vgs 2.42 V, the
    tracking loop unsettled and loop_steps failing there; the clamp is now W 36 L 8 (vpump 2.80 V at ss_hot, 3.38 V
    at ff_cold; runs build/runs/t_pump_tone_*), with rows at that point (loop_steps_track_low_supply,
    loop_steps_dummy_low_supply).
  - At ss_hot vpump sits 30-40 mV low until about 3.7 us: while the OTA slews Cc it draws its tail twice through
    about 13 kOhm of pump output. Not fixed in the pump (it would need four times the flying capacitance); the
    TIA's own settling is longer anyway (the note "The power-up could not be brought to 5 us").
  - vpump carries 10-23 mV p-p of ripple at the slower clock (0.5-1.5 mV before); Cboot and the dividers keep it
    off Mfb's gate (16-56 uV at vgb) and the output's tone is 0.7-2.6 uV p-p at every corner, dark and lit (row
    pump_tone, 100 uV; a reservoir and filter twice as large halved the ripple and left the tone the same).
  - The first tone runs read 0.36-0.9 mV: after 6 us vgfb and vgb still curve, which a window's linear trend does
    not remove. The pump_tone bench settles 12 us dark and 16 us lit; twice that moved the tone at most 2.4 uV
    (ss_cold, lit), so the figure is good to a few uV.
  - Scratch decks run by plain ngspice read err_pct 0.52 % against signoff's 0.077 %: they lacked
    signoff's start-up settings (ngbehavior=hsa); runs made with them agree with signoff's.

## The ten-tone ac bench read Zt low and a peaking that was not there
- Symptom: on one netlist, the ac bench's ten simultaneous 0.2 uA tones read Zt at 1 MHz 1.6-2.2 % under every
  other reading (15.96 against 16.31-16.33 kOhm at ff_cold), which raised its bandwidth and gave 0.14 dB of peaking
  at ff_cold, just 20 log(16.22 / 15.96) of the 50 MHz tone over the low 1 MHz one (runs old_ac_ff_cold,
  oldone_ac_ff_cold, new3_ac_ff_cold).
- Cause: 2 uA peak of tones at once; the same deck with the 1 MHz tone alone agrees with the .ac.
- Fix: Zt, bandwidth and peaking from an .ac of the parked circuit at 100 points a decade, confirmed in the same
  deck by the running circuit's tones at 1 MHz and at the whole MHz nearest the -3 dB frequency (rows linear_ac_zt
  and linear_ac_bw, 3 %); the tone fit is scripts/tone_fit.tcl, shared with noise and stability.
- Also: the dark .ac at Mfb's Vds = 0 read 4.2 % under the running circuit at the -3 dB tone (ss_hot), since BSIM4
  differs on the two sides of Vds = 0 and an .ac takes one while a tone swings across both; the dark figure is the
  mean of .ac runs at 1 nA of light either way (0.06 % afterwards).

## A ramp up and down did not cancel the dc bench's lag
- Symptom: a 0-10-0 uA ramp averaged at equal current read the 0-5 uA linearity 0.58 points (1 uA/us) and 0.19
  points (0.5 uA/us) above the 0.1 uA/us ramp's 2.39 % at ss_cold (runs new_dc_ss_cold, dc_r05_ss_cold on a copy).
- Cause: the up-down difference grows from 1 mV at 1 uA to 30 mV at 8-9 uA, near Mfb's DC saturation: the lag is
  not odd in the ramp's rate.
- Fix: one ramp at 0.2 uA/us (51 us of transient against 101): 2.333 / 4.296 % at ss_cold against 2.391 / 4.416
  (0-5 / 0-10 uA) on the same netlist, within a tenth of each row's margin, and on the optimistic side by the
  earlier rates' trend (0.2 / 0.1 / 0.05 uA/us read 2.33 / 2.39 / 2.43 %).
- Also tried: both TIA loops' Tian probes driven in one pair of AC runs read 79.2 and 74.7 degrees at ff_cold
  against 76.0 and 79.8 apart; the loops couple, so each keeps its pair. The tracking loop's cut drives only
  gate_buf's gate, so its voltage run alone is its loop gain (within 0.17 degrees of Tian's pair).

## The TIA loop steps read nothing with the slower pump
- Symptom: loop_steps printed tia_overshoot_pct and dummy_overshoot_pct empty at ss_hot, tt and ss_cold (runs
  build/runs/x_loop_steps_*), where the tracking loop's figures came out.
- Cause: their settled line is fitted over whole pump periods within 150 ns after the step; a 6 MHz period is 165
  ns, so the window held none and the fit divided by zero.
- Fix: one period, or 150 ns as it is where a period is longer; the residual from the line (floor_pct) is under
  0.01 % of the step at out and 0.35-1.0 % at outd, the dummy's pump ripple. Also: 8 us of settling left the tracking
  loop drifting 6 %/us of its step at ss_hot, which the bench reads as failed; it settles 12 us (24 us moved every
  overshoot under 0.7 points).

## The model read half its Zt through the new ac deck
- Symptom: the model bench's run of the model through the ac bench's deck read Zt 9.68 kOhm dark and 1.89 kOhm lit at
  tt, where the model's own .ac at a DC point reads 19.98 and 20.61 (run build/runs/v1_model_tt).
- Cause: the new ac deck takes the .ac after an optran, and ngspice keeps the integration conductance of the model's
  ddt() terms in the AC, as it does a diode's (the note "The linearisation's error traced to the junction diodes");
  the transistors' charges are not upset (rows linear_ac_zt and linear_ac_bw hold the .ac to the tones).
- Fix: the model bench reads the model's bandwidth from its own .ac at a DC point on the ac bench's grid (100 points
  a decade, 100 kHz-1 GHz, from its 1 MHz point) and no longer runs the model through the ac deck.

## The ratio at 8 us of settling
- Symptom: with the lighter pump, the ratio bench read 2.06 % at ss_hot after 8 us of settling, 0.80 % after 12
  and 0.75 % after 24 (runs build/runs/ratio_s8/s12/s24_ss_hot).
- Cause: at ss_hot Mfb's gate comes within 2 mV of its end only about 11.3 us after power-up (a settle run on a copy
  of the reworked pump), with the tracking loop's 71-76 kHz crossover there.
- Fix: none to the circuit (the note "The power-up could not be brought to 5 us"); the ratio bench settles 12 us.

## Tian's tracking margin at ss_hot read 59.7 degrees around the parked pump (traced)
- Symptom: the stability bench's Tian probe, linearised with the pump parked, read the tracking loop's margin 59.7
  degrees at 71 kHz at ss_hot (CI sign-off run of the 45 MHz pump), where a step with the pump running overshot
  1.0 % (about 70 degrees for a second-order loop) and a DC-point diagnostic with an ideal rail in the pump's place
  (a scratch deck) read 78.4.
- Cause: the parked rail. Parked, the old pump's raw rail had no DC path but its bleeder, so vpump looked into
  the reservoir through Rf, 98 kOhm; at ss_hot gate_buf's current source had only 0.23 V of headroom under vpump,
  so vgs, and through the dividers the units' gate, moved with the rail's own RC inside the loop's band. The
  running pump's rail is stiffer (its switched-capacitor output), which is why the step and the diagnostic agreed.
- Fix: none was aimed at it; the pump's rework removed it. With Rf at 20 kOhm, the clamp on the rail and 0.41 V of
  headroom (0.52 V since the clamp went to W 36), Tian reads 78.6 degrees at 74.6 kHz at ss_hot (runs build/runs/x_stability_a/b_ss_hot), with the
  step and the diagnostic; the five corners read 65.7-79.6 degrees (CI sign-off run, row stability_track), and the
  65-degree aim is met at every corner. The part played by each of the two changes (the rail's impedance, the
  headroom) was not separated.

## The pump's tone through a real supply
- Symptom: the pump_tone rows, on the benches' ideal supply, read 1-5 uV p-p; a reviewer's run with the supply
  through 1 nH and 0.5 Ohm (a bond wire, no on-chip decoupling) read 151-154 uV at ff_hot (the clamp at W 144),
  and a rerun of this revision 161 / 160 uV dark / lit, over the rows' 100 uV (runs q_pt_lsup in a copy).
- Cause: the pump's supply current. Its clock drivers switch the 4 pF flying capacitors with fast edges; through
  the supply's impedance those edges appear on vdd (4.3 mV p-p at ff_hot) and reach the output through every
  block. 20 pF and 100 pF of ideal decoupling on the chip's vdd cut vdd's ripple to 1.2 and 0.56 mV but left the
  tone at 201-247 and 160-174 uV (runs q_pt_dec20p, q_pt_dec100p): the fast part of the edges, not vdd's ripple at
  the clock, carries it.
- Traced at the 2.4-4.3 MHz clock (runs in a copy of the project, bond wire in the bench fixture): still 161 / 165
  uV dark / lit at ff_hot (ptsup_ff_hot), 60 / 48 at ss_hot; with the pump alone on an ideal supply of its own and
  everything else through the bond wire, 4.7 uV (ptsup_sep_ff_hot): the pump's own supply current is the whole path.
  It draws 48 uA at ff_hot.
- Fix: an RC filter inside gate_pump, RPF (res_high_po W 1.41 L 3.2, 1.0 kOhm) from the pin to a rail of its own for
  the ring, its drivers and the doubler, and CPF (5 pF MIM, two 35 x 35 um; now three 28.6 x 28.6 um, since the kit's MIM generator stops at 30 um) on that rail; Mclamp's gate stays on the
  pin. Through the bond wire the tone reads 8-21 uV at tt, ss_cold, ss_hot and ff_hot and 29 / 33 uV at ff_cold
  (the new bench pump_supply, runs pf_ps_*, psup_ff_cold), and on the ideal supply 2-4 uV as before (pt_ff_hot,
  pf_pt_ffc). Sizes, with ideal R and C first at ff_hot: 1 kOhm and 20 pF 7.7 uV, 1 kOhm and 5 pF 20.4, 300 Ohm and
  20 pF 18.7, 1 kOhm and 3 pF 37 at ff_cold, 500 Ohm and 10 pF 26 at ff_cold (runs rc_*, rcb_*): the RC product
  sets it; 1 kOhm keeps the MIM at 2,450 um2. The cost: the rail sits 25-46 mV under vdd, so vpump is about 20-40 mV
  lower and gate_buf's headroom at ss_hot 0.471 V (oppoint, pf_op; 0.52 before); the tracking and dummy loops at ff,
  105 C, 1.62 V step 0 % and 0.22 % (pf_ls_lowsup), startup 2.43 % at ss_cold, oxide_bias_leg 1.154 V at ff_hot;
  the ratio deck at tt 10,354 Newton iterations against 10,738 without it (probe runs of pf_ratio_tt and
  base_ratio_tt). The bench's ground stays ideal: a bond wire on vss as well is not modelled.

## A fast start with light present, or with the bias late
- Symptom: the powerup bench with its supply up in 0.1 us and 1 uA of light from the start read 2.078 V across the
  input stage's PMOS load M3 (vdd to out) at ff_cold and 2.054 V at ff_hot (runs build/runs/p2_*); with the
  light from 0.5 us but the bias current 0.1 us after the supply, 1.98006 V across the output stage's level
  shifter (vdd to lsn) at ff_cold (runs p3_*).
- Cause: light before the supply is up forward-biases the photodiode (the input near -0.45 to -0.63 V) and Mfb
  drags out below ground while vdd is already at 1.98 V; with the bias late, the level shifter's source stands at
  ground, so the device holds the whole supply and a few tens of uV of coupling.
- Fix: the powerup bench (its thin-oxide list printed, no row; row oxide_bias_leg holds gate_buf's bias leg) brings
  the supply and the bias up together in 0.1 us with the light from 0.5 us; the startup bench's 10 us ramp holds the
  light from the start (row oxide_startup). A supply that rises in well under a microsecond with light on the
  photodiode is outside what the rows cover: the datasheet says so.

## Every row before and after the simulation-cost rework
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

## Stepped gain control: the first build
The word g1n..g7n (active low) switches seven feedback shunts across Mfb, on a gate line of their own (vgl), and
raises the core's and the dummy's load from step 4. Step s's Zt is 2^-s of the top step's, 20 kOhm to 156 Ohm.
Runs named below are `signoff sim` runs of this build's circuit or of block benches on copies of the project (folders not kept).

### The shunt unit, on Mfb's gate, did not track Mfb (device bench, gain_unit)
- Symptom: a short triode unit's conductance per W/L against Mfb's (W 1.45 L 5), at the Vgs where Mfb reads its
  corner's Rf, moved -6.3/+4.5 % over the five corners at L 1, -13/+11 % at L 0.5, -4.2/+3.2 % at L 2.
- Cause: a short lvt unit acts like Mfb with a Vt 0.07 V (L 1) to 0.12 V (L 0.5) higher, a nearly fixed offset that
  weighs most at ss_cold's small overdrive.
- Fix: the shunts' own line at 8/9 of the divider (Vgs 10/9 of Mfb's) cancels it: W 1.45 units at L 0.7-0.8 hold
  within -1.2/+0.8 % at every corner, W 1.0 at L 0.9 within -2.5/+1.7 %; one unit's mismatch sigma 0.9-1.3 % (12
  samples at ss_cold, Mfb's own draw included). The cost: the shunts' Vgs reaches 1.66 V dark at ff_hot.

| unit | gate | tt | spread over the five corners |
|---|---|---|---|
| L 0.5, W 1.45 | Mfb's Vgs | 0.808 | -13.4 / +10.8 % |
| L 1, W 1.45 | Mfb's Vgs | 0.898 | -6.3 / +4.5 % |
| L 2, W 1.45 | Mfb's Vgs | 0.971 | -4.2 / +3.2 % |
| L 0.5-2, W 0.42 | Mfb's Vgs | 0.75-0.87 | -14 to -20 / +14 to +18 % |
| L 0.7, W 1.45 | 10/9 line | 1.005 | -1.2 / +0.8 % |
| L 0.8, W 1.45 | 10/9 line | 1.024 | -0.3 / +0.2 % |
| L 0.9, W 1.0 | 10/9 line | 1.002 | -2.5 / +1.7 % |

### Off shunts loaded the top step
- Symptom: the first shunts (L 1-1.6) took the top step's bandwidth on the block fixture at tt from about 178 to
  150 MHz (two tones of the running fixture; its .ac read 193 / 150) and added 3 nA of noise.
- Cause: an off gate at vss loads the input by its depletion capacitance (about 3.5 fF/um2), and the area per
  conductance grows as L squared; the off shunts' fb-side junctions add 6-10 fF between in and fb.
- Fix: the shorter units on the 10/9 line (C(in, fb) 7.6 fF, C(in, off gates) 66 fF at tt, from 12.5 and 148), and
  the drawn Cf trimmed from 3 x 3 to 2 x 2 um (tia_core still passes DRC and LVS). Still open: the noise of the
  whole TIA's top step against today's, 1.8 nA higher at ff_hot, from the off gates' 82-101 fF on the input
  (pending gain_top_vs_today).

### The middle steps peaked
- Symptom: steps 2 and 3 (5 and 2.5 kOhm) peaked 0.7 and 1.3 dB at every corner.
- Cause: the review's G3: at Rf near 3 kOhm the loop is least damped.
- Fix: a 40 fF MIM from fb, switched to the input from step 2 (now by an lvt NMOS gated by shunt 2's gate, see below);
  steps 1-4 then peak at most 0.39 dB (block fixture, tt).

### The raised load starved the cascode at ff_hot
- Symptom: with the load x4 from step 4, ff_hot's steps 4-7 lost 2.5-10.7 dB and ss_cold's step 7 read +2.3 dB.
- Cause: M2 at four times the current takes more Vgs from a fixed vcas: M1's drain fell to 86 mV at ff_hot, M1 went
  into triode, and its 1/gm1 term (Zt = Rf - 1/gm1) rose to 280-410 Ohm.
- Fix: MVC, a PMOS on the load's gate line, puts 10 uA more into bias_gen's vcas diode at steps 4-7 (vcas up about
  0.17 V). With the real shunts that left step 7 at -1.96 dB at ff_hot; W 2 (20 uA) gave -1.29, W 3 (30 uA) -0.81
  dB, with ss_cold at +0.65 then +0.90 (runs gs2-gs5). Shunts 4-7 were resized on that load (shunt 7 six fingers
  at L 0.837), which centres step 7 between +0.85 dB (ss_cold) and -0.87 dB (ff_hot) (run gs7).
- Left: the 1/gm1 term's spread over the corners (about 40-70 Ohm against step 7's 156 Ohm) uses nearly all of step
  7's +-1 dB; 12 mismatch samples at ss_cold reach 0.96 dB (run gs7_mc). More gm1 at steps 6-7 is the next step.

### The plan's gate drivers cost three times the whole TIA's simulation
- Symptom: the first drivers (precharge from a copy of the line, break-before-make, two level shifters on vpump and
  an RC delay a channel: 27 MOS a channel, 189 in all) made a short transient of the whole TIA 2.9 times longer in
  device evaluation (4.8 to 13.7 s) at the same iterations; every bench of the TIA pays that.
- On the way the drivers themselves met: a 0.4 us precharge too short for shunt 7 (the line dipped 21 mV and was
  still 6 mV out 3 us later); a W 4 precharge pass that injected 2 mV as it closed; level shifters that fought for
  200-480 fC a switch; a precharge that came on before the pull-down let go.
- Fix: two 5 V devices a channel, a PMOS pass from vgl and an NMOS pull-down, both gated by the word pin, which is
  active low for it: the PMOS is off at vdd because vgl - vdd is at most 0.33 V against a |Vt| near 1 V. Nothing on
  the pumped rail. No precharge: a gate takes its charge from the line, which dips 25-76 mV when a shunt joins it
  and comes back with the line's own time constant, about 1 us (walk, every corner).
- Tried and dropped: ngspice's bypass option halved a short transient's time, but moved the ac bench's running
  tones near -3 dB by 3.5-6 % against the .ac (row linear_ac_bw missed at tt), and the ratio's figure by 0.04 points.

### Shunts switched at their source instead of their gate (reviewed, dropped)
- The idea: always-biased shunts on an unswitched line, each joined to the input by a series switch at vdd, so no
  driver at all. Two reviewers with no part in it showed, by device runs, that at ss_cold and 1.62 V the switch's
  overdrive is about 0.1 V (body effect, the input at 0.72-0.80 V): its on-resistance is 3-7 times that at tt,
  step 7 reads +4.8 to +5.3 dB and the 6-to-7 drop falls to about 1 dB, and at 1.5 x full scale the switch
  saturates. A switch wide enough puts about 1 pF on the input (design review, the gain control's first table).

### The damping switch's gate oxide at 1.99 V
- Symptom: the walk's thin-oxide check read 1.985 V at ff_cold and 1.989 V at ff_hot, g2n to the damping switch's
  n-well (runs gw3_ff_cold, gw3_ff_hot).
- Cause: its n-well was on vdd (1.98 V), and the word pin's undershoot as the shunts' gates swing (through the
  drivers' gate-drain charge) took g2n about 9 mV under vss.
- Fix: first its n-well on fb, its own source (its gate then saw at most vdd - fb); but that put the switch's
  junctions in series with Cdamp between in and fb, 7.1 fF (design review, D3), 8 % of the top step's bandwidth.
  Then an lvt NMOS on the input side, in Mfb's island (body on in), gated by shunt 2's gate, which is at the line's
  level from step 2 and at vss before: its gate sees the shunts' own Vgs, it needs no inverter, and off only its
  0.6 um2 drain junction is left in series with Cdamp. The top step's lit bandwidth at ss_hot came back from 110.3 to
  125.3 MHz with Cf at 2 um (runs g3_*).

### The tracking loop re-centres after the load switches
- Symptom: in the walk at tt, steps 4-7 read Zt 2.9-6.2 % off the block fixture's, and the offset reached 18 mV at
  step 4 (run gw1_tt, 1.5 us a step).
- Cause: the raised load lifts the input 70-100 mV; Mfb's gate follows at once through Cboot, then relaxes to its
  divider's share, and the tracking loop re-centres vgs over 5-10 us (longest at ss_hot).
- Fix: the walk stays 6 us at step 4 and 5 us after the load goes off; every step then reads within 1.9 % of the
  fixture and the offset stays under 4.4 mV (runs gw3_*).

### gate_buf's follower current
- The shunts' line draws 0.2-0.3 uA from vgs, beside fb_gate's 0.9-1.4 uA: gate_buf's current source MPfs (2 uA)
  would have left its follower 0.3 uA at ff_hot. MPfs is now 2.5 uA (W 10).

### The canceller's first cut latched (not in the TIA)
- Symptom: on its block fixture, at ff_hot (steps 6 and 7) and ff_cold (dark, step 7), the DC solve found a second
  state with the canceller pushing over 2 mA into the input, the input at 1.4-1.6 V and out 85-208 mV above vref.
- Cause: once it over-cancels, M1 goes into triode, in and out rise together and the error's sign inverts, so the
  servo pushes harder.
- Not fixed: its sensing is to be reworked (the mean of out - in, or a hard current limit); steps 6-7 are judged
  dark only until then. On the way: an off L 0.15 PMOS cascode leaked 436 nA into the input at ff_hot (fixed at L
  0.35: 0.01 nA), and the canceller saturated at ss_cold until its output device grew to W 360.

### The shunts' line slowed the tracking loop's settling
- Symptom: the CI run of a9374b0 failed loop_steps_track at ss_hot and loop_steps_track_low_supply (ff, 105 C,
  1.62 V): 12 us after power-up the tracking loop still drifted 4.5 and 8.3 %/us of its 20 mV test step (the bench
  reads more than 2 as not settled). The same run failed oxide_bias_leg at ff_hot (1.99 V) and model_bw (28-36 %).
- Cause: four things, found one at a time on scratch copies at ss_hot and ff, 105 C, 1.62 V. The load's gate line
  went to vdd through its 1 MOhm slewing resistor, so at power-up the raised loads started on (oxide_bias_leg back
  to 1.15 V once the pull-up went straight to lg). The shunts' line on vgs: without shunt_gate the drift read 0.50
  %/us, with a 20 fF Cboot 0.31, with the full 1.2 pF 2.4-2.6; gate_buf's follower current: with MPfs at 2 uA the
  drift read 36 %/us, at 2.5 uA 2.4, at 3.5 uA 0.50 (ss_hot); and at ff, 105 C, 1.62 V the off passes' leakage
  (3.6 %/us with them at L 0.5, 2.2 at L 2, 1.6 with no drivers). The model's block runs had no gain cells.
- Fix: the load's pull-up straight onto its gate line; MPfs 3.5 uA; loop_steps settles 16 us (0.68 %/us at ff,
  105 C, 1.62 V, 0.06 at ss_hot; runs lsf16, lss16); the model's core run carries the gain cells at the top step
  (model_bw 1.32 % at ss_hot, 1.01 % at ff_cold, runs m1_*).
- Tried and dropped: the passes at L 2 cut their leakage (2.2 %/us at 12 us), but their on-resistance (about 0.3
  MOhm) cut the shunts' gates off the line above 10 MHz, and the CI run of e6728fc read the middle steps at mean
  light peaking 1.01-1.29 dB at ss_cold (gain_peaking missed); back at L 0.5 they peak 0.69 dB (run gs9_ss_cold).

### The block fixture's dark bandwidth read over its tone
- Symptom: a tone of the fixture's own transient near each step's -3 dB frequency, from the same DC point, read the
  dark states' Zt there 3.5-5.6 % under the .ac's (steps 0-6 at tt; the lit states within 0.06-3.5 %; run gtone_tt).
- Cause: in the dark Mfb and the on shunts sit at Vds = 0, where BSIM4's small-signal response differs on the two
  sides and an .ac takes one of them (which one, the solver's pivoting decides: the same trap the TIA's ac bench
  met). A tone swings across both.
- Fix: the dark state is the mean of .ac runs at 1 nA of light either way, as in the ac bench. The dark bandwidths
  fell 1-4 % (the top step's 177.5 to 169.9 MHz at tt) and every tone now agrees within 0.85 % (run gtone2_tt);
  the tone stays in the bench as row gain_bw_confirm.

### Simulation cost: the optran's step cap and the integration tolerance
- The benches of the running TIA spend about 93 % of a run in the optran (the ratio deck at tt: 15.8 of 17.0 s).
- Its step cap from 5 to 10 ns: 13.6 against 16.6 s at ss_hot, 14.0 against 17.0 at tt; 7 and 14 ns took about
  the same. Every bench at ss_hot moved within its own noise (Zt, bw, noise, ratio under 0.01 %, the walk's
  figures 0.4-0.5 % of themselves, the pump's tone 1.3 to 2.3 uV against its 100 uV, the dummy's loop overshoot
  1.82 to 1.53 %; runs o10_*_ss_hot against the CI run of c86e672). Kept.
- Tried and dropped: the integration tolerance trtol from 7 to 15 took a further 29 % off the ratio deck (30 for
  38 %), but moved Tian's margins of the frozen circuit 4.1 and 3.4 degrees (stability_tia 70.9 to 66.8 at
  ss_hot) and the dummy's overshoot 30 % of itself (runs t15_*_ss_hot, since deleted): the state the optran leaves
  is then a different one.

### The middle steps' duty-cycle distortion at ss_cold (stepped PRBS)
- Symptom: PRBS7 at 1.5 x full scale at ss_cold read DCD 7.44 % UI at step 4 and 7.72 % at step 5 (6.57 % at step 6)
  against 5; steps 1-3 there 3.9-4.3 %, every step at ff_hot under 1.4 %. The ones' falling edge comes about 1 ns
  late, and each one dips and recovers over about 20 ns (runs gp4_ssc_o12_c100, gp5_ssc_o12_c100, gp6_ssc).
- Cause (diagnostic runs diag3b_ssc, diag4b_ssc; confirmed by changes on a copy, step 4 at ss_cold): out_stage's
  p-side tail falls to 43 mV of Vsd on the ones at step 4, against 67 mV at step 3 (0.18 and 0.24 V dark): from step
  4 the raised load lifts the input 66 mV, and 1.5 x puts 0.44 V across the feedback, so out reaches 1.21 V on 1.62
  V, the p-side pair device nearly cuts off, its tail's current collapses and the output clips flat, which moves the
  crossings. out_stage alone on a supply 0.05, 0.10 and 0.20 V higher read DCD 5.39, 4.07 and 3.16 % against 7.44
  (runs vout005_, vout01_, vout02_gp4_ssc); holding the tails' shared gate line still with 200 pF took only 0.7
  points off (d1cap_gp4_ssc), a bias line a tail 0.14 (d2split_gp4_ssc). Ruled out before: the shunts' overdrive
  (dark Vgs 1.046 and 1.044 V at steps 3 and 4) and the load's gate line (6 mV).
- Fix: out_stage's pair MPP, MPN from L 0.5 to 0.3 (W 90, nf 20): the short channel's lower |Vt| gives the tails 0.20
  V over Vdsat at ss_cold in the dark (0.13 before), and the drain keeps 0.55 V in saturation at ff_hot; RS from 1.10
  to 1.21 kOhm so that R_s + 2/gm stays at 1.93 kOhm (1.96) and the stage as linear; RLP, RLN 8.66 to 8.70 um to
  re-centre the gain. DCD at ss_cold, 1.5 x: step 4 3.47 %, step 5 3.26, step 6 2.70, steps 1-3 1.9-2.2 (runs
  fix_gp*_ssc on a copy); ff_hot 0.20-0.96. The cost: out_stage's noise at ss_hot 194.8 uV (190.8; row 200), the top
  step's 0.07 nA more (25.85 nA at ff_hot), the large-signal ratio at ss_cold 0.980 (0.990), lit Zt at ss_cold 1.8 %
  lower; stage gain 0.994-1.006 over the corners (fix_og_*), no devices added (prbs at tt: 76,512 iterations against
  77,440).
- Tried and dropped: an lvt pair (DCD 2.62 %) left the saturation at ff_hot (gain 0.64), and with its n-well on vdd
  the gain spanned 0.81-0.90 and its noise 209 uV at ss_hot (lvt_og_*, e3_og_*); an L 0.15 svt pair (W 27): gain
  0.70-0.84, 207-209 uV (v1_og_*); L 0.25 at W 135 with R_s unchanged cut the low side off sooner (large-signal
  ratio 0.963 at ss_cold), and with R_s raised read DCD 2.56 / 2.33 % at steps 4 / 5 but 196.4 uV of noise; L 0.35
  left step 4 at 4.48 % (va2_*, vc_*, ve_*).

### The lowest step's overload
- Symptom: step 7 takes 1 mA p-p at every corner (0 errors, DCD 1.0-1.6 %); at 1.5, 2 and 3 mA the output is
  dead (64-68 errors) at every corner and the thin oxide reaches 1.80-2.25, 2.32-2.86 and 2.55-2.90 V
  (make gain-overload).
- Cause: M1's dark current at step 7 is about 1.36 mA, so a peak of light over it cuts M1 off on the ones; even
  with the mean cancelled, +-1.5 mA around it is over M1's current, so the 3 mA aim also needs more of it.
- With the canceller in (make gain-overload on 0e229fc's circuit, run build/gain-overload in a clone): 2 mA p-p is
  taken at every corner (0 errors, DCD 1.9-3.2 %, M1's least current 108-275 uA), 3 mA at none (64 errors, thin
  oxide 2.77-2.91 V). The 3 mA aim still needs more of M1's current at step 7; not tried.

### The stepped PRBS bench's settling
- A 4 us optran read the ff_hot oxide peak 0.14 V low and the ss_cold DCD 4.7 points high (step 5 at 1.5 x);
  12 us is within 0.01 points and 0.6 mV of 24 us (runs gp5_*_o4/o8/o12/o16/o24).

### The overload clamps, first attempt (not in the TIA)
- Built on a copy: two detectors (an lvt device sensing Mfb's Vds against its own Vt with a 0.12 uA pull-up, and a
  small copy of M1 that sees the input fall about 50 mV), a NAND on vdd, and an lvt W 8 device that shunts fb to
  the input when either fires.
- Symptom: at -8 dBm (230 uA p-p) at the top step Mfb's gate-source still reached 2.11 V at ff_hot and 2.08 at
  ss_hot (3.71 V with no clamp), and the clamp's own logic 2.09 V at ff_cold and 1.979 V in the ordinary PRBS at
  ff_hot; the top step lost 6-9 % of its bandwidth and gained 0.3-0.6 nA of noise, and the ac bench's tone check
  missed at ff_hot (4.69 % against 3). The bits at 10 uA p-p after the strong light were all right.
- Cause: the detectors fire 0.4-0.5 ns into the first strong edge while Mfb's Vgs climbs about 0.85 V/ns, and at the
  hot corners Mfb's dark Vgs (1.3-1.5 V) leaves only 0.48-0.68 V for the input's fall plus Vds; the logic stands
  the whole supply and fb's edge kicks the clamp's gate past the rails; 3-4 fF of clamp from fb to the input.
- Not taken into the TIA; a second attempt is under way (a detector with a standing current, 5 V devices where a
  node swings past a rail, the clamp on the gate lines rather than across fb and the input).
- On the way: two light sources of one name in one subcircuit stopped ngspice ("device already exists"), each now in
  its own; the kit's continuous pfet_01v8 model ends at L 20.2 um (a 24 um pull-up had none).

### The overload clamps, second and third attempts (not in the TIA)
- Built on a copy: a five-transistor comparator (lvt pair in its own p-well, 360 uA standing tail) comparing fb
  with a reference, at DC the dummy's output plus 20 uA through a poly resistor of Rref's kind (so the trip, 1.15-1.34
  x full scale, tracks Rf), above about 4 MHz the input through 32 fF; when it trips a PMOS sources current from vdd
  into the input. Nothing hangs between fb and the input.
- Attempt 2, an svt PMOS clamp device: -8 dBm at the top step held every thin oxide at or under 1.98 V at all five
  corners (Mfb 1.38-1.93 V; the worst device out_stage's level shifter, 1.967 V at ff_cold, from the output's
  undershoot when the clamp lets go) and every bit at 10 uA p-p right after it; but at ff_hot the top step's Zt fell
  9 % dark and 37 % lit: the clamp device (L 0.15, 1.4 V across it at 105 C) leaked 0.6 uA into the input, its gate
  0.07-0.12 V under vdd because about 30 % of the tail stays on the wrong side of the pair in the dark.
- Attempt 3, the same with an hvt PMOS: the leak fell to 3 nA, but the device is slower (Mfb 2.005 V at ff_hot) and
  it still opened with light: the 10 uA PRBS's swing at ff_hot fell from 191 to 140 mV, linear_ac_bw read 5.15 %.
- Cause common to both: the comparator's output is not held at vdd below its threshold at ff_hot.
- On the way: a comparator on the dummy's output alone missed the input's 0.15-0.17 V fall before out rails
  (2.21 V); a narrow mirror of vbp carried 27 % less at ss_hot, so the trip did not track (fixed with vbp's own
  geometry); a resistor in the pair's source squeezed its tail to 45 mV (dropped); W 4 for the clamp device let
  out keep rising at ss_hot (W 8); a 0.5 mA ceiling on the clamp's current cut the release undershoot but cost
  ss_hot 0.15 V.
- Next: a comparator whose output is held at vdd below its threshold (a hysteretic or current-starved latch); the
  bench, benches/overload.sp with `make overload`, records the unclamped TIA (Mfb 3.71 V at ff_hot, run
  ovl_ff_hot).

### The overload clamps, fourth attempt: the input's fall and a switch from fb to the input (not in the TIA)
Runs named are `signoff sim` runs, and copies of their decks, on a copy of the project at b39eada with the clamp wired in.
- Plain device clamps first, ruled out at ff_hot by a device run (build/runs/dev_pclamp_ff_hot): Mfb's dark Vgs
  there is 1.49 V, so -8 dBm must be held to Vds 0.46 V, while 5 uA of DC light (Vds 0.09 V) may see at most about
  0.1 uS across the feedback (Zt within 0.2 %), a leak of about 4.6 nA. An svt PMOS from fb to the input, gate at a
  fixed level, n-well on vdd, W 20 L 0.15, set to 4 nA at Vds 0.1 V carries 10 uA at 0.48 V and 86 uA at 0.6 V,
  against the 200 uA that the light needs beside Mfb (at 105 C about 110 mV a decade). A clamp from fb to vss needs
  M3's current (0.4-0.5 mA) and leaves the input unheld; a floor on the input has a few mV between full scale and
  the overload (the loop holds the input); a clamp on Mfb's gate line must sink Cboot's current (1.2 pF at 2 V/ns).
  A clamp that senses Vds has 110-160 ps at ff_hot between 1.5 x full scale at the top step (Vds 0.28-0.30 V) and
  the rating (Vgs climbs 2 V/ns; unclamped run base_ovl_ff_hot). No whole-TIA run was made with a plain clamp.
- Built (ovl_clamp, in gain_ctrl): the input's fall as the early sign. At -8 dBm the input falls 29 mV within 0.17
  ns of the edge while Vds is under 0.05 V (M1 answers late); full scale moves it 7 mV at ff_hot. MDI, MDC (a 3 um
  copy of M1 and its cascode on vcas) on the input against MDR, MDRC (the same on din, the dummy's input at the dark
  level) mirrored at 4 : 5: det rises once MDI carries under 0.8 of MDR's current. A NAND with g1n (armed at the top
  step only) and an inverter on vsw (0.945 vdd, a poly divider with 0.39 pF) drive MSW, an lvt NMOS W 4 from fb to
  the input, body on vss. It releases as the input comes back, so under strong light it chatters; each re-closing
  starts from Vds near 0. 17 devices, 29 uA (prbs at tt: 2.182 against 2.152 mA).
- make overload (build/overload; PRBS7 at -8 dBm, then 10 uA p-p), against the unclamped run's 2.96-3.71 V:

| corner | Mfb's gate-source | worst thin oxide, device | input's lowest | switch's gate at 0.5 V, after the input first moves | wrong bits at 10 uA p-p after it |
|---|---|---|---|---|---|
| tt | 1.651 V | 1.720 V, MSW gate-body | 0.503 V | 0.68 ns (input 144 mV down) | 0 |
| ss_cold | 1.761 V | 1.761 V, Mfb | 0.517 V | 0.98 ns (196 mV) | 0 |
| ss_hot | 1.934 V | 1.934 V, Mfb | 0.465 V | 0.88 ns (184 mV) | 0 |
| ff_cold | 1.368 V | 1.909 V, MSW gate-body | 0.535 V | 0.58 ns (92 mV) | 0 |
| ff_hot | 1.777 V | 1.888 V, MSW gate-body | 0.477 V | 0.48 ns (95 mV) | 0 |

- The top step as it was (ac and noise benches, runs h_* against base_* of b39eada, five corners, dark and lit): Zt
  within -0.016 / +0.036 %, bandwidth -0.15 to -0.68 % (worst ff_hot and tt, dark), noise +0.04 to +0.125 nA (worst
  ss_hot); the switch leaks 0.6 pA into the input at ff_hot (device run dev_leak_ff_hot). PRBS7 at 1.5 x full scale
  (gain_prbs, ss_cold and ff_hot, and ff_cold at the top step): steps 0, 3 and 5 read DCD within 0.02 points and the
  swing within 0.6 mV of the runs without the clamp, 0 errors. Startup at ff_cold: ratio 0.204 %, oxide 1.789 V, as
  before. prbs at tt: 70,197 Newton iterations against 70,103, 28,675 accepted points each, 7.8 % more analysis time
  (runs cost_prbs_tt_with, _without, side by side). Also with the clamp: gain_walk at tt (walk_zt 1.32 %,
  walk_return 0.009 %, offset 1.85 mV, oxide 1.707 V), gain_steps at ss_cold (its eight rows met; the block fixture
  carries the clamp), stability at ss_hot (the TIA's Tian margin 71.0 against 67.1 degrees without it, the dummy's
  and the tracking loop's within 0.03), model_fit at tt (model_zt 20.60 kOhm). The top step at 2, 3 and 5 x full
  scale at ff_hot (overload --at light): Mfb 1.848, 1.776 and 1.772 V against 1.848, 2.015 and 2.332 V without the
  clamp, which closes from about 3 x (runs h_ovl_ff_hot_mid, base_ovl_ff_hot_mid).
- Met on the way:
  - det straight on MDI's drain (no cascode) swung about 10 V/V: the logic closed 0.75 ns into the edge and Mfb
    reached 2.16 V at ff_hot (a copy of the run deck with the first cut, build/runs/a_ovl_ff_hot); with MDC on vcas
    1.92-1.94 V.
  - det's load as a narrow copy of M3 on vbp: at tt, ss_cold, ss_hot and ff_cold det stood at 1.2-1.7 V in the dark,
    the switch on and ff_cold's recovery 127 bits wrong (a first make overload, since overwritten): a W 1 device
    does not carry M3's current per um at every corner. Fix: the mirror of MDR on din, which is the same device as
    MDI: det 0.15-0.28 V dark at every corner.
  - MSW's gate driven to vdd: the switch's channel kicked it to 2.03 V at ff_hot (the gate-body pair over 1.98 V).
    Fix: the driver on vsw; 1.89-1.91 V at ff.
  - the detector's speed at ss_hot: with MDI at 2.5 um det slews under 1 V/ns and Mfb reached 2.03-2.04 V (runs
    d_ovl3, g2_ovl_ss_hot), 1.976 V with det's mirror at half its first size (g3). A weak pull-up (L 1) in the NAND,
    to lower its turning point, put its gate on det and made it 2.19 V (e_ovl). Fix: MDI 3 um, the NAND's det input
    W 1 (from 2) and the half-size mirror: 1.932-1.934 V (g4, g5, build/overload).
  - a NAND pulled up through a W 0.42 L 4 PMOS (a few uA) with a 3 : 5 mirror, to lower the turning point: 2.17 V at
    ss_hot (k_ovl_ss_hot); the DC turning point moved only from 0.68 to 0.63 V (device run dev_nand_ss_hot) while
    det slewed slower on the smaller load.
  - MDI at 5 um and MSW at 8 um (runs f_*) cost 1.38 % of the dark bandwidth at ff_hot and 0.21 nA of noise at
    ss_hot; MSW at 4 um protects as at 6 um (g4, g5).
- Not fixed: mismatch. Six fixed-seed samples each at ff_cold and ss_hot (the overload deck with the kit's mismatch
  models, seeds 1-6; runs mm_ovl_ff_cold_s*, mm_ovl_ss_hot_s*) fail in six of twelve: the switch on in the dark (det
  1.2-1.8 V; ff_cold seeds 2 and 4, ss_hot seed 4), on through the recovery's 10 uA p-p (ff_cold seed 5), or too
  late (Mfb 2.08 and 2.05 V, ss_hot seeds 1 and 3; seed 6 1.964 V). Cause: the 20 % current margin is the input
  about 20 mV under din, and the offset of MDI against MDR (3 um at L 0.15) is of that order (the samples fail
  either way). A wider margin is slower: a 3 : 4 mirror read 1.986 V and 2 : 3 2.070 V at ss_hot with no mismatch
  (runs r75_ovl_ss_hot, r67_ovl_ss_hot). det's slew from its dark level to where the
  switch's gate starts (0.8 ns at ss_hot, about 1 V/ns on about 4 fF) is the delay to take out first; larger MDI and
  MDR cost the top step's bandwidth (5 um with an 8 um switch: 1.38 %), so the next cut is a reference that a slow
  loop holds at det's dark level, or a faster second stage with a turning point near det's dark level.
- Open besides: the clamp is armed at the top step only (below it 1.5 x full scale draws M1's current down as far),
  so the lower steps at twice their full scale are neither protected nor run; -8 dBm is not a row yet.
- Not taken into the TIA: a sample with the switch on in the dark has lost its top step (fb shorted to the input),
  and the ratio's mismatch row runs 30 samples at every corner; the cell and its wiring are not in the project, the
  note above holds its design.

### The top step's noise from the off shunts, second attempt (not in the TIA)
- Built on a copy: the off shunts' pull-downs to a level voff, half of fb through 2 x 0.8 MOhm (four 205.5 um
  segments a side), held at AC ground by a 1 pF MIM and joined only at the top step (a 5 V NMOS on g1n), so the
  off shunts sit at Vgs -0.29 to -0.36 V and their gate capacitance no longer stands from the input to vss.
- Result: the top step's noise 25.54 / 25.21 nA dark / lit at ff_hot (25.78 / 25.60 before) and 21.89 / 22.05 at
  ss_hot (22.37 / 22.58), against the pre-gain-control design's 24.02 and 20.33 plus the 1 nA allowed; the ac
  bench's dark bandwidth 1.1 % lower at ff_hot; every gain, walk, prbs and ratio row held (runs a_* against b_*).
- On the way: voff left floating (no MIM) took 0.47 nA off but 5 % of the bandwidth (fb couples into voff through
  the off gates' overlap and the passes' junctions: about 5 fF more feedback capacitance); voff at 2/3 of fb cost
  2.2 % of bandwidth (at Vds = 0 BSIM4 hands the channel charge to whichever side is the drain); voff at every step
  peaked step 5 at ss_cold 1.01 dB (the off gates of shunts 6-7 had damped it); one 822 um segment put 13.5 fF of
  poly on fb and raised the lower steps' peaking.
- Bound: with the shunts removed altogether the top step reads 24.21 nA at ff_hot (run bound0_noise_ff_hot), so
  about 1.1 nA of what is left comes from outside the drive (the shunts' fb-side junctions, the grown island's
  junction on the input, the damping switch): shorter shunt units or a retrimmed Cf, both in the drawn core, are
  the next step. Not taken into the TIA: 0.24-0.5 nA for a 1 pF MIM, a divider and a switch, and the row still
  missed.

### Each step's peak light on the block fixture
- Symptom: the fixture ran each step dark and at its mean light only; as DC the gate lines take only their
  divider's fifth of Vds, so a DC point at the peak (10 uA x 2^s) is not the running circuit's: at ss_cold even the
  top step saturates at 10 uA DC (11.3 uA of DC capacity), where in a PRBS Cboot carries fb's rise onto Mfb's gate.
- Fix: gain_steps sets the peak's gate lines where the running circuit holds them, Mfb's gate at the mean's DC level
  plus the bootstrap's share of fb's rise from the mean (vgb over fb at 20 MHz in the mean's .ac, 0.945-0.951), by
  moving the fixture's vgs source (bisection over 0-0.4 V, then the chord; the shunts' line moves with vgs by the
  same divider ratio). Row gain_peak_gate holds the search's residual under 1 mV (0.01 mV or under at every corner);
  the peak states join gain_bw, gain_peaking, gain_tian and the tone check gain_bw_confirm (20 states a corner).
- First cut: secant steps from Vgs unchanged diverged at ff_hot (the first point, at the DC share, saturates Mfb:
  Vds 1.96 V) and divided by zero where two passes agreed (run pk_gs_ffh); bisection brackets it (pk2_gs_ffh).
- Result (runs pk2_gs_*): vgs moved 81-104 mV, Mfb's Vds at the peak 0.19-0.26 V; every peak state met the rows,
  peaking at most 0.44 dB (step 3, ss_cold), Tian 55.2 degrees or more, bandwidth 128 MHz or more. The incremental
  Zt at the peak reads 3-20 % under the mean's (the top step 17.9 against 22.3 kOhm at ss_cold, 18.7 against 20.5
  at tt): with the gate following fb by about 0.95 the bootstrapped Mfb's conductance rises with Vds. Cost: the
  bench at ss_cold about 59 s for its two runs (ss_cold and ss_cold at 1.62 V), six more states a corner.

### The block fixture had the shunts' gate wires missing
- Symptom: once the gain control's wiring became one subcircuit for the TIA and the block benches (gain_ctrl), the
  fixture's step 5 at its mean light peaked 0.92 dB at ss_cold, against 0.69 before (CI sign-off run of a3d4bdd
  against c86e672's); the 1 dB row still holds.
- Cause: the TIA had carried 2 fF of estimated wire on each shunt's gate, the fixture none; through the pass's
  on-resistance that load lets the gate follow fb less well above 100 MHz.
- Fix: none needed for the row; the fixture now runs what the TIA runs. It is the row nearest its limit.

### The canceller, reworked: the mean of out - in (on a copy, not yet in the TIA)
- The first rework (sense the mean of out - in through 150 kOhm and 0.5 pF a side, a two-stage Miller integrator,
  an svt PMOS source W 480 into the input through an lvt PMOS switch on g6n, a built-in offset) found one DC state
  from every start at every corner, off 0.004 nA and 5-6.4 fF on the input, but:
  - a single-stage OTA had left 6-9 mV of offset and 40 uA in the dark, and an lvt output device turned off only
    within 0.1 V of vdd at ff_hot (fixed by the two-stage integrator and the svt device driven to 0.2 V);
  - Tian's margin read 420-428 degrees at lit steps 6-7: the loop adds a turn to the unwrapped phase (now taken
    modulo 360);
  - 43 degrees of loop margin at ss_cold with a 0.5 MHz sense filter and a 4 uA second stage (2 MHz and 8 uA);
  - switched on in the dark the output device sat at 20-140 uA where its gain collapses, so the walk read 5.8 %
    and 33 mV at ss_hot (fixed by the built-in offset);
  - thin oxide at ff_hot one node after another (2.106, 2.014, 1.997 V), then 1.9804 V on the word pin's PMOS
    gates with wells on vdd; a 14-17 % lift of steps 6-7's lit Zt between 0.3 and 2 MHz (the second stage's lag
    and right-half-plane zero, the sense filter, the mirror); one mismatch sample on at 15 uA in the dark.
- The second round fixed those four: the switches' well on a node 0.1 V under vdd and the input-side NMOS switches
  from an inverter whose high level it is (walk_oxide 1.98 V at ff_hot, the supply itself); a 30 uA second stage
  with its zero at 1/gm2, the sense filter near 20 MHz and Cm 16.2 pF (lit Zt within +2.0 / -2.0 % of dark from
  1 MHz up, crossover 56-103 kHz, 88 degrees); a built-in offset of 20-24 mV (every one of 12 samples off in the
  dark, gain_ratio_mismatch 0.931 dB); a timed fast start (settles 3.5-5.7 us after enabling). Cost: 5,400 um2 more
  of MIM, 22 uA at steps 6-7, 1.1 uA always, 50-105 uA of the mean left in the feedback, light steps settling in
  4.8-8.9 us, 5.8-7.5 fF on the input off, the top step's noise +0.12 nA at ff_hot (25.90 nA). On the way: a fast
  start's idle drain floated to 2.05-2.57 V at the enabling edge (a 90 nA keep-alive fixed it; at 35 nA the ss_hot
  walk's power-up stopped with "timestep too small"); an svt mirror had no headroom at ss_cold; an lvt W 2 L 2 mirror
  gave +28 mV of offset in a sample.
- Not yet in the TIA: its review (design review, the canceller's departure) found a 14-19 % droop over 72 identical
  bits at step 7 from a crossover near 60-100 kHz, which the second round keeps, and the word edges' overshoot on
  the canceller's own logic outside the oxide list; with that, its integration (ports, benches, a CID row at step 7,
  a lit-against-dark Zt row) and a full CI run are the next step.

## The pump's clock set the settling runs' cost (simulation cost, second round)
- Symptom: the ratio bench, 155 runs and about a quarter of the sign-off's CPU time, took 16,156 Newton iterations
  at tt, with 785 rejected time points against 367 accepted in its 1.25 us tone window; a probe copy with the pump
  parked from power-up (no valid state, only a count) took 3,922.
- Cause: each of the pump's edges costs the simulator small and rejected steps, and the settling transients (8-16
  us) span 40-130 pump periods. Gear integration in place of the trapezoidal rule took 39,915 (dropped).
- Fix: the ring's capacitors from 6.3 x 6.3 to 8.9 x 8.9 um, so the clock runs at 2.4-4.3 MHz over the corners
  (4.6-8.3 before; 4.9 at ff, 105 C, 1.62 V), the flying capacitors doubled to 8 pF each so the doubler is as stiff,
  and the reservoir doubled to 2 pF (MIM +4,960 um2). With the reservoir at 1 pF: the ratio deck at tt took 9,942
  iterations; at ss_hot 9,386 against 13,797, err_pct 0.724 against 0.716 %, vpump 2.778 against 2.772 V; the pump's
  tone 3.2-6.9 uV (ss_hot, tt, ff_cold, dark; 2.3-3.0 before), vpump's ripple 25-53 mV p-p; startup at ss_cold 2.32
  % (2.28), oxide_bias_leg at ff_hot 1.155 V (1.154), the ac bench at ss_hot within 0.03 % (runs r3_*, pt3_*,
  st3_ssc, pu3_ffh, ac3_ssh, sb3b_ssc in a copy of the project).
- Met on the way, in the CI sign-off run of 8ae81a3 (reservoir at 1 pF), which failed three loop-step rows:
  - the loop steps' fit window was 150 ns where a pump period is longer: it took the ripple's slope as the loop's
    and read the dummy's overshoot at ss_hot as 0 (1.5 % before); the window is now one whole period, up to 420 ns
    at ss_cold, so the dummy's step moved from 16.25 to 16.6 us (at 16.4 the TIA's window at ss_cold reached it:
    "did not settle", floor 2.07 %);
  - the dummy's output carries more of the pump's ripple at the lower clock (the path from vgu is a low-pass): at
    ff_hot and at ff, 105 C, 1.62 V its floor read 2.02 and 4.02 % of the 5 mV step, over the 2 % that reads as
    not settled. The reservoir at 2 pF took them to 1.33 and 2.79 % (run ls5_ffh), and the dummy's step at 10 mV
    to 0.66 and 1.39 %, its gain 0.978 as at 5 mV (run ls6_ffh; ss_cold 0.39 %, ls6_ssc).
  - the pump-tone bench's window grew from 1.6 to 3 us to hold six of the slower rises.
- Tried and dropped: a quarter of the clock (12.6 um ring capacitors, flying capacitors doubled) halved the ratio
  deck's iterations (7,780 at tt), but the pump's tone at ff_cold read 24 uV dark (19.7 with the reservoir doubled)
  against its 20 uV aim, vpump stood 40 mV lower at ss_hot and startup read 3.27 % at ss_cold (runs r4_*, pt4_*,
  pt5_ffc, st5_ssc).

## The canceller, third round: wired into the TIA, then taken back out
The second round's cut (the mean of out - in; notes above) was wired into the TIA and every caller of gain_ctrl
(ports din and ibias, an ammeter for M1 in the fixture's core ground), and reworked for the review's findings E3
(droop over 72 identical bits) and F3 (thin oxide on the word's edges). Runs named are `signoff sim` runs
on a copy of the project; most ran on intermediate netlists of this round (the last three fixes below came after
them), which the datasheet's figures say.
- E3: the first stage on a 0.25 uA tail with 1.2 MOhm of degeneration (Gm1 about 0.7 uS, from about 5 uS), Cm
  still 16.2 pF, no MIM added: the slow loop crosses over at 7.2-8.9 kHz (tt, ss_cold, ff_hot; 74-84 kHz before),
  88 degrees; lit Zt within 1.7 % of dark from 1 MHz up (gc4_tt, gc2_*). Over 72 identical bits at step 7 its current
  moves 0.01-0.14 % of the p-p (cid9). The 90 nA keep-alive now runs only while it is off: its idle gm of 1.3 uS would
  have outweighed Gm1.
- F3: everything on g6 and g6n but the input-side switches on 5 V devices, the dummy's held-off copy with both ends on
  din, and the canceller's devices on the oxide list whole (72 devices checked, 38 before). The review's word-edge
  case (step 5, 320 uA, g6n and g7n stepped, ff_cold and ff_hot) reads 1.950 V (2.009 before; run f3c).
- Power-up at steps 6-7 never ran the fast start: 40 us in at step 7 the canceller was still 1.86 mA off (gc1_tt),
  since its timing capacitor went to vss and the slow loop slewed 16.2 pF on 0.25 uA. The capacitor now goes to vdd,
  so the fast start also runs at power-up (within 0.1 uA of its end by 40 us, gc3_tt).
- The fast start hands over off the slow loop's balance: its pair's offset is not the main pair's, most at ff_hot.
  At a fast-start ratio of 1.3 power-up handed over within 0.5 % (pwr2_tt) but enabling took 32.6 us (gc2_tt); at 1.5
  enabling comes within 2 % in 4.5 us at ss_cold, 15.8 at tt and 45.8 at ff_hot, and power-up hands over about 10 %
  short (pwr3_tt). Not fixed (1.5 kept): the stepped PRBS and CID runs, 12 us after power-up, judge a canceller about
  10 % short of its end. A light step with the fast start done takes 55-61 us up (1.5 x the mean at step 7), and down
  it slews (0.25 uA into Cm).
- Gating the keep-alive left the fast start's nodes floating: fda reached 1.995 V in the step 6 PRBS at ff_hot (gp6),
  with a cascode on MFA 2.013 V in the walk (gw1_ff_hot) and 2.065 V in the word-edge case (f3). A 5 V cascode MFC,
  two 12 nA sinks (three L 20 devices in series each; they moved the built-in offset 0.4 mV) and MFS on a 5 V device
  (its gate stood at vdd while off: 1.982 V in the ff_hot walk, gw2_ff_hot) took the walk's oxide to 1.931 V
  (gw3_ff_hot).
- The bench faults met: gain_steps read M1's current after the .ac (now before it); gain_prbs started the light from
  dark 50 ns before the pattern, which a 10 kHz loop cannot follow in one period: at steps 6-7 the mean is now on
  from power-up, as under steady light.
- Cost: the ratio deck at tt takes the same iterations with the canceller (14,020 against 16,156 on a copy with the
  earlier pump) and about 11 % more device-load time per iteration (cost_ratio_with / _without).
- The DC solve failed at ss_cold: after the two holding sinks went in (about 12 nA each, three L 20 devices in
  series), the block fixture's operating point at ss_cold found no solution at any step (gmin and source stepping
  and the transient fallback all failed; op-only probe runs opp*). Either sink alone failed, both removed
  solved, one L 20 device each (35 nA) failed, L 16 (45 nA) and L 12 (60 nA) solved at every corner, dark at the top
  step and at step 7 with 640 uA (opq_*). Fix: one L 12 device a sink; the built-in offset then reads up to 19.0 mV
  at tt (gain_cancel bench, run gc_tt).
- Taken back out: the CI sign-off run of 2e2b0f2, with it in the TIA and alone on the machine, took 236.7 + 1.8 min of
  CPU, about 14,300 CPU-seconds, against the 10,000 budget (without it, the run of 8ae81a3 beside two other
  copies' simulations took about 9,900). Its runs' times summed per bench, against the run of 31bd22b: gain_steps 2,160 s against 440 (every op of its
  gate-line search needed dynamic gmin stepping: 340 in the tt run), gain_prbs 1,410 against 900, the new gain_cid
  650, and the benches of the running TIA 30-55 % more (ac 890 against 680 s, prbs 715 against 460). The same run missed oxide_startup: 2.61 V
  at ff_cold, g6n to the input across MCO's and MSI's gates through the power-up, at four corners (1.90-2.61 V).
  The cell, its benches and the wiring are kept outside the project for the next cut: fewer devices, a DC solve
  that needs no stepping, and the input's power-up against g6n.

## The top step's noise, third attempt: the cascode bias line
- Symptom: the top step read 25.85 / 25.65 nA (dark / lit) at ff_hot and 22.15 / 22.66 at ss_hot, 1.3-2.3 nA over
  the design before the gain control (24.02 and 20.33).
- Cause (a .noise budget by device on a copy, runs bud/*): 43-52 % of the input noise power came from the cascode line
  vcas, which had no filter: bias_gen's replica diode (MCAS with RCAS, about 17.5 kOhm) turned the noise of MPCAS,
  the pref mirror and RCAS into noise on M2's gate, and it reached the input through the core's cascode (an ideal
  filter on the core's vcas alone read 18.08 nA, on the dummy's alone 24.19). Then Mfb 18 %, out_stage 13-14 %, M1
  11-18 %, the gain control's own devices 0.3-1.4 %.
- Fix: CVCAS, 1.7 pF of MIM on vcas, a 5 MHz low-pass with the diode: 18.28 / 18.31 nA at ff_hot, 16.79 / 17.27 at
  ss_hot, 15.04 / 15.33 at tt; every corner under the design before. Three units (5 pF) read only 0.16 nA better.
  The top step's bandwidth rose 2.5-5 % and its peaking fell; Tian's margins at the gain steps fell 0.3-2.3 degrees
  (52.1 at ss_cold).
- What the gain control itself still costs, by removing one thing at a time (ff_hot, dark): the shunts removed
  altogether 17.55 nA against 18.28 with the filter (24.28 against 25.85 without); the grown island about 0.7, the
  off gates about 1.1, the shunts' fb-side junctions 0.3, the damping 0.06, the wire loads 0.05 nA (before the
  filter). A design before the gain control with the same filter was not run; against it the gain control would cost
  about 1.3-1.7 nA: the drawn core's shorter units and island are where the rest is.
- On the way: a copy of the noise deck run by plain ngspice read 25.70 nA and Zt 2 % low: it lacked signoff's start-up
  settings (ngbehavior=hsa).

## The shortened output pair peaked the low steps
- Symptom: the CI sign-off run of 31e93eb (out_stage's pair at L 0.3) missed gain_peaking: step 5 at its mean light
  peaked 1.565 dB at ss_cold on the block fixture (0.916 with the pair at L 0.5; run o_gs_ss_cold on a copy).
- Cause: the response at the outputs peaks at 600 MHz, more than the core's (out - vref 1.31 dB at 724 MHz, the level
  shifters' outputs 0.46 dB at 400 MHz; run gsD): driven from the low impedance of a low step, the faster pair
  and its followers peak. More capacitance on out made it worse (1.98 dB with 100 fF, gsB), and so did a resistor
  in series with the stage's input (2.6-2.8 dB with 1-2 kOhm, gsR1, gsR2).
- Fix: CDP, CDN, about 80 fF (6 x 6 um MIM) on each of the pair's drains: step 5 lit 0.45 dB at ss_cold, steps 3-4
  0.15 dB or under (gsG); out_bw at ss_hot 446 MHz (row 400; 150 fF took the peaking to 0, and 100 fF put out_bw at
  411 MHz: runs gsE, gsF, ogF, ogG); the top step's bandwidth at ss_cold 158.9 MHz against about 162.

### The top step against the design before the gain control, re-centred
Runs named are `signoff sim` runs on a copy of the project at b39eada with the change, and on one at 61ba598.
- Symptom: against 61ba598's circuit (runs r_ac_*, r_nz_*, r_dc_* of that tree, on a copy at 61ba598) the top step read Zt -0.35 / -1.85 %
  (dark / lit) at ss_cold, -0.98 / -1.37 % at ss_hot and +0.77 % at ff_cold, and a bandwidth 1.6-5.4 % higher dark and
  3.9-10.9 % higher lit (runs b_ac_*; the datasheet's table reproduced to the last digit).
- Cause of the Zt gaps: out_stage alone. With 61ba598's out_stage netlist in today's TIA (scratch run on a copy,
  folder not kept) Zt read 21.842 / 22.668 kOhm at ss_cold against 61ba598's 21.842 / 22.673. Dark: the L 0.3 pair's gm
  ran 1.175 (ss_hot) to 1.218 (ff_cold) times that of the L 0.5 pair it replaced (out_gain runs b_og_*, r_og_* of each
  tree), while the multiplier units stayed at L 0.5, so the stage's gain moved -0.92 % (ss_hot) to +0.80 % (ff_cold)
  against the old stage's: the dark Zt gaps to 0.06 points. Lit: at ss_cold the W 90 pair ran at gm/Id 14.5 (12.5 in
  the L 0.5 design), near weak inversion, and its gain at the lit output level (0.12 V over the dark level) fell 1.5 %
  more than the old stage's. A copy of the out_gain deck at the TIA's dark output level and each corner's lit offset
  (0.088-0.125 V, the dc bench's slope x 5 uA) predicted every before-figure within 0.08 points.
- Cause of the bandwidth gap and its lit/dark split: the gain control's capacitance on in and out, with Cf cut to 2 um.
  Scratch runs at ss_cold on a copy (folders not kept): without the gain control and with the 3 um Cf the top step read
  -1.3 / -1.2 % against 61ba598, so the cascode line's filter, the output stage, the slower pump and gate_buf's current
  together change it little; removing one part at a time moved the lit/dark bandwidth ratio from today's 0.899 (0.855 in
  61ba598) to 0.873 (shunt_gate and shunt_drive: vgl's well and drivers, reached through Cbootl from fb), 0.882 (Cbootl
  alone), 0.888 (the shunts), 0.889 (their wells and wire loads), 0.891 (gain_load), 0.895 (the grown island). Cf moves
  dark and lit alike (3 um: -19.6 / -20.1 % at ss_cold, -13.5 / -13.8 % at ff_hot), so it can centre the gap but not
  close the split; without CVCAS the top step read -3.2 / -2.2 % at ss_cold, again both alike, and CVCAS is the noise
  fix, so it stays at 1.7 pF.
- Fix: Cf 2.35 um square (about 12.5 fF, layout/tia_core.tcl and the schematic; signoff's drc and lvs pass, run
  final_tia_core_drc_lvs.log); out_stage's pair W 90 -> 45 (2.25 um fingers), R_s 1.21 -> 1.08 kOhm (L 8.2),
  R_L 1.13 -> 1.18 kOhm (L 9.15), R_B 0.92 -> 0.85 kOhm (L 6.2), MU and MK L 0.5 -> 0.45: tails 173-411 uA (162-385),
  pair gm/Id 10.7 at ss_cold, the stage's gain -0.38 / +0.09 % off the old stage's over the corners (G_og_*). The top
  step: Zt -0.40 to +0.36 %, bandwidth -3.2 to +2.9 %, noise 2.9-5.9 nA under 61ba598's, 0-5 uA linearity -1.2 to
  +3.8 % of its figure (runs G_ac_*, G_nz_*, G_dc_*).
- On the way: the first re-centred stage (W 54, R_s L 8.9, R_L L 9.05, R_B L 5.8, MU and MK L 0.4) met Zt within
  -0.44 / +0.32 % and the bandwidth within -3.2 / +3.1 % but missed dc_range at ss_cold, 6.08 % against 6 (run
  F_dc_ss_cold). The core's own output (out - vref) over 0-10 uA at ss_cold is 8.1 % off its line (a copy of the dc deck
  that saved it, scratch folder); the old stages' compression near 0.3 V, as the p side turns off and its tail
  collapses, took that to 4.29 % (61ba598) and 4.95 % (b39eada), and a stage linear to 0.3 V left 6.08 %. Through that
  core curve, about 150 out_stage variants on the out_gain copy traded the two: every variant holding Zt within
  +-0.5 % read dc_range 5.6-6.2 %; the one taken predicted 5.70 and read 5.63 % (G_dc_ss_cold).
- Cost: dc_range at ss_cold 5.63 % (4.95 before; limit 6; benches/dc.sp notes slower ramps reading up to 0.18 points
  more); the stage's supply current about 54 uA more at tt; cid_creep at ss_cold 7.98 % (stretch row, missed before:
  7.69 %); gain_peaking at ss_cold 0.457 dB (0.443; the W 54 stage read 0.550). out_noise at ss_hot 192.6 uV (194.9),
  out_bw 459 MHz (446), DCD at 1.5 x at ss_cold 3.27 / 3.17 / 2.79 % at steps 4 / 5 / 6.

## The canceller, fourth cut: 19 devices, no fast-start pair (in the TIA)
The third round's cell (design notes above) rebuilt for the three faults that took it out: 18 MOSFETs and 6 passives
a copy (45 MOSFETs before) plus MCOD, the dummy's copy of MCO's load on din. A five-transistor OTA (lvt pair MNA 1.5 x
MNB, L 2, in weak inversion; mirror MPA, MPB W 2 L 2; cascode MNC on MNA's drain; 44 nA tail MNT) integrates the
low-passed out - in (30 kOhm and 1 pF a side) onto vgc, MCS's gate (W 960), with 16.2 pF to vdd. MCS feeds the input
through MCO, whose n-well sits on its own source nc; off, nc and the sense's tap xi are tied to the out-side sense
node so, a reverse Vgs for MCO and MSI, every node biased, and the OTA rests at its built-in offset with vgc near vdd.
The fast start is the same pair on a second tail (MNTF, 6 uA) joined by MFS while ta, kicked up through CT by g6's
rising edge (enabling, or the supply at steps 6-7), ramps down over about 8 us. g6 and g6b come from 5 V inverters on
the core's supply, so no thin oxide sees the word pin. Runs named are `signoff sim` runs of a copy of the project at b39eada with the cut wired in (build/runs/c7_*
the final netlist; c4_*, c5_* earlier cuts) and scratch probes of the block fixture by plain ngspice with signoff's
settings.
- Results (c7_*): gain_steps meets every row at the five corners, steps 6-7 lit included (ratio 0.12-0.84 dB, least
  bandwidth 118.7 MHz, Tian 53.6 degrees); gain_cid at step 7, 1 mA p-p: 0 errors, creep 1.90 / 3.87 / 1.18 % at tt /
  ss_cold / ff_hot, the canceller's current 0.19-0.61 % of the p-p apart between the 72 ones and the 72 zeros;
  gain_prbs step 7 at 1 mA and step 6 at 1.5 x: 0 errors, DCD 0.81-2.82 %; the walk at ss_hot and ff_hot within
  2.50 % and 4.40 mV; gain_cancel: crossover 6.8-13.7 kHz, 87-88.6 degrees, off 7.9-8.4 fF and under 1 pA on the
  input, the residual left in the feedback 45-137 uA (the built-in offset, 15-21 mV), within 2 % of its end 7.3 and
  7.6 us after enabling at tt and ss_cold; at tt within 0.5 % 12 us after power-up and 0.7 % 11 us after enabling
  (fixture probes).
- The kit's nfet_01v8 at W 0.42 L 20 has no DC solution near Vds = 0 at ss_cold: a lone device with nrd 0.69 fails its
  op at Vds = 0 (gmin, source stepping and the transient op all fail); L 16, 12 and 8 solve. In the fixture an L 20
  tail took the first op into a false state (the tail device reading 55 uA at Vgs - Vt 0.08 V). This is likely the
  third round's "both sinks failed at ss_cold" (three L 20 devices in series). Fix: L 16 or shorter.
- The fast start's hand-over: at W 32/16 L 1 the pair's balance at the fast tail (moderate inversion, and the two
  drains' different Vds through DIBL) sat 3-4 % off the slow balance; with a W 8 L 4 mirror, da's charge, which moves
  with the tail current, landed on vgc as the fast tail went off and left the canceller 6 % short (2.4 % at W 2 L 2).
  Fix: the pair wide and long (W 96/64, L 2), the mirror small, the cascode holding MNA's Vds: 0.5 % (power-up, tt) and
  0.7 % (enabling) at 12 us. Not fixed at ff_hot: enabling settles within 2 % in 19.0 us (c7_cancel_ff_hot), where the
  slow loop is slowest (6.8 kHz).
- da over the supply: at ff_hot the mirror's node, floating near vdd while MNA is starved on a run of ones, was kicked
  to 2.019 V (gain_cid, c5_cid7_ff_hot) and 2.078 V (walk, c5_walk_ff_hot) by si's edges through MNA's gate-drain
  overlap, which is about half of da's capacitance. Bias sinks on da and vgc kept MPA conducting but moved the
  hand-over 3.7 % off. Fix: MNC, a cascode on MNA's drain with its gate on vdd. A 5 V cascode left the loop no DC gain
  in the .ac at ss_cold (T about -0.36, flat; the 5 V model in weak inversion at -40 C), so MNC is lvt. The oxide rows
  at the fast corners now read 1.98 V: MNC's gate on vdd against its body, the supply itself (walk, startup, cid and
  prbs at ff_cold and ff_hot); the largest other pair is MNB's drain at vgc, 1.959-1.965 V (c4_startup_*).
- Lit Zt against dark from 1 MHz up: 1.29 / 1.69 % at step 6 (mean / 1.5 x) at tt, but 2.38 % at 1.5 x at ss_cold
  and -2.18 % (lit under dark) at step 7 at ff_hot. Traced on the fixture: the OTA's mirror path adds about 55 degrees
  of lag by 1 MHz, so the loop's small residual gain there is not at -90 degrees and lifts Zt; with the loop frozen
  (100 nF on vgc, a probe only) the lift at 1 MHz was 0.48 %. It scales with the crossover: 13 pF on vgc (30 kHz at
  ss_cold, 1.5 x) read 3.6 %. Not fixed at ss_cold; a degenerated pair (a crossover that does not rise 1.7 x at the
  cold corner) is the next step.
- The DC solve (fault 1) is not fixed at ss_cold: gain_steps there logs 269 dynamic gmin steppings against 23 for the
  design without the canceller (base_steps_ss_cold), five analysis ops at each lit state and five true gmin or source
  steppings at step 6's mean light; at tt 333 against 268. The ops at steps 6-7, dark and lit, solve, and every row
  reads as it should, but gain_steps costs 243.6 s at tt and 212.5 s at ss_cold against 76.6 and 41.2 s (CPU of the
  runs; the tt deck alone, rusage: 223,139 against 163,145 iterations, 91.9 against 48.5 s of analysis, device load
  68.2 against 35.5 s, of which the two lit states added at steps 6-7 are about an eighth). A lone op of the fixture at
  ss_cold from the all-zero start takes one dynamic gmin stepping at step 0 dark, step 5 lit and step 6 dark, two at
  step 6 lit, none without the canceller; DC-neutral changes (CT to vss in place of g6, MSI held off) took step 0 to
  none, so the direct Newton solve is marginal rather than failing on one node. Not fixed; a cut whose all-zero state
  is off (MCS as a mirror of an NMOS-driven diode, so vgc at vss is no current) and fewer subthreshold nodes are the
  next step.
- Cost of the running TIA at tt, canceller in against out (one run each, rusage of the same decks): ratio 10,578
  against 9,527 Newton iterations, 4.90 against 4.43 s of analysis (c7_ratio_tt, base_ratio2_tt); prbs 70,386 against
  70,103 iterations, 49.0 against 41.4 s (device load 35.6 against 30.7 s; c7_prbs_tt, base_prbs_tt).
- Not fixed: at 1.6 mA of DC light at step 7 (the 3 mA aim's mean, no row) the DC solve from the latched start finds,
  at tt and ss_cold, a state with the canceller off and the input and output dragged below ground by the fixture's
  ideal light source (it has no photodiode junction); an earlier cut of this round found 1.45 mA there (c4_cancel_tt).
  The up and down light sweeps (0-2 mA) read up to 1.3 mA apart at step 6 at tt, step 7 at ss_cold and both steps at
  ff_hot; at tt, step 6, the points at 1.5-1.9 mA had the input below ground on both sweeps; the others were not
  traced.
- Merged with the pump's supply filter, the re-centred out_stage and the peak-light states, one run each on the merged
  tree (runs m4_*, m6_* on a copy): gain_steps at ss_cold met its rows and took 165 s of CPU for its two runs (76 s
  without the canceller, run m0_gs_ssc), 340 dynamic gmin steppings in a run against 43 (72 of them in the coarse and
  25 in the fine points of the tracking loop's vgs search, where the count moves with any change to the netlist);
  gain_cancel 130 s a corner; gain_cid 57 s at ss_cold (0 errors, creep 3.87 %); startup at ff_cold oxide 1.98 V (MNC's
  gate on vdd, the supply itself); the walk at tt within 1.31 %. From the CI run of a59c48d (8,360 CPU-seconds) that
  looked like 10,500-11,000 with it. An off-state pull-up on vgc (one PMOS on g6) took the steppings from 340 to 243
  but not the time (run m5_gs_ssc; not kept).
- The CI sign-off runs then read less than that estimate: 1414a6e, without the canceller, 660 s wall and 76.0 + 1.0 min
  of CPU (about 4,620 CPU-seconds, against a59c48d's 137.9 + 1.4 min); b9de9f2, with it, 1002 s and 113.3 + 1.2 min
  (about 6,870), both SIGNOFF PASS. What took the cost down between a59c48d and 1414a6e (the pump's supply filter, the
  re-centred out_stage, the peak-light states; the same kind of machine, the ratio deck at tt about 1.1 ms a Newton
  iteration as before) was not traced.
- The top step against the design before the gain control, in b9de9f2's CI run: bandwidth 7.4-11.1 % low (dark and
  lit, worst ff_hot dark) and Zt 0.53 % low at ff_hot, against 5 % and 0.5 %. Cause: RSO, 30 kOhm from out to CSO
  (1 pF) and, through MND in the off state, nc (MCS's drain, about 140 um2 of junction, and MCO's well): above a few
  MHz out sees 30 kOhm to AC ground, which cuts the core's open-loop gain. RSO at 300 kOhm read -3.7 / -1.7 % at
  ff_hot and -3.8 / -0.9 % at ss_hot; CSO cut to 0.1 pF with RSO at 30 kOhm still -10.4 / -8.7 % (runs in copies,
  ac_ff_hot, ac_ss_hot); Cf at 2.0 and 2.1 um left ff_hot's dark bandwidth 6.5 and 7.7 % low (runs cf_ac_*). Fix: RSO,
  RSI 300 kOhm, CSO, CSI 0.1 pF (the same product): the CI sign-off run of 22a1cd8 reads the top step within -0.47 /
  +0.30 % of Zt and -4.1 / +2.3 % of bandwidth at every corner (datasheet). The cost: the enabling settles within 2 %
  in 19.9 us at tt and 18.4 us at ss_cold (7.3 and 7.6 before; ff_hot 7.2 against 19.0), the sense's pole now near the
  fast start's crossover; gain_cancel, gain_cid, gain_prbs and the walk rows all met; that CI run took 1325 s and
  134.6 + 1.3 min of CPU (about 8,150 CPU-seconds).
- Where gain_steps' time goes (plain ngspice on copies of signoff's ss_cold deck with its start-up settings; the
  canceller's copy had the vgc pull-up above): Newton iterations by analysis with the canceller against without, op
  24,413 against 6,816 (111 against 109 ops, about 220 against 63 each), dc 51,177 against 13,812 (the four sweeps of
  the vgs search), ac 21,791 against 4,485 (each .ac solves its own operating point from zero), tran 82,684 against
  69,989 (the tone checks); 82 against 29 s of CPU. Every solve from zero costs three to four times the iterations, with
  or without gmin stepping. The option itl1 = 1000 (DC iteration limit; 100 by default) took the steppings from 243 to
  38 and the deck from 82 to 62 s with every figure the same, but the design without the canceller from 29 to 40 s, so
  it was not taken.

## Steps 6-7 at their peak light: the passes of the largest shunts
Runs named are `signoff sim` runs of gain_steps in build/runs/ of the project (pk67_*, pk67w), and plain-ngspice
copies of pk67_ss_cold's deck.
- Built: the block fixture now runs steps 6-7 at their peak too (10 uA x 2^s), with the canceller's gate held at the
  mean's level (rhold_gc, a bench element in the fixture only: 1 Ohm to a source set to the mean's vgc at the peak,
  1 TOhm otherwise), since in a PRBS the slow loop (crossover 5.5-17.6 kHz) holds it there, where as DC it would
  cancel the peak; the gate lines as for steps 0-5.
- Symptom: step 7 at its peak (1.28 mA, the canceller's 559 uA held) peaked 1.01 dB at ss_cold (row limit 1),
  step 6 0.40 dB; at ff_hot 0.03 dB (runs pk67_ss_cold, pk67_ff_hot).
- Cause: not the loop (Tian 67 degrees there). The core's output alone rose from 122 Ohm at 1 MHz to 142 Ohm from
  300 MHz up, the value it has at 100 kHz: the largest shunts' gates lost Cbootl's bootstrap above about 100 MHz
  through their W 0.42 pass (about 60 fF of shunt 7's gate behind a 5 V PMOS on vgl at 1.62 V), and at Vds 0.17 V
  the unbootstrapped triode's conductance is lower. The same mechanism as L 2 passes on the middle steps, earlier.
- Fix: MP5, MP6, MP7 at W 0.84, 1.68, 2.52 (with the shunts' 2, 4, 6 fingers), so each gate's RC stays near shunt
  4's: step 7's peak 0.008 dB, step 6's 0, step 5's at its mean 0.22 dB (0.48 before) at ss_cold; over the corners
  (run pk67w) every gain_steps row met, peaking at most 0.36 dB (ff_cold, step 3 at its peak, 0.34 before), Tian 54.3 degrees or more (ss_cold,
  step 5 dark, as before), the dark Zt and so the ratios unchanged at 1.8 V. At ff, 105 C, 1.62 V the off passes
  leak more from vgl (137 against 73 nA a pass at W 2.52 against 0.42, vgl at 2.2 V; review R8's device runs): the
  line sits 8-27 mV lower at steps 0-6 and the ratios there move 0.03-0.18 dB (the reviewer's fixture runs), the
  low-supply row's worst unchanged (0.895 dB, step 7). L 1 at twice the width would leak 11 nA, at four times the gate
  charge on the line's dip; not tried.
- Also run with the wider passes: gain_walk at ss_cold, ss_hot and ff_hot (runs wk_*): walk_zt 2.87, 2.71 and 1.20 %
  against 2.74, 2.53 and 1.22 in the CI run of 2b6683b (step 7 the worst; the line's dip at the switch 39, 60 and
  80 mV against 36, 51 and 73), the other walk rows as before; gain_prbs at ss_cold, steps 5 and 6 at 1.5 x (run
  gp_ssc): DCD 3.16 and 2.36 % against 3.15 and 2.33, 0 errors. walk_zt's margin at ss_cold is now 0.13 points.

## Two benches that read kinder than the running circuit (found in review R8)
Runs named are `signoff sim` runs in build/runs/ of the project; the reviewer's own are in the design review.
- gain_prbs started the light's mean with the pattern at steps 0-5 (from power-up only at steps 6-7). Symptom: in
  the scored period Mfb's gate sat 29 mV over its DC share of the mean at step 0, ss_cold, and at 1.5 x full scale
  steps 4 and 5 read DCD 3.26 and 3.16 % UI where under steady light they read 4.92 and 4.78. Cause: the gate takes
  its DC share through fb_gate's divider in about 1.4 us, longer than the settling PRBS7 period. Fix: the mean from
  power-up at every step. Run gpm_ssc (ss_cold, 1.5 x, steps 0-5): DCD 3.52, 2.97, 2.99, 2.51, 4.92, 4.78 % UI, 0
  errors; the row gain_prbs_dcd is met with 0.085 points to spare at step 4. Not fixed: the DCD itself at steps 4-5
  at ss_cold (out_stage's p-side tail on the ones, as in "The middle steps' duty-cycle distortion" above). prbs and
  cid, the top step's own benches, still start dark with one PRBS7 period to settle; not rerun with the mean.
- pump_supply fed only vdd through the bond wire, with vss ideal. With 1 nH and 0.5 Ohm on vss as well, the
  photodiode returned to the board's ground, the ground pin's bounce (0.09 mV p-p) drove the photodiode's 0.5 pF
  into the input: 214-346 uV at the fast corners against the 100 uV row. Fix: the bench has both bond wires and the
  photodiode returned to the IP's vss pin, which the datasheet now asks of the application. Run psup_gnd: 16-68 uV
  (ff_cold the worst, 66.7 / 67.6 uV dark / lit), the pins' ripple 0.02-0.09 mV p-p. CPF went to three 28.6 um MIM
  units in the same change (the kit's MIM generator stops at 30 um).

## The canceller's fast start: its own loop's margin (found in review R7)
Runs named are `signoff sim` runs of gain_cancel in build/runs/ of the project (gc_*), and of gain_cid and gain_prbs.
- Symptom: with the fast start's 6 uA tail held on, its loop crossed at 0.80-0.94 MHz with 31-36 degrees of margin at
  ss_cold (the reviewer's probe decks), a step of 32 uA overshooting 36 %; no row read it.
- Cause: at 3 uA a side the pair's gm puts that crossover past the sense's pole (RSO, RSI 300 kOhm with CSO, CSI and
  the pair's own gate capacitance, about 0.3 MHz).
- Fix: RDA, RDB, 25 kOhm in the pair's sources (gm Rs about 3 at the fast tail, 0.02 at the slow one): the fast loop
  crosses at 0.25-0.40 MHz with 69.0-77.5 degrees over the five corners, a 5 % light step with the tail held on
  overshooting 2.4 % or less (runs gc_d25k8_ss_cold, _ff_cold, gc_d25k8_rest, gc_fin); a new row, gain_cancel_fast_pm
  (55 degrees or more, as the tracking loop's). The slow loop moved under 4 % (13.4 against 13.7 kHz at ss_cold).
- On the way: 40 kOhm (gc_deg_*) read 75.5-78 degrees but the pair's current for a given error, about Vid / Rs, left
  the fast start too slow for a lit power-up: the canceller still off 40 us in at ss_cold and ff_cold (639 uA of the
  640 off) and enabling in 90 us at ff_cold; at 25 kOhm with MTK at L 4 still 602 uA at ss_cold (gc_d25_ssc). MTK at
  L 8 (about 90 nA, the fast start about 15 us in place of 7-8) brings it: 83.7 uA at ss_cold (82.9 before), 99.6 at
  ff_cold, enabling within 2 % in 7.9-22.6 us. gain_prbs at steps 6-7 and gain_cid now settle 20 us, not 12, so that
  the fast start is over before the scored bits: gain_cid at ss_cold 0 errors, creep 3.66 % (3.74 before; run
  gcid_d25_ssc), gain_prbs at step 7, 1 mA p-p, ss_cold DCD 1.59 % UI (gp7_d25_ssc).
- The bench's slow-loop transient: a step of 5 % of step 7's mean up and, 120 us later, down, at the .ac's own light;
  each decay agrees with the .ac's crossover within 2 % at every corner (the 1.5 x step's decay, a large signal on a
  weak-inversion pair, read 10.5 against 13.8 kHz at ss_cold; with the down step 60 us after the up one, ss_hot's down
  decay read 18 % slow, its tail still running). The DC sweep of the light up and back down was dropped: each point
  re-solves, so the two branches could not show two states (review R7).
- The same for cid, the top step's CID bench (dark until the pattern, one PRBS7 period to settle): with the light's
  mean from power-up (at 8 us of settling; 6.64 and 4.09 % settled 16 us, review R10) the creep over 72 identical bits
  read 5.99 % at ss_cold and 4.08 % at tt, against 7.99 and
  4.97 % from the dark start (runs cidm_ss_cold, cidm_tt; 0 errors, oxide as before). Part of what the creep's
  earlier attempts on Cboot's time constant fought was the bench's own settling. cid now holds the mean from
  power-up; prbs keeps its dark start, since its offset row reads the dark output before the pattern (at 1 x full
  scale the mean from power-up moved the top step's DCD 0.30 to 0.46 % in the reviewer's gain_prbs copy).
## The overload clamps, fifth attempt: the detector against its own held dark current (not in the TIA)
Runs named are `signoff sim` runs on a copy of the project at 02cb0d2 with the clamp wired in (that copy's build/runs),
device runs in its build/dev. The mismatch,
gain walk, start-up and g_gp_ff_hot runs came before the clamp's wire loads and vsw well were added, the cost runs on
an earlier cut (thin MPA2, no MNK, MVR, MVD, MX5); the table, ac, noise and g_gp_ss_cold after.
- Built on the copy (ovl_clamp, in gain_ctrl: 23 thin-oxide MOSFETs, five 5 V ones on the word, 4 poly resistors, 3 MIM
  capacitors; prbs at tt draws 2.255 against 2.205 mA): MDI, MDC as attempt 4 (a 3 um
  copy of M1 and its cascode on the input), but det's pull-up is MLA, six of eight interdigitated 0.5 um fingers
  whose gate vg a slow servo holds at det's dark level (MFZ, RS1 + RS2 0.5 MOhm, CS + CSL 1.9 pF MIM, RC about
  1 us), and MLB, the other two fingers as a diode. In the dark MLA and MLB share MDI's own current 3 : 1; once MDI
  falls under MLA's share, MLB turns off and det rises. The trip, at about 0.8 of MDI's dark current, rests on one
  device's finger split (their mismatch enters at a(1-a) = 0.19), not on MDI matching another device. A pair, MND
  against MNR (det against vg, W 1 : 2, mirror 1 : 2, a 40 uA tail at M1's density from din), trips x2 about
  50 mV over vg; MP1 (lvt, with a weak sink from din), the inverter MP3/MN3 and the driver MPI/MNI, all on vsw
  (0.945 vdd), close MSW (lvt W 4 from fb to the input, as attempt 4). MND2 (mirror 1 : 1) freezes the servo
  (fz, MFZ off) once det is about 25 mV over vg, so that strong light and long runs of ones do not walk the hold.
  The hold starts at 0.85 vdd (CS : CSL), above det's dark level (0.61-0.82 vdd) at every corner, so the power-up
  comes from the side that does not trip. g1n arms the tail (MNA2); below the top step MVR holds vg and MVD det at
  vdd, MX5 holds x5 near 1 V and MNK keeps 2 uA in the pair, so the lower steps' light swings nothing and the top
  step re-arms from the side that does not trip. Every gate on the word is a 5 V device.
- Overload (PRBS7 at -8 dBm, then 10 uA p-p; runs g_ovl_<corner>, h2_ovl_ss_hot; gear at 100 ps), against the unclamped 2.95-3.70 V:

| corner | Mfb's gate-source | worst thin oxide, device | input's lowest | switch's gate at 0.5 V after the input first moves | the hold's walk over the strong light | wrong bits at 10 uA p-p after it |
|---|---|---|---|---|---|---|
| tt | 1.626 V | 1.800 V, xgain.xcancel.xmnc (0 to vdd) | 0.501 V | 0.54 ns (input 132 mV down) | +7.9 mV | 0 |
| ss_cold | 1.769 V | 1.769 V, xcore.xmfb (iin to vgb) | 0.552 V | 0.62 ns (input 144 mV down) | +2.0 mV | 0 |
| ss_hot | 1.973 V | 1.973 V, xcore.xmfb (iin to vgb) | 0.440 V | 0.85 ns (input 193 mV down) | +12.3 mV | 0 |
| ff_cold | 1.334 V | 1.980 V, xgain.xcancel.xmnc (0 to vdd) | 0.541 V | 0.34 ns (input 92 mV down) | +5.3 mV | 0 |
| ff_hot | 1.963 V | 1.980 V, xgain.xcancel.xmnc (0 to vdd) | 0.433 V | 0.50 ns (input 127 mV down) | +9.9 mV | 0 |

  (ss_hot from run h2_ovl_ss_hot; at ff and tt the worst is the supply itself across the canceller's logic.)

- Mismatch, 12 fixed-seed samples a corner (`signoff sim ... overload --corner C --samples 12`, runs mm_ovl_ss_hot,
  mm_ovl_ff_cold; their circuit lacks MX5, off at the top step, and the clamp's wire loads): at ss_hot 9 of 12 held every thin oxide under 1.98 V (Mfb 1.926-1.977 V) and three did not
  (1.984, 1.995 and 2.054 V, samples 12, 3 and 6), though they close the switch about as the nominal does (0.84-0.87
  ns after the input first moves); what raises sample 6's Mfb by 80 mV was not traced. At ff_cold every sample holds
  Mfb to 1.27-1.47 V, but four of twelve close the switch through the recovery's 10 uA p-p (samples 4, 5, 9, 10;
  3, 64, 22 and 0 wrong bits; sample 5 also 1.981 V, fz 1 mV over vdd while frozen). In the dark the switch's gate
  stays under 5 uV in all 24 samples and the hold is within 0.06 mV of det: the trip no longer rests on MDI
  matching MDR (attempt 4: six of twelve on in the dark, on through the recovery or late). What is left at ff_cold
  is the pair's own threshold: the recovery lifts det 26-47 mV over its hold (the spread from MLA's and MLB's split)
  against the pair's 50 mV, and MND (W 1 L 0.15) against MNR moves that threshold by about 10 mV (sample 7 at
  +42 mV stays off, sample 5 at +40 mV trips).
- The top step (ac and noise benches, runs g_ac_*, g_noise_* against base_* of 02cb0d2, dark / 5 uA):
  at ss_hot Zt +0.010 / +0.021 %, bandwidth +0.13 / +0.26 %, noise -0.20 / +0.06 nA; at ff_hot Zt +0.005 / +0.017 %,
  bandwidth -0.003 / -0.13 %, noise +0.05 / +0.05 nA (the ss_hot dark noise down 0.20 nA is the frozen-pump
  linearisation's, not traced).
  Leak at ff_hot (device run build/dev/leak_ff_hot.sp, fb 0-0.3 V over the input): about 15 pA from the input and
  fb to vss (junctions), 1 fA across the feedback.
- gain_prbs at 1.5 x full scale (runs h_gp_*, g_gp_ff_hot, g_gp_ss_cold (this cut, with the wire loads); base_gp0_* of 02cb0d2 and the datasheet's
  table for steps 3 and 5): steps 3 and 5 within 0.01 points of DCD and 1 mV of swing of the runs without the clamp,
  0 errors, at ss_cold and ff_hot. Step 0 at ff_hot likewise (DCD 0.29 against 0.28 %, swing 278.8 against 278.3 mV);
  at ss_cold the clamp clips step 0 at 1.5 x: DCD 4.19 % against 1.87 %, swing 261 against 297 mV, 0 errors (g_gp_ss_cold
  against base_gp0_ss_cold): 15 uA p-p at ss_cold draws MDI under its 0.8 share. Below the top step the thin oxide at
  ff_hot reads 1.982-1.984 V at steps 3 and 5 (x2, MND's drain, kicked over vdd; g_gp_ff_hot), over the rating
  that the runs without the clamp meet. Start-up at ff_cold: ratio 0.213 %, thin oxide 1.98 V (the supply;
  g_startup_ff_cold; 0.204 % and 1.789 V were attempt 4's on the older circuit). Gain walk at tt (g_walk_tt): walk_zt 1.314 %, walk_return 0.010 %, offset 1.861 mV,
  oxide 1.815 V (the datasheet's tt: 1.317 %, offset 1.861 mV). prbs at tt: 0 errors, DCD 0.003 against 0.01 %,
  swing 205.2 against 204.9 mV. prbs at tt with and without the clamp (the prbs deck with rusage, build/dev/cost_with,
  cost_base, one after the other): 59.2 against 56.8 CPU-seconds, 71,512 against 70,789 Newton iterations, 28,675
  accepted points each; the overload deck itself about 78 against 57 s at ss_hot (with gear).
- The copy's oxide list takes the clamp whole (scripts/oxide_list.tcl), as the canceller: its logic nodes are kicked
  past the rails, and attempt 4's figures listed only MSW and MDI. At ff the supply itself is the 1.98 V rating,
  so a node kicked a millivolt past a rail next to a device on the other rail reads over it.
- Met on the way (runs s1*, cut* in build/runs; each a step of this attempt):
  - A split load with a current comparator after it (MLB's copy against a sink from din) was slow: Mfb 2.55 V at
    ss_hot (s1a). The servo had not settled either: the clamp fired through the power-up while the input was low,
    froze the hold where it started and left det 50-95 mV under vg at 8 us.
  - The servo's resistor on det: the kit's res_high_po puts its capacitance at its ends, 20 fF of det's 25 fF at
    1 GHz (device run build/dev/cdet.sp; 4 fF without it). A 100 kOhm first segment, then the switch at det's end,
    brought det to 6 fF: Mfb 2.38 to 2.12 V at ss_hot (s1c, s1d).
  - The pair's output stops at its tail, which follows det up: x2 fell only to 1.07-1.19 V at ff_hot and a CMOS
    inverter after it never switched (3.58 V, s1b). Fix: MP1, a PMOS-threshold stage with a weak sink.
  - A weak sink as MNI fought MPI: ctl reached 1.0 V at ff_hot and 1.42 V at ss_hot (s1e: 3.14 and 2.29 V).
    Fix: MNI switched through the inverter (s1i: 1.86 V at ss_hot, 1.75 V at ff_hot, trapezoidal).
  - The hold walked under the strong light: vg rose 29-55 mV over the 255 strong bits and the last edges read
    2.11-2.30 V (s1c, s1f, s1g). Causes: with the switch at vg's end the resistor's far capacitance charged from
    det while frozen and emptied into vg at each release, and det hovered under the trip, unfrozen, while the
    clamp chattered. Fix: the switch at det's end (s1h: 8 mV at ss_hot), the freeze at 25 mV over the hold (MND2)
    and a PMOS-threshold MP5 (at ff x5 does not fall far enough for an inverter; s1i: 0.6 mV at ff_hot). 1-10 mV
    remain (table).
  - Start-up at the cold corners: with a 0.9 vdd start and 1 MOhm the hold was 23-35 mV short of det at 8 us
    (s1j ff_cold and ss_cold; device transient build/dev/su): MLA is off until vg comes within about |Vt| of det,
    and at cold the pair's unequal drain voltages (x5 0.3-0.6 V under vdd in the dark) half froze the servo
    through an lvt MP5. Fix: MP5 svt, a 0.85 vdd start and 0.5 MOhm: within 1 mV at every corner.
  - Thin oxide at ff read 2.04-2.08 V on x3b's devices (MP3, MPI): trapezoidal ringing at the bench's 100 ps step
    (x3b 65-100 mV under vss, s1k ff_cold); a 20 ps step and gear at 100 ps read 7 and 12 mV (build/dev/ring). The
    copy's overload bench runs gear. The kicks left (x3b 8-12 mV, ctl 13-25 mV under vss) next to devices on vdd
    still read 1.988-2.003 V (s1n): the chain from MP1 to MPI moved to vsw, which cost about 70 mV of Mfb at
    ss_hot (1.880 V in s1n, 1.949 V in s1o). Then the word pin read 0.3 mV over vdd through MNA2's gate and fz
    1.9 mV under vss through MP5 (make overload on cut A): MNA2 a 5 V device, MN5 into the tail's switch node.
    At the power-up the word pins stand at their level before the supply, and a thin MPA2 read 1.9804 V
    (h_startup_ff_cold): MPA2 a 5 V device too.
  - Below the top step the tail was off and x5 floated: det's swings with the lower steps' light kicked it to
    2.011-2.017 V at ff_hot at steps 3 and 5 (h_gp_ff_hot); with MNK, MVD and then MX5 x5 is held, but x2, held high by MPA2, still reads
    1.982-1.984 V (g_gp_ff_hot): not fixed.
  - The gain walk's returned top step latched on (walk_return 98.3 %, h_walk_tt): below the top step the hold had
    followed another input level (the raised load lifts the input from step 4) and on re-arming det stood over
    it, tripped, and the trip froze the hold. Fix: MVR holds vg at vdd below the top step (e_walk_tt: 0.0003 %).
  - Faster pair: a larger mirror (W 2.5 / 5, s1m; lvt L 0.35, s1k) or a 60 uA tail (cutb) slowed the trip
    (1.945-2.007 V at ss_hot): the mirror's node is on the signal path. Static loads in place of the mirror left
    x2 0.3-0.4 V under vdd in the dark and a DC solution with the switch on at ff_cold (s1l). MVD's drain on det
    cost 10 mV at ss_hot (1.963 to 1.973 V, e_ovl_ss_hot, f_ovl_ss_hot).
  - The bench's 100 ps step reads Mfb's peak low: 1.429 V against 1.469 V with a 20 ps step at ff_cold (s1k's
    deck, build/dev/ring). The table is at 100 ps (gear), as attempt 4's were (trapezoidal).
  - A first mismatch run took signoff sim's default of every core (16 ngspice at once for about 1.5 min); it was
    stopped and rerun with -j 1.
- Not fixed: the three ss_hot samples over 1.98 V and the four ff_cold samples on through the recovery; the top step
  clipped at 1.5 x full scale at ss_cold; steps 3 and 5 at ff_hot 2-4 mV over the rating. Next: raise the pair's
  threshold (mirror 1 : 3, about 75 mV: after MLB is off det rises at about 0.5 V/ns, so it costs tens of ps) and
  size MND and MNR for a smaller offset, which also takes the step-0 clipping at ss_cold further off; the speed at
  ss_hot needs about 50 mV of Mfb back (MP1 on vdd was 70 mV faster but put 1.99-2.00 V across the inverter's devices,
  so it needs that inverter's input kept under vsw another way); x2 held away from vdd below the top step as x5 is.
- Lower steps: not as it stands. At step s the full scale draws M1's current down by 2.5 % x 2^s of its 400 uA, so
  from about step 2 ordinary light already takes MDI under its 0.8 share (the top step at 1.5 x already does at
  ss_cold). A lower step would need the overload sensed as it is, not through the input's fall: Mfb's Vds (fb -
  in) against about 1.5 x the step's full-scale drop (each step's full scale puts about 0.2 V across the feedback),
  with attempt 4's estimate of 110-160 ps between 1.5 x full scale and the rating at ff_hot; MSW sized for the step's
  current (2 x full scale at step 5 is 640 uA); and a row per step at 2 x its full scale (overload --at step=s
  --at light=... --at back=...). Not built.
- Not taken into the TIA: the mismatch failures above, and the clipping and oxide regressions it brings to rows that
  are met without it; the cell and its wiring are not in the project, this note holds its design. The five attempts
  and the review of the lowest step's latch (design review R7-1) are the record for gain_clamps in signoff/pending.

## The overload clamps, sixth attempt: a trip flat over the corners, the freeze from the trip itself (not in the TIA)
Runs named are `signoff sim` runs on a copy of the project at 89445e1 with the clamp wired in as attempt 5 was (that
copy's build/runs; the wire-load runs wl*_ below on the project at 4409086's circuit); device sweeps in its build/dev/pair: the pair, mirror, MP1 and the inverters alone, det swept over a held vg at each
corner's dark levels (vdd, the hold and din from the overload runs), "trip" where x3b crosses half of vsw, and a chain
transient (det ramped over vg at 0.5 V/ns, the time to MSW's gate at 0.5 V, MSW as 8 fF).
- Kept from attempt 5: MDI, MDC, MLA : MLB 6 : 2 on the servo-held vg (MFZ, RS1 + RS2, CS, CSL), MVR and MVD, the
  inverters on vsw and MSW (lvt W 4, fb to the input). Changed: the pair MND : MNR W 1 : 2 into a 1 : 1.67 mirror (MPR
  W 1.5, MPO W 2.5); MP1 svt W 2 L 0.15 (was lvt W 1 L 0.35); no freeze pair on det: MP5 (on vsw, gate x3b) freezes
  the servo while the switch is closed, and CFZ (8 fF) with MN5 (L 6) holds the freeze about 0.2 us (40-60 ns in design review R12's runs of the
  seventh cell); MPM holds pm and
  MPA2 holds x2 at vsw below the top step (MND2, MPO2, MX5 gone); vsw at 0.959 vdd (RSW1 8 kOhm) on a 0.8 pF CSW. 21
  thin-oxide MOSFETs, five 5 V ones on the word, 4 poly resistors, 4 MIM capacitors; prbs at tt draws 2.255 against
  2.205 mA (v6c_prbs_tt, base_prbs_tt).
- The trip against the corners (device sweep, det over its hold when x2 reaches MP1's turn-on, mV):

| cell | tt | ss_cold | ss_hot | ff_cold | ff_hot | chain at ss_hot / ff_cold |
|---|---|---|---|---|---|---|
| attempt 5 (1 : 2 mirror, MND2 on the tail, lvt MP1 on vsw at 0.945 vdd) | 45 | 37.5 | 72.5 | 27.5 | 62.5 | 795 / 386 ps |
| 1 : 3 mirror, no MND2, lvt MP1 on vsw at 0.945 vdd | 70 | 57.5 | 102.5 | 57.5 | 102.5 | 801 / 448 ps |
| 1 : 1.5 mirror, svt MP1 on vsw at 0.959 vdd (the first cut) | 70 | 62.5 | 82.5 | 62.5 | 70 | 640 / 377 ps |
| 1 : 1.67 mirror, svt MP1 on vsw at 0.959 vdd (built) | 75 | 67.5 | 90 | 72.5 | 80 | 660 / 395 ps |

  The recovery's 10 uA p-p lifts det 27-47 mV over its hold (ss_hot 40-47, ff_cold 27-33 over the samples below).
- make overload (build/overload, copied to build/runs/v6c_overload; PRBS7 at -8 dBm, then 10 uA p-p; gear at 100 ps),
  against the unclamped 2.95-3.70 V and attempt 5's 1.33-1.97 V:

| corner | Mfb's gate-source | worst thin oxide, device | input's lowest | switch's gate at 0.5 V after the input first moves | the hold's walk over the strong light | wrong bits at 10 uA p-p after it |
|---|---|---|---|---|---|---|
| tt | 1.538 V | 1.800 V, xgain.xcancel.xmnc (0 to vdd) | 0.521 V | 0.51 ns (input 126 mV down) | +0.7 mV | 0 |
| ss_cold | 1.749 V | 1.749 V, xcore.xmfb (iin to vgb) | 0.576 V | 0.57 ns (input 134 mV down) | +0.2 mV | 0 |
| ss_hot | 1.815 V | 1.815 V, xcore.xmfb (iin to vgb) | 0.487 V | 0.67 ns (input 162 mV down) | +0.9 mV | 0 |
| ff_cold | 1.337 V | 1.980 V, xgain.xcancel.xmnc (0 to vdd) | 0.541 V | 0.39 ns (input 101 mV down) | +0.6 mV | 0 |
| ff_hot | 1.825 V | 1.980 V, xgain.xcancel.xmnc (0 to vdd) | 0.460 V | 0.45 ns (input 105 mV down) | +1.6 mV | 0 |

- Mismatch, 12 fixed-seed samples a corner (`signoff sim signoff/kotia.toml overload --corner C --samples 12 -j 2`,
  runs d25m_mm_ovl_ss_hot and d25m_mm_ovl_ff_cold, the built cell): every row met. ss_hot: Mfb 1.763-1.877 V (sample 6
  the highest, as in attempt 5), 0 wrong bits, the switch's gate at most 5.1 uV dark and 0.14 mV through the recovery.
  ff_cold: every thin oxide 1.980 V (the canceller's MNC, the supply), Mfb 1.25-1.40 V, 0 wrong bits, the gate at most
  0.09 uV dark and 0.07 mV through the recovery; x3 reaches at most 0.69 V there (sample 11, whose x2 stands 0.18 V
  under the nominal's in the dark), against the turning point near half of vsw (0.95 V) of the inverter that closes
  the switch: the margin left.
- The top step against the runs without the clamp (ac and noise, runs v6c_ac_*, v6c_noise_* against base_ac_*,
  base_noise_* of 89445e1, dark / 5 uA): ss_hot Zt +0.002 / +0.019 %, bandwidth -0.31 / +0.23 %, noise +0.065 / +0.057
  nA; ff_hot Zt +0.006 / +0.017 %, bandwidth -0.44 / -0.15 %, noise +0.048 / +0.045 nA (the first cut, v6_ac_*: -0.04
  / -0.15 % at ff_hot; the linearised figure moves by a few tenths from cut to cut); linear_ac_bw 0.10 and 0.09 %
  (limit 3). Leak at ff_hot (device run build/dev/leak/leak_ff_hot.sp, the first cut's cell, whose MPO does not touch
  the input: fb 0-0.3 V over the input): 15 pA from the input, 11 pA from fb (junctions), 1 fA across the feedback.
- gain_prbs (runs v6c_gp0_125, v6c_gp35, v6c_gp0_150_ss_cold; without the clamp: the datasheet's table from the CI
  sign-off run of 8a142ac, the same circuit, and base_gp0_150_ss_cold):

| step, share of full scale | corner | bit errors | DCD, % UI | swing, mV | thin oxide, V | without the clamp: DCD, swing |
|---|---|---|---|---|---|---|
| 0, 1.25 x | ss_cold | 0 | 1.288 | 275.3 | 1.62 | 1.30, 275 |
| 0, 1.25 x | ff_hot | 0 | 0.364 | 235.6 | 1.98 | 0.35, 235 |
| 0, 1.5 x | ss_cold | 0 | 3.343 | 314.4 | 1.62 | 3.358, 313.8 (base_gp0_150_ss_cold) |
| 3, 1.5 x | ss_cold | 0 | 2.282 | 321.4 | 1.62 | 2.30, 322 |
| 3, 1.5 x | ff_hot | 0 | 0.087 | 261.9 | 1.98 | 0.07, 262 |
| 5, 1.5 x | ss_cold | 0 | 4.674 | 309.0 | 1.62 | 4.69, 309 |
| 5, 1.5 x | ff_hot | 0 | 0.914 | 271.7 | 1.98 | 0.92, 272 |

  The thin oxide at ff_hot is the canceller's MNC on the supply at every step (steps 3 and 5 read 1.982-1.984 V in
  attempt 5, x2 kicked over vdd). The top step at 1.5 x at ss_cold no longer clips (attempt 5: 4.19 % against 1.87 %
  on 02cb0d2). Start-up at ff_cold (v6c_startup_ff_cold): ratio 0.212 %, thin oxide 1.98 V (the supply). Gain walk
  (v6c_walk_*): at tt walk_zt 1.398 %, walk_return 0.004 %, offset 1.860 mV, oxide 1.8003 V (x2 on MND, 0.3 mV over
  vdd; when in the walk was not read); at ff_cold 0.996 %, 0.010 %, 4.07 mV, 1.98 V (the supply); at ff_hot 1.202 %,
  0.177 %, 4.39 mV, 1.98 V (the supply); the datasheet's tt 1.397 % and 1.86 mV, its largest offset 4.393 mV at
  ff_hot. prbs at tt: 0 errors, DCD 0.018 against 0.005 %, swing 206.0 against 205.5 mV, 43.7 against 40.0 CPU-seconds
  (signoff sim under /usr/bin/time, each beside one other run, the machine loaded by other work; the prbs deck prints
  no iteration count).
- Also with the clamp (the first cut, 1 : 1.5, whose pins and loads are the built cell's): stability at ss_hot
  (v6b_stability_ss_hot): the TIA's Tian margin 72.7 degrees (the datasheet's ss_hot without it: 69.3), the dummy's
  78.4, the tracking loop's 78.9; gain_steps at ss_cold (v6b_gain_steps_ss_cold, the block fixture carries the clamp):
  its ten rows met, gain_tian 55.4 degrees (54.25 without), gain_drop 5.615 dB and gain_peak_gate 0.0099 mV as
  without.
- Met on the way (overload at ss_hot unless named; runs <name>_<corner> in build/runs, the cell from build/dev/v6.py):
  - An lvt PMOS at L 0.15 has no model in the kit (lvt PMOS from L 0.35): ngspice stopped, "could not find a valid
    modelname" (a_ovl_ss_hot).
  - A freeze from a fixed sink (MPO2, half of MNR's current, against MNF from din) in place of MND2: the comparison
    has little gain at L 0.15 and sat near balance in the dark, so the servo froze in the dark at ff_cold (fz 0.94 V,
    c2_ff_cold) and ff_hot (sweep). With MPR at W 1 (1 : 3 mirror) MNR starved (pm 0.2 V over tl) and the servo held
    det 59 mV under vg (b_ss_hot). Dropped.
  - MND2 on the pair's tail (attempt 5's freeze) cost 48 mV of Mfb (f 2.002 V against c 1.954 V); a freeze pair on its
    own tail still read 1.993 V (p1): the third device on det. A wider pair (W 2 : 4) at the same tail starves MNR and
    tripped at 20 mV at ff_cold (sweep); L 0.3 read 2.044 V (e).
  - The freeze from the trip (MP5 on x3b) let the hold walk 30 mV up over the strong light (q1): it followed the count
    of freezes, 64 (one per run of ones) for 30 mV and 32 for 18 mV, about 0.5 mV a freeze (MFZ's charge left on vr at
    each turn-off is the likely path, not traced). A walked hold lowers det's dark level further (MLA weaker) and the
    last edges after runs of zeros read 2.10 V at ff_hot (r1_ff_hot, det 54 mV under vg). MN5 at L 6 halved the
    freezes (z6: 18 mV, 1.952 V); CFZ holds the freeze over the runs of zeros: 1-2 mV.
  - A 50 fF CFZ charged from vsw sagged MSW's on-state gate to 1.39 V and read 2.120 V (y4): with the switch closed,
    out - in is the switch's drop at the amplifier's pull-up current, and Mfb's gate follows out on Cboot, so Mfb
    creeps up while the switch is on (the worst peaks came 1-2 ns after closing). vsw at 0.959 vdd and CSW 0.8 pF:
    1.933 V (r1). The higher vsw moved an lvt MP1's turn-on up at ff_cold (x3 at 0.22 V through the recovery,
    r25_ff_cold), which the svt MP1 takes back.
  - MSW at W 6 and W 8: 2.049 and 2.080 V, on the last strong edge (s6, s8, before the freeze's hold; not traced).
    Hysteresis (MLH, two or four more of MLA's fingers while the switch is on): 1.972 and 1.985 V (h2, h4): the switch
    already holds through each run of ones. Half-size MLA/MLB: 1.965 V, det's recovery lift 35.5 mV (q2). MVD off det:
    1 mV (q1 against t2b); kept.
  - The 1 : 3 mirror with the lvt MP1 tripped late at the hot corners: 1.982 V at ff_hot (r3) against 1.934 V at 1 :
    1.67 (r25). An svt MP1 at L 0.15 flattens the trip over the corners (the sweep's table; why was not traced) and
    switches 0.1 ns sooner at ss_hot: 1.794 V at ss_hot and 1.823 V at ff_hot (d2, 1 : 1.5, without MVD).
  - MPM held pm at vdd: the word's edge kicked pm 4.5 mV over vdd in the gain walk at tt (walk_oxide 1.804 V on MNR,
    v6_walk_tt); the same kick at ff would be over the rating (not run before the fix). Fix: MPM to vsw (v6b_walk_tt:
    1.8003 V, x2 then 0.3 mV over vdd at tt; v6b_walk_ff_cold and v6b_walk_ff_hot: 1.98 V, the supply on the
    canceller).
  - The first cut (1 : 1.5 mirror; runs mm_ovl_ss_hot, mm_ovl_ff_cold, v6_*, v6b_*) met every check above (ss_hot
    samples 1.755-1.879 V, five corners 1.30-1.83 V), but through the recovery at ff_cold sample 11 took x3 to 0.82 V
    and MSW's gate to 26 mV. The 1 : 1.67 mirror over the same samples: 0.69 V and 0.07 mV, the ss_hot samples
    1.763-1.877 V.
- Wire loads on the clamp's own nodes (gain_ctrl, 0.1 fF/um in a cell about 15 x 12 um: det 0.8, the tail 0.4, x2
  0.6, x3 0.4, x3b 0.6, ctl 1.5 fF out to MSW): they cost about 57 mV of Mfb at the hot corners, 1.872 V at ss_hot
  and 1.881 V at ff_hot against 1.815 and 1.825 V (runs wl2_ovl_ss_hot, wl2_ovl_ff_hot). A first, larger estimate
  (det 1.5, the tail 1, x2 1, x3 0.5, x3b 1, ctl 1.5 fF) read 1.897 and 1.907 V (wl_ovl_*). det is the slow node.
- Mismatch with the wire loads, 12 fixed-seed samples (runs wl2_mm_ff_hot, wl2_mm_ss_hot): ff_hot Mfb 1.837-1.953 V
  (sample 7 the highest; the same samples without the wire loads, a clone's run a_mm_ff_hot: 1.796-1.911 V), every
  thin oxide at most 1.98 V (the supply), 0 wrong bits, the switch's gate at most 0.30 mV dark and 0.39 mV through the
  recovery; ss_hot Mfb 1.799-1.929 V (sample 7), 0 wrong bits. ff_hot spreads most and reads highest, so the
  mismatch rows run ff_hot and ff_cold (closing through the recovery); ss_hot is not in CI.
- The bench's time step: the first 0.7 us of the overload deck (the highest peak is on the first strong edge) with
  gear at 20 ps against 100 ps reads Mfb 8.7 mV higher at ff_hot (1.8899 against 1.8812 V) and 8.4 mV higher in
  sample 7 (1.9609 against 1.9525 V): copies of the wl2_mm_ff_hot run decks, plain ngspice. So the worst sample's
  margin to the rating is about 19 mV. (Attempt 5's 40 mV under-read was the trapezoidal rule's.)
- The CI sign-off run of 4409086 (the clamp wired in as above, clean clone, `.ci/run`, alone on the machine but for one
  reviewer's single ngspice from 15:20): exit 1, kotia SIGNOFF FAIL, 81 of 84 items met; 2003 s and about 14,400
  CPU-seconds (238.0 + 1.7 min) against the 10,000 asked (8a142ac without the clamp: 1051 s, about 7,360). Every
  overload row met: Mfb 1.358-1.882 V at the five corners, 1.29-1.45 V over ff_cold's 12 samples and 1.84-1.95 V
  over ff_hot's, every thin oxide at most 1.98 V and 0 wrong bits after it in all 29 runs. Every other row met
  but three of gain_cancel's (gain_cancel_pm, gain_cancel_fast_pm, gain_cancel_off_leak: no value at tt and ss_hot).
  - gain_cancel: at step 6's 320 uA mean its free DC solve failed source stepping and ngspice's transient fallback
    left the canceller at 6.3 uA with out - in at 126 mV (vgc 1.04 V; its run.log at tt), the state of the fixture's
    tone at step 6 in 219243d (section below), so the slow loop's .ac found no crossover.
  - The cost: per bench from its run folders' file times, against 8a142ac's: overload 2,845 s (29 runs) against 345
    (5); gain_steps 2,090 against 900; gain_cancel 1,080 against 511; gain_walk 880 against 429; model_fit 812
    against 236; model 694 against 357; ratio 1,209 against 946. gain_steps' runs logged 12-139 failed dynamic
    gmin steps each against 0-3. Cause, from its first operating point at ss_cold (a copy of its run deck cut after
    that op, plain ngspice): 1,242 Newton iterations with the clamp against 240 without; 894 with MSW taken out,
    1,516 without the inverter chain, 272 with MFZ (the servo's switch) replaced by 1 kOhm, 702 with a 1 GOhm
    resistor across MFZ, 728 with MFZ's gate on vss, 382 with an NMOS (gate on vdd) across MFZ; a .nodeset on vg, vr
    and det changed nothing (1,397). So the servo's island (vg, RS1, RS2, vr), reached only through MFZ, which is off
    while Newton starts from zero, is most of it. Not fixed; a transmission gate in MFZ's place (its NMOS on the
    freeze's complement) is the next cut to try, its charge on the hold to be measured.
- Taken back out of the TIA: its CI cost and gain_cancel's wrong state. The design (cells/ovl_clamp.sch and its
  wiring with the wire loads above) is not in the project; this note holds it. Next: a DC path for the servo's
  island that the freeze can stand (or a servo whose hold is not a floating island), the cell's iterations against
  the circuit's measured op by op, gain_cancel's mean states found as gain_steps finds them (vgc held, bisection),
  and fewer mismatch runs in CI (at about 98 s a run under the sign-off's load, 24 runs cost 2,350 s).
- Not run or not done: mismatch at ss_cold and tt; the lower steps at 2 x full scale (the clamp is armed at the top
  step only); ac and noise at tt, ss_cold and ff_cold outside the CI run.
- Its review (design review R11, on 4409086) found what the runs above did not: 2 of 12 samples at ss_cold close the
  switch on full-scale data (the trip's spread, about 20 mV of det, against a 66.7 mV trip and a 41-44 mV lift),
  slow light is followed by the servo and not clamped (a 10 us ramp to 150 uA at ff_cold: Mfb 2.28 V) or makes it
  chatter, and after entering the top step the clamp is blind for about 1.3 us (the hold preset at vdd). The next
  cut starts from those.

## The overload clamps, sixth attempt beside it: Mfb's drain-source against a poly drop (not taken)
Built beside the sixth attempt above, on its own copy; the sixth attempt's detector was taken instead. Runs named are `signoff sim` runs on a copy of the project at 89445e1 with this clamp wired in (that copy's build/runs; base_* from a clean
worktree of 89445e1; c2_* are the cell as it stands, c1_* the same with the pair's bodies on vdd, v*_ the cuts
before); device runs of the cell alone, on the unclamped TIA's waveforms as sources, in build/dev.
- Built (on the copy, as cells/ovl_clamp.sch in gain_ctrl; 16 thin-oxide MOSFETs, six 5 V ones on the word, 3 poly resistors, 2 MIM
  capacitors): MNS (half of bias_gen's MNREF, on ibias) pulls 10 uA through RTR (res_high_po, 0.35 x 32 um) from fb
  to fbs, MPS puts the same 10 uA back into fb, and CTR (0.39 pF) carries fb's edges across RTR. The drop follows Rf
  (the reference current does not follow poly): 0.27-0.36 V in the dark (clamp_drop_dark_v). An lvt PMOS pair
  (W 8 L 0.35, 240 uA tail, bodies on vsw) compares fbs with the input into an lvt NMOS mirror; x drives an lvt
  inverter and the driver on vsw (0.945 vdd) and MSW (attempt 4's, lvt W 4 from fb to the input). Below the top
  step MPBU, MNBC and MNSC switch every current off and MNK holds x at vss. Standing current at the top step 260 uA
  at tt (232-270 uA over corners, device runs; prbs at tt draws 2.456 mA, run c1_prbs_tt).
- Full scale is not a fixed 0.2 V across the feedback: Rf follows the poly corner, and the 1.25 x row peaks at
  Vds 0.241 V at ff_hot and 0.310 V at ss_hot (overload --at light=12.5e-6 with an earlier cut in, runs
  v7b_fs125_*). The DC trip (the switch gate at 0.5 V, device runs at each corner's dark input level) sits
  0.263 / 0.347 V at ff_hot / ss_hot, 0.305 at tt, 0.327 at ss_cold, 0.260 at ff_cold: 1.1 x the 1.25 x peak.
- make overload (build/overload, kept as build/runs/c2_ovl_5corners), against 2.95-3.71 V unclamped (base_ovl_*):

| corner | Mfb's gate-source | worst thin oxide | input's lowest | switch gate, dark / recovery | wrong bits after |
|---|---|---|---|---|---|
| tt | 1.650 V | 1.800 V, the supply (xcancel.xmnc) | 0.503 V | 0.2 uV / 44 uV | 0 |
| ss_cold | 1.741 V | 1.741 V, Mfb | 0.559 V | 0.001 uV / 48 uV | 0 |
| ss_hot | 1.883 V | 1.883 V, Mfb | 0.463 V | 1.8 uV / 60 uV | 0 |
| ff_cold | 1.456 V | 1.980 V, the supply | 0.509 V | 0.03 uV / 33 uV | 0 |
| ff_hot | 1.955 V | 1.980 V, the supply | 0.426 V | 121 uV / 163 uV | 0 |

  The same with the bodies on vdd (c1_ovl_5corners): within 13 mV of Mfb at every corner.

- Mismatch, 12 fixed-seed samples (runs c2_mm_ss_hot, c2_mm_ff_cold): ss_hot Mfb 1.862-1.909 V, the switch gate at
  most 2 uV dark and 60 uV through the recovery, 0 wrong bits; ff_cold Mfb 1.410-1.479 V, the gate at most 35 nV /
  33 uV, 0 wrong bits, the supply's 1.98 V in 11 samples but 1.986 V in sample 7, ctl to y across MPI and MNI (the
  driver's drain against its gate); the same deck with gear reads the supply's 1.98 V (build/dev/gear_s7), so it is
  the trapezoidal rule ringing at the bench's 100 ps step, as attempt 5 found; the bench is not changed. With the
  bodies on vdd (c1_mm_ss_hot, c1_mm_ff_cold) every ff_cold sample read the supply's 1.98 V and ss_hot 1.865-1.914 V.
  At ff_hot (not among the ss_hot and ff_cold samples) the DC trip spreads 0.223-0.276 V over 12 seeds (device runs
  trip_finmm_ff_hot_*, bodies on vdd), against the 1.25 x row's 0.241 V: two of twelve would close the switch there.
- Failed: the top step's bandwidth and noise (ac and noise benches, c1_* against base_*, dark / 5 uA; c2_ac_ff_hot and
  c2_noise_ff_hot read the same within 0.01 MHz and 0.001 nA): ss_hot Zt
  -0.02 / +0.03 %, bandwidth 114.9 / 110.3 against 127.7 / 118.8 MHz (-10.0 / -7.2 %), noise 17.65 / 17.82 against
  17.26 / 17.45 nA; ff_hot Zt +0.01 / +0.02 %, bandwidth 160.9 / 155.1 against 177.1 / 168.1 MHz (-9.2 / -7.8 %),
  noise 18.60 / 18.68 against 18.39 / 18.42 nA. Cause: in the dark MPA carries the whole tail, so the tail follows
  fbs, which follows fb through CTR; MPB's gate-source capacitance (off, mostly overlap) then stands from the input
  to fb, 3.7 fF dark and 4.5 fF at 5 uA beside Cf's and the off shunts' 23.5 fF, and fb carries 62 fF through CTR,
  MPA and the tail's source (device run cap_final_ff_hot, 100 MHz). With MPB's gate moved to din the bandwidth
  loss at ff_hot is 4.8 / 1.9 % (xa_ac_ff_hot), with the fb side moved to din 0.55 / 0.24 % (xb_ac_ff_hot): the
  fb side costs it all. Not fixed. Next: the input and fb each behind a small PMOS follower and the pair an NMOS
  one at the followers' level, so that the input's side is the one conducting in the dark. A first cut of that in
  the cell alone (device runs cap_v20_ff_hot, et_v20_*): fb to the input 0.02 fF, the input 2.4 fF, fb still 34 fF
  (not traced), and the switch gate 345 ps later at ff_hot than this cut's (the followers lag about 80 ps and the
  lvt PMOS mirror, W 16 L 0.35, turns off slowly); its headroom at ss_cold is not checked.
- Steps 3 and 5 at 1.5 x at ff_hot read 1.9812 / 1.9813 V with the pair's bodies on vdd (c1_gp3_ff_hot, c1_gp5_ff_hot;
  1.98 V without the clamp, base_gp*): while disarmed, MPA's and MPB's drains are kicked a millivolt under vss. Fix:
  the bodies on vsw, 0.1 V under vdd (c2_gp3_ff_hot, c2_gp5_ff_hot: 1.98 V, the supply; the switch gate's delay the
  same within 1 ps, device runs et_final2_*).
- gain_prbs otherwise (c1_gp* against base_gp*): steps 0 (1.25 x), 3 and 5 (1.5 x) at ss_cold and ff_hot, 0 errors,
  DCD within 0.16 points (step 0 at ff_hot 0.509 against 0.349 %; 0.494 % in c2_gp0_ff_hot), swing within 1.3 mV;
  step 0's delay is 129 ps longer at ff_hot and 64 ps at ss_cold, the bandwidth above. Leak at ff_hot (device run
  build/dev/leak_ff_hot, fb 0-0.24 V over the input): 3.9 pA from the input; 0.13-0.40 uA net into fb (MPS against
  MNS).
- Met on the way (runs v*_ovl_*; device runs et_*, fs_*, trip_* in build/dev):
  - A plain 5-transistor comparator (pair W 2-4, 40-80 uA, NMOS mirror) and a NAND with a 5 V series device: Mfb
    2.02-2.09 V at ss_hot and 2.09-2.23 V at ff_hot (v1-v3). At ff_hot the lvt PMOS's threshold is about 0.05 V, so
    the tail stands only about 0.6 V over fbs (0.28 V in the dark) and a mirror at 0.6-0.9 V leaves MPA in triode (x
    0.14 V in the dark); the mirror's diode (W 4 L 0.5, about 34 fF of gate) turns off slowly as MPA lets go. A
    fixed half-tail sink in place of the mirror never tripped (2.31-2.64 V, v4, v5b): the tail gave 69 of 80 uA at
    ss_hot. Fix: W 8 pair, a small mirror (W 6 L 0.25), the bodies off the tail (on vdd, now vsw), whose body
    effect lifts the tail at ff_hot: at 1.25 x the inverter's dip fell from 0.38 V to 37 mV (fs_v7b_ff_hot,
    fs_v7e_ff_hot; 0.12 V in the final cut with its 240 uA tail, fs_v7u_ff_hot).
  - Latch loads (diodes and cross-coupled pairs) and folded cascodes (v8-v16): the latches never regenerated (the
    pair in triode, as above); a folded cascode with an L 0.15 PMOS mirror sat 0.54 V over its low level in the dark
    (the mirror gave 2.1 x at unequal drains), with L 0.35 it was hard but 100 ps slower at ss_hot and tripped at
    1.25 x at ff_hot (fs_v15a_ff_hot). Not taken.
  - MPI's body on vdd: 2.073 V, vdd to ctl kicked under vss (v7a_ovl_ff_hot); MPI's well on vsw. Then 2.014 V, MNI's
    gate (y, on vdd) over ctl's undershoot (v7g_ovl_ff_hot); MPX on vsw too.
  - A lead from the input's fall (a half-size pair, din against the input, into the same mirror): 100 ps faster at
    ff_hot, but at 1.25 x the inverter fell to 0.96 V and the switch gate rose to 0.12 V (fs_v7p_ff_hot). Not taken.
  - Positive feedback from y to x (a weak PMOS, MPF) and a quarter-tail cross device on the mirror (MNC): no faster.
  - A device deck without signoff's .spiceinit (ngbehavior hsa) stopped on the kit's lvt NMOS at ff, 105 C ("Pclm is
    not positive", W 2 a finger, L 0.15); the decks in build/dev copy it.
- Also with the clamp: startup at ff_cold, ratio 0.217 %, oxide 1.98 V, the supply (c1_startup_ff_cold); gain_walk at
  tt, walk_zt 1.401 %, walk_return 0.006 %, offset 1.860 mV, oxide 1.839 V (c1_walk_tt; the datasheet's tt walk_zt
  1.397 %); prbs at tt, 0 errors, DCD 0.101 against 0.005 %, swing 204.5 against 205.5 mV, delay 64 ps longer,
  2.456 against 2.205 mA, 43.2 against 38.2 CPU-seconds (c1_prbs_tt and base_prbs_tt, side by side). Not run: ac and
  noise at the other corners, the c2 cut's startup, gain_walk and prbs. Not taken into the TIA: the bandwidth and
  noise above, and the trip's mismatch margin at ff_hot at 1.25 x full scale. The cell and its wiring are not in the project; this note holds its design.

## The block fixture's tone at step 6 landed in another operating point (CI sign-off run of 219243d)
- Symptom: gain_bw_confirm read 14.2 % at tt (limit 3): step 6 at its mean light, the tone's Zt 0.195 against the
  .ac's 0.223 kOhm at 656 MHz; every other state within 0.6 %.
- Cause: each analysis solves its own operating point, and the tone's transient took ngspice's transient fallback to
  a state with vgc at 1.02 V and out - in at 125 mV (the canceller mostly off), where the .ac's own point had vgc at
  0.82 V and the canceller at 265 uA (a plain-ngspice copy of the run's deck printing vgc at the tone's start). The
  canceller's integrator has no DC path of its own, so a fallback that stops early leaves it anywhere; the fast
  start's degeneration had moved the solver's path.
- First fix: at steps 6-7 Tian's runs and the tone held vgc at the state's own level through rhold_gc. The tone then
  agreed, but the mean state's own solve at tt, now from another starting point, failed gmin and source stepping
  and the fallback left the canceller at 6 against 265 uA (Zt 0.169 kOhm, peaking 2.24 dB; run gs_hold_tt): the
  free solve of that state had only been lucky.
- Fix: at steps 6-7 the mean's DC state is found with vgc held, by bisection on the hold's level to the point where
  the hold carries no current (the OTA balanced; twelve halvings, 0.4 mV), and the state's analyses keep the hold
  (no DC current in it, and the canceller's loop, under 20 kHz, out of the .ac, as at the peak); the dark states
  hold vgc at their own level for Tian's runs and the tone.

## The fast start's margin above the mean, and its length (found in review R9)
- Symptom: gain_cancel_fast_pm read the fast loop at each step's mean only; MCS's gm grows with the light, so the
  crossover climbs towards the sense's pole (the reviewer's decks: 58.2-58.4 degrees at ff_cold, 1.6 mA, and at
  ss_cold, step 6 at 480 uA). And the fast start ran 15-23 us (ff_cold to ss_hot, to under 1 % of its tail), longer
  than the 15 us the texts said: at 20 us of settling 1.1 uA of it was still on at ss_cold in gain_cid.
- Fix: the bench reads the fast loop and its step's overshoot at the mean and at 1.5 x it, both under the row: run
  gc_r9 (five corners), 63.1-77.5 degrees, the crossover up to 547 kHz, the overshoot 6.5 % or less (ss_cold, 1.5 x);
  gain_prbs at steps 6-7 and gain_cid settle 25 us. Not fixed: the fast start needs g6's edge (a supply ramp slower
  than about 30 us gets none, and at 1.5 mA a 100 us ramp left the canceller latched off), and while it runs it is a
  0.36 MHz high-pass on the data (R9-2, R9-3 in the design review; the datasheet says both).


## On-chip decoupling against the package's 2 nH (design review R10-2; not taken)
Runs are `signoff sim` runs of pump_supply at ff_cold on a copy of the project at 89445e1 with both bonds at 2 nH
(that copy's build/runs).
- Symptom: with 2 nH on each of vdd and vss the pump's tone reads 135.2 / 133.4 uV (dark / lit) against the 100 uV
  row (ps2n_ffc); the pins ripple 0.153 mV p-p each against the board.
- Tried: MIM decoupling between the IP's vdd and vss (cap_mim_m3_1, 28.6 um units; about 10 and 20 pF): worse, 151.3
  / 169.1 and 167.4 / 167.8 uV (ps2n_dc6, ps2n_dc12), the pins' ripple only down to 0.146 and 0.132 mV.
- Cause: the tone follows each pin's own bounce against the board, where the bias source, the word's drivers and the
  next stage return, not the supply's difference across the chip: 2 nH on vdd alone reads 66.3 / 68.9 uV with vdd's
  pin at 0.141 mV (ps2n_vddonly), on vss alone 60.1 / 61.2 uV with vss's pin at 0.151 mV (ps2n_vssonly). An undamped
  capacitor between the pins adds a resonance with the two bonds and no path to the board.
- Not fixed: the datasheet keeps its 1 nH a pin. Not tried: a damped (series-R) decoupling, or the next stage and
  the bias returned to the pins.

## The canceller, fifth cut: a fast start on the error, and an override for a starved input (design review R7-1, R7-2, R9-2, R9-3, R10-3; not taken)
The fourth cut's fast start ran only on g6's rising edge (CT from g6 into ta, MTK ramping it down over 15-23 us), and
light over the core's own capacity before the canceller held its mean latched it off. The fifth cut keeps the slow
loop (the five-transistor OTA, MCS, MCO, the sense, Cc) and the fast start's tail (MNTF, 6 uA, RDA, RDB) and replaces
what switches that tail on (the copy's cells/gain_cancel.sch):
- A window detector on the same so, si: two equal lvt PMOS pairs (MDA, MDB; MDC, MDD) on one 0.25 uA tail from ibias
  (MBN, MBP, MDT), in their own well on td. ta rises on CT (1 pF) while out - in stands over nUT ln 4 (the 1 : 4
  mirror MDNA, MDNB), 15-35 mV over the main pair's balance; tb on CT2 (1 pF) while in - out stands over nUT ln 2
  (1 : 2, MDNC, MDND), 40-60 mV under it. Either joins the fast tail to the pair (MFS, MFS2, svt W 8). Light arriving
  at any time, enabling, any supply ramp, and a canceller over the mean start it; it ends a few us after the error is
  back inside the window. CT's kick from g6 and MTK are gone.
- An override for a starved input: MRA, a copy of M1 on its own 5 V tap of the input (MSN to xm; MXP, 5 V, holds xm
  at vdd off), against MRB, a quarter copy on din (the dummy's input, the dark input level), mirrored by MRP, MRL:
  stv rises once M1 carries under about a quarter of its dark current (in about 0.17 V under din). MINV takes stn
  down (held about 1 us by CS against MRL2) and MFO lifts so, so that the pairs read a large out - in, the sign of
  the feedback's current, where so and out would be below ground and si left at MSI's |Vt| (the latch of R7-1).
  MTBK holds tb at vss meanwhile; MRK clamps stv at an svt Vgs, so MRA's drain stays within 1.7 V of its gate with
  xm below ground.
- 23 MOSFETs (two of them 5 V) and 2 MIM (CT2, CS) added, MTK taken out; the oxide list now holds 81 thin-oxide
  devices (61 before); one more well junction in gain_ctrl.spice (td) and in gain_cancel's lone copy. Off (steps
  0-5) xm sits at vdd, so and si are joined, ta, tb and stv at vss, stn at vdd.

Runs named are in build/runs/ of a copy of the project at 89445e1 with the fifth cut wired in: `signoff sim` runs (gc_*, cid_*, gp6_*, gp7_*, su_*, pu_*,
ac_ff_hot, noise_ff_hot; base_* of 89445e1 from a worktree), and probe decks made from the benches' run.sp with the
fifth cut's netlist swapped in: the block fixture with the photodiode written as the kit's pw2nd junction (440 um2,
about 0.5 pF) in place of cpd (r71f_*, ramp*, late_*, en_*), and the whole TIA from gain_cid's deck, settled dark 25 us
at step 7 (r71t_*). Bits there are sliced at the output's mean over the run's last 20 us. The fixture probes set vgs
from the gain_cancel run and leave vrbot at the fixture's 0.4 V (the replica string only).

gain_cancel at five corners (runs gc_*; the fourth cut's figures from the datasheet in brackets):

| corner | slow crossover, .ac / 5 % steps, kHz | margin, deg | fast loop, kHz / deg | its 5 % step | enabling, 2 % | 1.5 x step, 2 % | off on the input |
|---|---|---|---|---|---|---|---|
| tt | 9.3, 10.0 / 9.9, 10.2 | 87.4 (87.4) | 302-430 / 66.9 (67.4) | 3.6 % | 29.4 us (20.1) | 49 us (49) | 8.42 fF, 0.65 pA |
| ss_cold | 13.3, 13.4 / 13.2, 13.5 | 86.2 (86.2) | 360-491 / 62.8 (63.1) | 6.8 % | 30.9 us (7.9) | 38 us (38) | 8.67 fF, 0.72 pA |
| ss_hot | 5.4, 5.7 / 5.7, 5.7 | 87.7 (87.7) | 244-346 / 68.5 (68.9) | 2.4 % | 19.0 us (17.1) | 70 us (70) | 9.17 fF, 1.23 pA |
| ff_cold | 16.3, 17.2 / 17.2, 17.5 | 86.9 (86.9) | 385-544 / 65.1 (65.7) | 5.0 % | 28.0 us (22.6) | 29 us (29) | 7.68 fF, 0.64 pA |
| ff_hot | 6.7, 7.4 / 7.4, 7.6 | 88.3 (88.3) | 252-381 / 70.4 (70.9) | 1.4 % | 42.9 us (15.3) | 60 us (60) | 8.11 fF, 1.15 pA |

The 1.6 mA DC state at step 7, the DC latch of the fourth cut, now solves with the canceller on (1408 uA at ss_cold,
1456 at ff_hot). The off input load is 0.27-0.37 fF more and its leak 0.6-1.2 pA against under 1 fA (MSN's drain, with xm held at
vdd behind it; row gain_cancel_off_leak 1 nA; the dummy's copy MCOD is not grown for it, as it was not for MSI). The top step at ff_hot (ac_ff_hot, noise_ff_hot against base_ac_ff_hot, base_noise_ff_hot,
dark / lit): Zt 17.634 / 18.163 against 17.633 / 18.163 kOhm, bandwidth 177.27 / 168.17 against 177.06 / 168.14 MHz,
noise 18.389 / 18.419 against 18.391 / 18.417 nA: nothing measurable.

gain_cid (step 7, 1 mA p-p, runs cid_*; cid_ss_cold and cid3_ss_cold the same netlist): 0 errors at every corner;
creep 1.87 / 3.58 / 1.55 / 2.25 / 1.11 % at tt / ss_cold / ss_hot / ff_cold / ff_hot (1.87 / 3.64 / 1.54 / 2.24 /
1.10 before); the canceller moves 0.3-3.5 % of the p-p across the runs; oxide 1.80 / 1.62 / 1.62 / 1.98 / 1.98 V.
gain_prbs at step 7, 1 mA p-p (gp7_*): 0 errors, DCD 1.18 / 1.60 / 1.45 / 0.87 / 0.69 % UI, oxide 1.80 / 1.62 / 1.62
/ 1.98 / 1.98 V; at step 6, 1.5 x (gp6_*): 0 errors, DCD 1.89 / 2.34 / 2.33 / 1.35 / 1.06 % UI (ss_cold and ff_hot
as before, 2.333 and 1.063), oxide 1.80 / 1.62 / 1.642 / 1.98 / 1.98 V (ss_hot: shunt 6's gate to the input, no
row there, not compared). startup (su_*): ratio 2.43 / 0.21 % at ss_cold / ff_cold (2.43 / 0.21 before), oxide
1.679 / 1.98 V (1.700 / 1.98); powerup (pu_*): to 0.1 % in 12.33 / 5.51 us (12.18 / 5.41), oxide 1.750 / 2.475 V
(1.849 / 1.98; not fixed, below).

Light over step 7's full scale from dark (R7-1), the canceller's current per light period (uA) at 11, 16, 21, 30,
58 us, the last wrong bit, the input's lowest late in the run (after 40 us on the fixture, 30 us on the whole TIA),
the thin oxide over the run and after 30 us:

| run | 11 | 16 | 21 | 30 | 58 us | last wrong bit | input, late | oxide: run / after 30 us |
|---|---|---|---|---|---|---|---|---|
| fixture, 2 mA square, ss_cold (r71f_2m_ss_cold) | 0.6 | 1.5 | 249 | 1447 | 853 | 21.8 us | 0.665 V | 2.09 / 1.62 V |
| fixture, 2 mA square, ff_hot (r71f_2m_ff_hot) | 2644 | 1674 | 1068 | 1019 | 961 | 11.6 us | 0.548 V | 2.61 / 1.98 V |
| fixture, 1.5 mA square, ss_cold (r71f_1m5_ss_cold) | 0.6 | 8.6 | 521 | 545 | 587 | 17.1 us | 0.712 V | 1.99 / 1.62 V |
| fixture, 1.5 mA square, ff_hot (r71f_1m5_ff_hot) | 1149 | 1032 | 942 | 832 | 710 | 7.8 us | 0.573 V | 2.43 / 1.98 V |
| fixture, PRBS7 2 mA, ss_cold (r71f_p2m_ss_cold) | 8.6 | 138 | 765 | 782 | 793 | 15.9 us | 0.648 V | 1.68 / 1.62 V |
| fixture, PRBS7 2 mA, ff_hot (r71f_p2m_ff_hot) | 14.5 | 14.7 | 15.4 | 15.0 | 15.1 | never | -0.548 V | 2.10 / 2.10 V |
| whole TIA, 2 mA square, ss_cold (r71t_2m_ss_cold) | 0.5 | 39 (17 us) | 325 | 1277 (32 us) | 965 (43 us) | 22.7 us | 0.688 V | 2.21 / 1.62 V |
| whole TIA, 2 mA square, ff_hot (r71t_2m_ff_hot) | 225 (9 us) | 1780 (13 us) | 1256 | 1075 (32 us) | 1016 (43 us) | 10.6 us | 0.556 V | 2.63 / 1.98 V |
| whole TIA, PRBS7 2 mA, ss_cold (r71t_p2m_ss_cold) | - | - | - | - | 788 (46 us) | 16.2 us | 0.644 V | 2.20 / 1.62 V |

The fourth cut, the same fixture deck (old_r71f_2m_ss_cold): the input at -0.77 V to the end, M1 at -69 uA, thin
oxide 2.15 V. Where the whole TIA's oxide is over 1.98 V it is before acquisition: out under ground against the
loads on vdd (2.21 V, ss_cold), MNA's drain (2.63 V, ff_hot, below). Once acquired every run reads the supply itself
or less; no light level tried here (to 2 mA p-p) puts a thin oxide over 1.98 V once the canceller has acquired.

Supply ramps with the light on from the start (ss_cold, square 1.28 / 1.5 mA p-p; time from the start to within 2 % of
the canceller's end current, bits wrong until): 30 us ramp 95 / 87 us (wrong to 30 / 40 us); 50 us ramp 111 / 104 us
(49 / 56 us); 100 us ramp 149 / 147 us (96 / 100 us) (ramp*_ss_cold; the fourth cut 442 and 780 us at 50 and 100 us,
640 uA DC, and latched off at 100 us, 1.5 mA). At ff_hot, 100 us ramp, 1.5 mA p-p (ramp100g_1.5e-3_ff_hot, gear, the lone
off copy left out): 129 us, bits wrong to 69 us, oxide 1.98005 V (stn 0.05 mV over vdd). Light arriving 50 us after the word is at step 7 (1.28 mA p-p square):
within 2 % 81 us after the light at ss_cold, 109 us at ff_hot (late_*; 592 us before), bits wrong for 29 us at
ss_cold, none at ff_hot, M1 never starved (input 0.61 / 0.49 V least). The fast start itself runs 14-24 us in these
cases; the rest is the slow loop closing the last 10-30 %.

Enabling with data on (R9-2; step 5 to 6 at 11 us, 640 uA p-p PRBS7 from 1 us, en_*): 0 wrong bits of 12286 at
ss_cold and at ff_hot; the fast start runs 17.8-36.5 us and 19.3-30.8 us (7 and 8 us after the edge, for 19 and 12
us); the canceller within 2 % of its end 36.5 and 39.3 us after the edge.

Met on the way (each a probe run on the fixture, 2 mA p-p square at step 7 from dark, ss_cold and ff_hot, unless
said):
- An override on vgc (MST, its source on xi through a 5 V tap, its gate on ibias) let go with the input at about
  0 V, under the pairs' common-mode range: the canceller stopped at 609-631 uA with every one still starved (half
  the bits wrong at ss_cold), and xi below ground put 2.35 V across MHI (gate on g6). Its gate then on din, with a
  5 V cascode MSTC: the node between them floated between two off devices and read 5.8-6.8 V. Both dropped.
- A starved-current comparison against a long PMOS on vss (MRA against MRL alone): at ff_hot the threshold sat over
  the dark input level and the DC solve found the canceller on in the dark (575 uA, in 0.70 V). Fix: MRB on din.
- MRA on xi: xi is held at MSI's |Vt| once in falls under it, so the override came half a period late each cycle and
  the square never acquired at ss_cold. Fix: MSN, a tap of its own. An lvt NMOS joiner for xm on g6b then dragged xi
  below ground (2.37 V across MHI); MXP, 5 V, to vdd in its place.
- The override steering the fast tail from vgc (MOV on stv): with 2 pF on stv it overshot to 1.75 mA and only the
  slow loop took it back; with 0.1 pF it came too late; xi's edges kicked stv 11 mV under vss (1.991 V to vdd at
  ff_hot). Fix: MFO lifting so, so that the pairs read the right sign and the fast loop does the work, the hold on
  stn, tb for what overshoots, and MTBK: tb read the starved halves as over-cancelled and fought the override.
- The hold: 1 pF on stn (about 2 us) overshot to 1.7 mA and rang for 25 us at ss_cold; 0.5 pF did not. MFO at L 2 (4
  uA at ss_cold) lifted so only to 0.7 V and the override failed there; L 0.5. CS to vdd instead of vss (stn high at
  power-up) took the ff_cold powerup's oxide back to 1.983 V but left a lit power-up short at 25 us: gain_cid creep
  5.44 % at ss_cold (run cid2_ss_cold); kept to vss.
- The detector's tail as a long PMOS on vss: 0.26 uA at ss_cold (in triode, td 0.24 V under vdd), 1.05 uA at ff_hot;
  ta took about 150 us at ss_cold; L 40 had no model (the kit's bins stop at L 20). Fix: 0.25 uA from ibias.
- The detector's threshold as a width ratio in the pair (W 0.5 : 4, then 1 : 4) shrank in moderate inversion: in the
  lit DC state at ff_cold ta sat at 0.44-0.50 V and MFS added 7-59 nA to the 44 nA slow tail (slow crossover 35-46
  kHz against 17), and at ss_cold the fast start was still on 25 us after power-up: gain_cid's creep 52.8 % (the
  canceller moving +29 / -35 % of the p-p across the runs). Fix: an equal pair, the threshold in the NMOS mirror: ta
  at 16 mV, MFS 4 fA in the same state.
- MFS as the fourth cut's lvt W 2 leaked nA into the slow tail from ta's low level (20-50 mV) at ff_hot; svt W 8.

Not fixed:
- PRBS7 at 2 mA p-p at ff_hot (fixture, r71f_p2m_ff_hot): the canceller stays at 15 uA for the whole 60 us, the input
  at -0.55 V, every bit wrong. Cause: the override needs stv to climb for about 0.1-0.3 us to reach MINV, and PRBS7's
  runs of ones last 6-45 ns, so it never fires, while tb reads the starved ones as over-cancelled (MFS2 1.3 uA). The
  square of the same level, and PRBS7 at ss_cold, acquire. The whole TIA at ff_hot with PRBS7 was not run. Next: an
  override that integrates the starved duty (stv charged faster than MRA discharges it), not a delay.
- The fast start ends once the error is inside the detector's window (15-35 mV over the balance, 50-115 uA of the
  mean at step 6), and the slow loop takes the rest: enabling within 2 % now takes 19-43 us against 8-23 us, and the
  other cases above close their last 10-30 % at the slow loop's rate; the bits are right meanwhile. Next: a release
  nearer the balance (hysteresis), which the CID runs and the slow crossover bound.
- MNA's drain (dc), floating between MNA and MNC while MFO holds so high, reads 2.25-2.63 V at ff_hot before
  acquisition in every override above, and 2.475 V in the powerup run at ff_cold (pu_ff_cold; 1.98 V before), where
  CS starts stn low and MFO lifts so for about 1 us at the top step. Not a row (powerup's row is the bias leg), but
  over the rating. Other kicks past the rails: stv 0.1 V under vss at the word's edge in en_ff_hot (2.086 V across
  MRL), stn 0.45 mV over vdd in late_1.28e-3_ff_hot (1.9805 V), rp 2.9 mV over vdd in the ff_cold powerup with CS to
  vdd.
- Overshoot after the override: the canceller reaches 1.5-2.9 mA for a few us before the fast loop or the slow loop
  takes it back (table above).
- The 100 us supply ramp at ff_hot stalls ngspice with the trapezoidal rule ("timestep too small" at 25.1 us, on the
  lone off copy's din source and, with it left out, on the fixture's Tian probe); with gear it runs (above). Not
  traced.
- Cost: gain_cancel takes 146-256 s of CPU a corner (gc_*; 120 s at ss_cold and 136 at ff_hot before, base_gc_*):
  its DC solves step through dynamic gmin more often (the probe decks' vgs search took minutes, hence set from the
  benches' runs); gain_cid and gain_prbs 31-71 s a run (about as before). gain_steps, gain_walk and the CI run were not run.
- Not taken into the TIA: the power-up's 2.475 V over the rating at ff_cold and the over-rating before acquisition
  (MNA's drain), PRBS7 at 2 mA at ff_hot still left off, the slower enabling (19-43 against 8-23 us), 23 more
  devices and gain_cancel's longer solves. The fourth cut stays; R7-1, R7-2, R9-2, R9-3 and R10-3 stay open. This
  note holds the fifth cut's design; its patch is not in the project.
## The block fixture's DC sweeps: every point a gmin-stepping solve (simulation cost, third round)
- Symptom: with the overload clamp's sixth attempt in the TIA, gain_steps, gain_cancel and gain_walk took about
  twice their CPU; the first DC solve of gain_steps at ss_cold took 1,242 Newton iterations against 240 without the
  cell.
- Cause, from plain-ngspice copies of gain_steps' deck at ss_cold (steps 0-2 without the tones, and whole):
  - every point of the fixture's DC sweeps (gain_vgfb.spice: 121 points of 10 mV, then 41 of 0.5 mV, at the top
    step and again at step 4) misses its Newton pass from the point before and goes on to gmin stepping, as a lone
    solve does: a 3-point sweep at the operating point's own vgs took 4 gmin-stepping solves. Without out_stage and
    the canceller a short sweep continues; the wide one still fails about 40 % of its points. Not traced further.
    Those sweeps were about 70 % of the fixture's DC time;
  - the clamp's servo, vg held on CS through about 0.46 MOhm and a switch that is off as every solve starts from
    zero: with MLA's and MNR's gates on det instead (no servo; a test copy only) steps 0-2 took 32.9 s against
    42.1 s with the cell and 29.7 s without it;
  - most of the fixture's solves miss their first Newton pass anyway (319 of them in gain_steps at ss_cold without
    the clamp).
- Fix (the whole cell then moved out of the block benches: next section):
  - gain_vgfb.spice sets vgs by bisection: two solves at the window's ends (it fails with a message if they do not
    bracket the crossing), 14 more, then a straight line between the last two. Against the sweeps, on a copy of the
    project without the clamp: gain_steps at ss_cold reads the same figures (gain_ratio 0.795094 against 0.794935
    dB, bw_confirm 0.966859 against 0.96686 %), gain_cancel at tt the same margins (87.4004 and 67.3906 degrees);
    CPU, the same copy against the project before (d1d89e2's clone), side by side: gain_steps at ss_cold (its two
    runs) 111.5 against 172.5 s, gain_cancel at tt 51.8 against 91.8 s, gain_walk at tt 61 s with the same four
    figures as its CI run;
  - met on the way: the first cut tested the bracket with `let ok = ($e_lo > 0) & ...`, where ngspice takes ">"
    as an output redirection; signoff failed the run on ngspice's "RHS invalid" error (gain_steps at ss_cold gave no
    value). Fix: the tests are `if` lines;
  - gain_fixture.spice starts each solve at gmin stepping (.option noopiter): the same points to 6-7 digits, steps
    0-2 42 against 57 s with the clamp;
  - the servo's switch is a transmission gate (MFZ with MFZN): 394 iterations for the first solve, and no
    dynamic-gmin failure left in gain_steps at ss_cold (16 against 139).
  - core_vgfb.spice, the same sweep on tia_core's own fixture, continues from point to point (core_ac at tt: 2.6 s
    in all) and is left as it was.
- gain_cancel's step 6 at its mean (320 uA) failed gmin and source stepping with the clamp in and fell back on a
  transient's point with the canceller off (6.2 against 265.5 uA at tt, so its margins had no value): the solve is
  on an edge, and taking out any one of the clamp's devices put it back. With 200 Newton iterations a continuation
  step (.option itl2=200, 50 by default) it solves with the clamp, and with any one of those devices out.

## The overload clamps, seventh attempt: in the TIA (the sixth's detector, a transmission gate, a hold bounded against din)
Runs named are `signoff sim` runs (build/runs of the copy named) or plain-ngspice copies of their decks. The cell is
the sixth attempt's (design notes above, and design review R11) with three changes; it went into the TIA with the
block benches carrying a load model of it.
- The servo's switch a transmission gate (MFZN, with MFZP and MFZI for fzb). With MFZ alone the servo's island (vr,
  RS1, RS2, vg) was reached only through a device that is off as a DC solve starts from zero: gain_steps' first solve
  at ss_cold took 1,242 Newton iterations against 240 without the cell, 394 with the gate (plain-ngspice copies of its
  deck). Single-solve counts are chaotic (another copy of the same cell read 517, one device moved in the netlist
  714 and then 1,477), so the cost was judged from whole runs below.
- The hold bounded against din and preset at the bound (a helper's design, on a copy at de77d99, runs in that copy;
  design review R11-2, R11-3, R11-6):
  - MLAC, a copy of MLA on the hold, against MNBR under MNBC, a cascoded copy of MDI/MDC at 0.42 on din; past the
    bound bnd falls and MBD (lvt, L 2) holds vg, so slow or steady light that the servo follows, and a long
    overload's walk, cannot take the hold past it. The bound's onset stands 88-147 mV over the dark hold at the five
    corners, 79 +- 26 mV at ff_cold over 30 mismatch seeds (device sweeps).
  - MVR (5 V, L 20, under 1 uA) pulls RS2's far end up below the top step, so vg waits at the bound and the top
    step arms on the side that does not trip; CS and CSL wholly to vdd; RS2 0.3 MOhm (RC about 0.8 us).
  - The 10 us ramp from 50 to 150 uA (R11-2's case): Mfb 1.740 V at ff_cold, 1.395 V at ss_cold (2.28 and 2.38 V
    before, the switch never closing). Arming under light (step 1 to the top step, -8 dBm 40 ns later, ff_cold):
    Mfb 2.248 V, over 1.98 V for 0.53 ns on the first strong edge, later edges at most 1.972 V (3.05 V and 832 ns
    before). The hold against det after the benches' 8 us at ss_cold: -0.40 mV (-2.88 before); over 12 samples -4.33
    to -0.03 mV, 7 of 12 beyond 1 mV.
  - Met on the way: uncascoded, MNBR's drain at 1.2 V doubled its current per um (DIBL) and the bound sat on the dark
    hold at ff_cold (fix: MNBC); lvt MBD at L 0.35 leaked 80-120 nA into vg at ff_hot (40-60 mV of hold error; L 2:
    0.4-0.8 nA); a tighter bound (MLAC at 4 of 6 fingers) put one seed of 30 inside the dark hold at ff_cold; MVR at
    L 0.5 preset vg 23 mV higher and read 2.365 V on arming at ff_cold.
- The detector chain's sizes unchanged. A second helper traced the trip's spread (R11-1) with a chain deck (a Tcl
  deck writer on that helper's copy, not in the project: the cell at each corner's dark levels, 120 mismatch copies,
  the switch's gate at 0.3 V as the trip): at ss_cold it trips at
  8.75 +- 2.40 mV of input fall against 1.25 x full scale's 8.5 mV; the pair and mirror carry 83 % of the variance
  (MND 45 %, MNR 21 %, MPR/MPO 17 %), MLA/MLB 13 %, MDI under 1 %. MNR W 4 with MPO W 1.6 moved ss_cold to 1.46 sigma
  but read Mfb 1.926 V at ss_hot and 1.977 V in one of 12 samples there (3 mV under the rating, against the 9 mV
  that gear at 20 ps reads over 100 ps): not taken. A longer pair and mirror (L 0.45 / 0.3) cut the sigma to about
  1.7 mV and read 2.115 V at ss_hot; MLA/MLB at L 0.8 doubled det's gain and put the trip under full scale. Next:
  cancel the pair's offset in the servo (hold vg where x2 sits at MP1's turn-on, not at det).
- The freeze holds the servo open for as long as the switch is closed, so a DC solve of the whole cell can land in a
  state with the switch on and the hold adrift: the block fixture found one at tt (gain_walk's fixture run,
  walk_vs_steps 6411 %; gain_steps' peak search at the top step 68 mV off its target, the switch's gate at 1.68 V).
  A freeze that ends by itself (MP5 from a 16 fF CQ recharged while the switch is open, instead of from vsw) took
  those states out of the fixture but sagged during the overload: Mfb 2.005 V at ff_hot and 1.864 V at ss_cold
  (1.896 and 1.753 V with MP5 on vsw; overload runs l_ovl and m2_ovl on a copy of the project): taken back out. In the running TIA the state
  needs the hold taken more than the trip (67-90 mV) under det while the switch is closed; the walk in a long
  overload goes the other way (+0.9 mV/us at ff_hot) and MBD's leak lifts the hold. Open: a freeze bounded in time
  that does not sag.
- The block benches' cost. With the whole cell in gain_fixture.spice and model_core.sp, gain_steps at tt took 318 s
  of CPU against 127 s without the cell (both with the bisection below): the cell's many weakly driven nodes (the
  hold through 0.4 MOhm, fz on tens of nA, the bound) make every gmin-stepping solve longer, and single-device
  ablations moved the time both ways. gmin stepping from 1 (gminsteps=1), source stepping first (gminsteps=0) and a
  1 TOhm shunt on every node were each slower or no faster. Fix: the block benches carry ovl_clamp_load
  (benches/ovl_clamp_load.spice), the cell's devices on the input, fb, din and vcas at its dark state (MDI, MDC into
  MLB and MLA as a diode, MVD, MSW off, MSWd, the gates on din and vcas) with the cell's wire loads on those nodes;
  the TIA's benches carry the whole cell (cells/ovl_clamp_wired.spice, beside gain_ctrl). gain_steps at tt with the
  load model against the whole cell: gain_ratio 0.158625 against 0.159062 dB, gain_bw 153.083 against 153.071 MHz,
  gain_tian 56.143 against 56.150 degrees, gain_peaking 0.27187 against 0.27163 dB (runs l_gst, q_gst); without
  the clamp 153.311 MHz. (Review R12 found that this q_gst's whole cell was the cut with the freeze from CQ, not the
  committed one; the comparison against the committed cell is in the review's section below.) The load model's
  devices also moved the fixture's fixed-seed mismatch samples, the nominal unchanged: gain_ratio_mismatch's worst,
  ss_cold sample 11, reads 0.954 against 0.936 dB (its top-step Zt 21.77 against 21.35 kOhm; R12, from the CI runs
  of c61a62d and the one before).
- Results with the cell in the TIA: the datasheet's overload table (the CI sign-off run of c61a62d) and 12 samples a
  corner at ss_cold, ss_hot and ff_hot (runs m2_mm_ss, m2_mm_ffh on a copy of c61a62d's circuit) and ff_cold (run
  b5_mm_ff_cold on a helper's copy at de77d99 with the same devices inside gain_ctrl; its samples 1-2 read the same
  on the committed netlist, review R12). `make overload-mismatch` runs the four; its rows judge the nominal run only,
  and the samples' figures are read from signoff's mismatch summary lines (found in review R12).
- Open, with the clamp in: R11-1 (the trip's spread against 1.25 x full scale at ss_cold; the reviewer's 12 samples
  at 10 uA closed in 2, this cell's 12 at ss_cold in none), arming under light (0.53 ns over 1.98 V at ff_cold),
  R11-4 (the lower steps unprotected), the hold's settle in mismatch at ss_cold, the walk in a long overload
  (bounded), chatter under a slow ramp (the switch closes 3,856 times in the ff_cold ramp on the committed cell, review R12's
  deck, and about 4,650 on the helper's cut with MVR at L 0.5; x2 1.990 V
  across MND: no hysteresis while closed), and the freeze's DC states above.

## The overload clamp at the lower steps (design review R11-4): their margin, and the clamp armed at every step (not taken)
Runs named are `signoff sim` runs of the overload and gain_prbs benches: b_* on the project at e5654c6 (the clamp
armed at the top step only, so unclamped below it), a_* and h_* on a copy of it (build/runs of that copy).
- The margin (-8 dBm and 2 x: `make overload-steps` on e5654c6, build/overload-steps, the same figures as runs b_ovl*
  and b_2x*; 1.75 x and 2.5 x: runs b_map1, b_map3): the thin oxide's peak with PRBS7 at a share
  of the step's full scale, then 10 uA p-p; the device over the rating is the step's largest on shunt, its gate to
  the input (sg1 at step 1, sg3 at step 3, sg5 at step 5; at step 2 sg2 to the damping switch's node, xsdamp), not
  Mfb, except at -8 dBm at steps 1-2:

| step | 1.75 x | 2 x | 2.5 x | -8 dBm (230 uA p-p), Mfb's gate-source |
|---|---|---|---|---|
| 1, ff_hot | 1.980 V | 1.998 V | 2.081 V | 3.38 V (11.5 x) |
| 1, ss_hot | | 1.839 V | | 3.14 V |
| 2, ff_hot | | 2.003 V | | 2.66 V (5.75 x) |
| 2, ss_hot | | 1.853 V | | 2.59 V |
| 3, ff_hot | 1.987 V | 2.034 V | 2.126 V | 2.05 V, the thin oxide 2.19 V (2.9 x) |
| 3, ss_hot | 1.844 V | 1.904 V | 2.013 V | 2.05 V, the thin oxide 2.08 V |
| 4, ff_hot | | 2.003 V | | (1.44 x) |
| 4, ss_hot | | 1.855 V | | |
| 5, ff_hot | | 2.023 V | | |
| 5, ss_hot | | 1.900 V | | |

  At ff_hot the on shunt's gate already stands 1.91-1.96 V over the input in gain_prbs' 1.5 x rows (the datasheet's
  stepped PRBS table), reads 1.987 V at 1.75 x at step 3 (at step 1 the line 1.974 V under the supply's 1.980 V on
  the canceller) and is over the rating at 2 x at every step 1-5: in the dark
  the line stands about 1.59 V over the input there (Mfb's gate 1.49 V; step 3's deck below), which the tracking sets
  for the shunts' conductance. So a clamp that holds the lower steps under the rating at ff_hot has to act between
  1.5 and about 1.75 x full scale, a window of about 15 %, where the top step's trip spreads about 27 % (one sigma, the chain deck at ss_cold, R11-1); and
  whatever closes there closes on the 1.5 x rows' data.
- First cut, the clamp armed at every step with the top step's trip (the cell's g1n tied high; runs a_*): -8 dBm at
  steps 1 and 3 at ff_hot reads Mfb 1.862 and 1.752 V, the thin oxide 1.98 V (the supply). But the switch closes on
  the 1.5 x rows' data: at ss_cold at steps 1-7 (the switch's gate at 1.6 V) with 0 errors and DCD 0.5-4.6 % (a_gpss;
  the swing 269-344 mV), at ff_hot at steps 3, 5, 6 and 7 (a_gpff) with 48 bit errors at step 3 (swing 106 mV: the
  switch chatters, 356 closures in the run, opening and closing within a bit, a plain-ngspice copy of its deck), the
  driver over the rating at steps 5-7 (ctl to x3b across MPI and MNI, 2.013-2.044 V) and DCD 5.16 % at step 6. In
  gain_walk at ff_hot (a_walk) the switch closed when the raised load went off (the input falls 85 mV in a step, det
  rises to 1.85 V) and stayed closed with the servo frozen at the raised load's level: the returned top step read
  136 Ohm, step 7's Zt. CID at step 7 at ss_cold: 0 errors, creep 3.63 % (6.64 % unclamped), with the switch
  clipping the ones.
- Second cut, the first with hysteresis (MLH, one more 0.5 um finger of MLA switched in by MHS while x3b is low;
  runs h_*): step 3 at 1.5 x at ff_hot 35 bit errors (swing 96 mV), steps 5 and 7 the driver at 2.006 and 2.029 V,
  the walk latched as before, and -8 dBm at the top step at ff_hot Mfb 1.908 against 1.896 V. A switch from fb to
  the input that closes on the data takes the ones down to its on-resistance (by hand about 0.2 kOhm at ff_hot, against the
  step's 2.5 kOhm at step 3), so the ones fall to the threshold.
- Not taken; the lower steps stay unprotected (gain_clamps in signoff/pending). What the analysis above asks of a
  next attempt: more room under the rating at ff_hot at the lower steps (the line's dark level, which the shunts'
  width sets against their conductance), or a clamp that limits softly, keeping the data, rather than a switch; a
  detector referred to the dummy's input so that the raised load's 85 mV move is not a trip; and a freeze that
  cannot hold the switch closed in the dark.

## The top step between full scale and -8 dBm (found in design review R12; not fixed)
Runs: `make overload-steps` (build/overload-steps/top_mid, the top step at 20-70 uA p-p at ff_hot, ae5736f's
circuit) and hy_mid on two copies with hysteresis added.
- Symptom: at ff_hot Mfb reads 1.846, 1.930, 2.023, 2.074, 1.915, 1.918 and 1.910 V at 20, 25, 30, 35, 40, 45 and
  70 uA p-p (-8 dBm: 1.896 V); at 35 uA it is over 1.98 V for 191 ns of the 1.6 us of light (the review's count),
  with 255 closures.
- Cause (the node record of the 35 uA run, overload_nodes.dat): at 3-3.5 x full scale the TIA is still close to
  linear, the input only 16-28 mV down and Mfb's drain-source 0.65 V, and at ff_hot 0.55 V of it already puts its
  gate-source at the rating (1.495 V in the dark). det stands 70-130 mV over the hold, past the trip, but MLB is not
  off, so det stays near 1.7-1.76 V; the pair's common source then sits about 1.25 V and x2 falls only to 1.27-1.29 V,
  which turns the svt MP1 on weakly: x3 moves 0.1-0.86 V, under the inverter's threshold, and the switch's gate only
  pulses to 0.14-0.9 V. At -8 dBm the input falls 120 mV, MLB turns off, det reaches 1.84-1.89 V and x2 1.07 V, and
  the chain switches hard. So the chain switches fully only once det is near vdd; between the trip and that, the
  switch is driven weakly.
- Hysteresis (MLH with MHS on x3b, the lower steps' second cut, at the top step): one 0.5 um finger read 2.015 V at
  30 uA and 1.950 V at 35 uA; two fingers 2.015 and 1.983 V (the positive feedback acts through det, which the
  weak drive hardly moves). Not taken.
- MP1 lvt (L 0.35, W 2; an lvt PMOS has no model under L 0.35; run lv_mid and lv_ovl on a copy): 30 and 35 uA at
  ff_hot read 1.736 and 1.733 V, but the switch closed through the 10 uA p-p recovery at ss_cold and ff_cold (its
  gate 1.56 and 1.84 V, 14 wrong bits at ff_cold), the trip falling at the cold corners as the sixth attempt's
  device sweep had shown with an lvt MP1 (with a 1 : 3 mirror: 57.5 mV at ss_cold and ff_cold against 102.5 at the
  hot ones). Not taken.
- A snap on x3 (MPF1 on x3b feeding x3 from MPF2, a PMOS mirror of a copy of MN1, runs sn_* and sn2_* on a copy):
  with the mirror's reference an lvt NMOS at L 0.3 the snap out-pulled MN1 at ss_cold (0.60 against 0.11 uA at L
  0.15, a device deck at each corner's din: lvt at L 0.15 is not lvt at L 0.3), and every corner started with the
  switch latched on (its gate 1.53-1.82 V in the dark); with MN1's own size and a 2 : 1 PMOS mirror (0.25-0.51 of
  MN1 over the corners) 30 and 35 uA at ff_hot read 2.018 and 2.083 V. Not taken.
- Next: a chain that switches fully at the trip, not at det's top: a comparator whose low output is not held by its
  common source near vdd (a pair at a lower common mode, or a gain stage on det), with its own mismatch against
  R11-1.

## Light at power-up or with the bias absent, and the stepped PRBS's edges (datasheet statements wider than their runs)
- Symptom: the datasheet's Power-up section bounded light during a fast supply rise by the powerup runs' 2.08 V
  (1 uA of light) and gave the startup bench's 10 us ramp as within 1.79 V; the gain_prbs table's DCD at steps 4
  and 5 (1.5 x full scale, ss_cold, 4.73 and 4.67 % against the 5 % row) did not name its edges. Runs outside the
  project's benches, not repeated here and so given without figures (the whole TIA with tia_core extracted, the
  photodiode's junction on iin, the top step): 5 uA of light (the PRBS's mean) from the start of a supply and ibias
  rise of 0.1-1 us, or ibias removed for 10 us with the supply up and the light on, held the input below ground and
  put the canceller's MCO (drain to gate) and the core's PMOS load over the 1.98 V rating for as long as it lasted
  (the fast rise at ff_cold and tt, the bias removed at ff_cold, tt and ss_cold); the TIA started or returned each time. With 1 ns linear edges in place of 200 ps, steps 4
  and 5 at that light and corner read DCD over the 5 % row with no bit errors, steps 1-3 well under it.
- Cause: no bench reaches those cases. powerup turns its 1 uA on after the supply is up, startup ramps over 10 us
  with 1 uA, and every PRBS stimulus from scripts/prbs.tcl has 200 ps edges. The startup bench's row, oxide_startup,
  reads the supply itself (1.98 V at ff_cold, the CI sign-off run of 59e2098), not 1.79 V.
- Fix (documents): the datasheet's Power-up section and the iin pin say that light waits for vdd and ibias, or both
  ramp over 10 us or more, and that 1.8 V devices go over the rating otherwise; the gain_prbs table, the notes on
  the figures and the limits of use name the 200 ps edges and that 1 ns edges fail the DCD row at steps
  4 and 5 at ss_cold. No circuit, bench or row changed.
