KOTIA design review: findings and the runs that cover them
===========================================================

The plan was reviewed before design in one round by three reviewers with no part in it (signal path; tracking
loop and feedback MOSFET; verification and CI), by reading and hand analysis. The fixes below are in the
circuit. "Run" is the bench of ``signoff run signoff/kotia.toml`` (schematic, every corner unless named);
the operating-point figures are from ``signoff sim signoff/kotia.toml oppoint --corner tt,ss_cold``.
Cases 21 and 22 came from a second reading of the plan and the specification, also without simulation;
both held, and the runs named with them showed it. Cases 23 to 26 came from a review of the first cut's
netlists, benches and waveforms, with runs of its own; the changes that fixed them were reviewed as a changed
plan before they were built (the second table).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 34

   * - #
     - failing case
     - sev.
     - fix in KOTIA
     - covered by, and what it showed
   * - 1
     - Mfb saturates under the 10 uA peak at the old 0.3 V overdrive
     - high
     - Mfb W 1.2 L 5: overdrive 0.96 V at tt, 0.58 V at ss_cold; its gate bootstrapped from its drain
       (case 21), so the signal's conductance does not fall towards Isat
     - prbs: 0 bit errors at all five corners; dc: linearity 2.11 % worst (ss_cold); oppoint: DC Isat
       21.1 uA (tt), 11.7 uA (ss_cold), under the 12 uA aim at ss_cold but above the 5 uA mean
   * - 2
     - the gate drive (1.8-2.7 V) is above a 1.62 V supply
     - high
     - gate_pump (ring, MIM doubler, RC filter) gives the OTA a rail of 2.8-3.6 V; the 5T OTA runs from
       it on native and 5 V devices
     - ratio, startup: met everywhere; worst vgfb 2.72 V, Mfb Vgs 2.14 V dark and in start-up and 2.28 V
       on the PRBS's ones at ff_hot, over 1.8 V: open (signoff/pending, mfb_vgs); no clamp yet
   * - 3
     - linearity budget used the minimax line and n = 1
     - high
     - least-squares line in the dc bench
     - dc: 0.45-2.11 % against 4 %, each level held three of the gate bootstrap's time constants
   * - 4
     - bandwidth at ss_hot with 60 fF of Cf
     - high
     - Cf 20 fF MIM plus Mfb's input-side gate charge, which the bootstrap makes feedback
     - ac: 162 MHz dark and 147 MHz lit at ss_hot, the lowest corner
   * - 5
     - output-pair tail has no headroom at ss_cold
     - high
     - nfet level-shift followers ahead of the pfet_01v8_lvt pair, split tails
     - oppoint: tail Vsd 0.85 V (tt), 0.57 V (ss_cold); prbs met at ss_cold
   * - 6
     - follower body effect gives gain 0.8
     - medium
     - PMOS followers in their own n-wells, pair gain 1/(follower gain)
     - ac: Zt 15.2 kOhm (ff_hot, dark) to 25.6 kOhm (ss_cold, lit), inside 15-26 by 1.5 % at each end;
       the output stage's gain still runs from about 0.89 (ff_hot) to 1.17 (ss_cold) (design notes)
   * - 7
     - ratio budget unmeetable with small devices
     - high
     - Mfb and units 6 um2, Iref and I_s from one pfet array of 100 um2 devices, native OTA pair 80 um2,
       sink mirror 400 um2, separate instances
     - ratio_mismatch, 30 samples x 5 corners: worst 5.33 % (ff_cold) against 6 %
   * - 8
     - tracking loop phase margin 41 degrees at ss_cold
     - high
     - OTA tail 3 uA, Cc 4 pF; crossover (19-157 kHz) well under the pole at stop, island junctions
       included
     - stability: track_pm 97.3 degrees worst (ff_hot), an estimate around the frozen pump
   * - 9
     - square-law departure of the string is systematic
     - medium
     - counted in the budget, not root-sum-squared
     - ratio (no mismatch): 0.24-1.90 %, the systematic part
   * - 10
     - the TIA loops sit inside leaf cells: no place for Tian's probe
     - high
     - Mfb's drain is port fb, joined to out in kotia; kotia_wired brings the three feedback wires out
     - stability: tia_pm 80.6 degrees and dummy_pm 80.4 degrees worst (ff_hot); an estimate around the
       frozen pump (design notes, datasheet)
   * - 11
     - wrong junction device, and Magic extracts no pw-DNW diode
     - high
     - the island junctions are written in kotia from island area and perimeter (the kit's pw-DNW
       junction, in its form without series resistance: design notes)
     - ac and prbs include them; LVS of tia_core waits for its layout (signoff/pending, layout)
   * - 12
     - signed figures against a lone max
     - high
     - dcd_pct, err_pct, ratio_err_pct, zt_drift_pct and peaking_db are magnitudes; idd_ma is -i(vdd)
     - tests/prbs.test: DCD of wider highs and of wider lows give the same magnitude
   * - 13
     - Rref's current is not observable
     - medium
     - the ratio and startup benches hold a copy of the two res_high_po halves fed the design Iref; in
       mismatch runs it draws its own sample
     - ratio: r_set 15.7-22.2 kOhm over corners
   * - 14
     - model agreement circular; no row catches a model fault
     - medium
     - the fit takes block runs only (drawn tia_core, schematic tia_dummy and out_stage), never the whole
       TIA's figure it is compared with; the second circuit fault, out_stage's degeneration resistor at twice
       its length, moves the model's fitted Zt and is caught by the project's row model_zt (the doubled Cf
       first planned would not leave the drawn core's extraction)
     - model (CI sign-off run): bw_err 6.7-9.5 % over the five corners, dark the worse (doc/model.md); the
       fault: model_fit at tt reads 13.96 kOhm against 15-26 in a planted copy, and the CI sign-off run's
       fault check caught it
   * - 15
     - OpenVAF is continuous-time only
     - medium
     - model/kotia.va uses ddt() and noise functions only; make eye15's PRBS15 bits are a PWL source and its
       noise a seeded record played by an XSPICE filesource, both written by Tcl
     - openvaf compiles it in every model run; make eye15 (datasheet)
   * - 16
     - slicing at the mean cannot see a dead dummy reference
     - low
     - prbs prints the dark differential offset
     - prbs: offset -0.12 to 0.69 mV over the corners
   * - 17
     - CPU time of a 1 ps step
     - low
     - 20 ps maximum step, interpolated crossings, only outp, outn and the supply saved
     - prbs: about 210 s a corner on this machine (CI sign-off run), with 8 cores shared
   * - 18
     - supply budget margin
     - low
     - followers at 0.2 mA
     - prbs: 1.63 mA at tt against 5.2 mA
   * - 19
     - output-stage noise under-counted
     - low
     - budget restated
     - noise: 16.3-25.4 nA dark, 21.0-33.5 nA at 5 uA, against 40 nA (an estimate from .noise around the
       frozen pump)
   * - 20
     - the drift row leaves corners out
     - low
     - the locked row gives its reason
     - ``signoff validate`` accepts the limits file; drift 4.8 % at tt (stretch)
   * - 21
     - Zt and bandwidth measured in the dark only: at the PRBS's 5 uA mean, Mfb's incremental resistance
       rises as k (Vov - n Vds) falls, so the lit receiver misses rows that pass in the dark
     - high
     - Mfb's gate bootstrapped from its drain (Cboot 2 pF, Riso 500 kOhm; DC still from vgfb), MIM Cf
       34 to 20 fF; ac and noise run dark and at 5 uA and print both under the rows' names, and the
       project's own rows zt_lit, bw_lit, peaking_lit and noise_lit hold the lit state
     - ac before the fix, 5 uA: Zt 32.8 kOhm at ss_cold and 26.2 kOhm at ss_hot, bandwidth 140 MHz at
       ss_cold. After it (CI sign-off run): Zt 15.2-25.6 kOhm over both states, bandwidth 147 MHz worst
       (ss_hot, lit), peaking 0.20 dB, noise 33.5 nA worst (ss_hot, lit)
   * - 22
     - the pump has no DC state, yet most benches linearise one: vpump would sit near vdd, and an ideal
       2 vdd source in its place is not allowed
     - high
     - every bench takes its state from a 16 us transient with the real pump (optran); in that frozen
       state the doubler left vpump floating and the ring's edge reached the OTA through its rail and its
       bias line, so the pump gained its own bias diode, a bleeder and an RC filter to the OTA's rail. A
       measured source and output resistance on vpump in place of the pump was not used: an ideal source
       may not stand in for a block
     - before the fix the frozen circuit's Zt at 1 MHz read 11-16 kOhm at tt against 19.8 kOhm in
       transient, lit noise 380 nA; after it, noise prints the frozen Zt: within 1.4 % of the ac bench's
       transient dark and up to 13 % low lit (datasheet). Zt and ratio are transients with the pump
       running; the model's block runs hold no pump (Mfb's gate on a bench source set where the replica string
       equals Vref, the core_ac fixture), so their AC analyses linearise a true DC state
   * - 23
     - thin oxide over its rating: at ff_hot Mfb's Vgs 2.15 V dark and 2.28 V on the PRBS's ones, the bottom
       replica unit 2.31 V, against the supply's 1.98 V maximum
     - high
     - Mfb, the eight units and the dummy's Mfb from W 1.2 to W 1.45 (L 5): hot mobility degradation makes
       the needed Vgs fall much faster than 1/W; new rows on the largest voltage across any two terminals
       of those devices in the PRBS, start-up and CID runs
     - prbs, startup, cid: oxide_prbs, oxide_startup, oxide_cid (CI sign-off run)
   * - 24
     - Zt window with no room for layout: 15.2 kOhm (ff_hot, dark) to 25.6 kOhm (ss_cold, lit), since the
       output stage's gain ran 0.87-1.17
     - high
     - out_stage's pair biased by a constant-gm loop on the loads' poly (R2 rows below); Rref halves 325 to
       345 um and Mfb W 1.45 so that Zt centres without the DC linearity at ss_cold passing 4 %
     - out_gain: 0.97-1.03 at every corner and in 12 mismatch samples; ac: Zt dark and lit at every corner
       (CI sign-off run)
   * - 25
     - long runs of identical digits: across 72 ones the output creeps 12.7 % (tt) and 30 % (ss_cold) of
       its swing over a 3.2 us run, since the gate bootstrap is AC-coupled and below it Mfb is a plain
       triode near its DC Isat
     - high
     - cid bench (PRBS7 with 72 ones and 72 zeros inserted, every corner): bit errors as a row, the creep as
       a stretch row at the 5 % aim. The oxide fix lowers the DC capacity, so the creep rose; a longer
       bootstrap time constant lowers it but breaks the start-up row (design notes: three attempts and the
       analysis of a partly DC-coupled gate, not built)
     - cid: 0 bit errors; creep aim missed and open (signoff/pending, cid_creep_aim)
   * - 26
     - out_stage's well junctions not modelled (level shifters' isolated p-wells, followers' and pair's own
       n-wells)
     - medium
     - written in kotia from the kit generators' outlines with guard rings (pw-DNW and n-well junctions
       without series resistance), and in the stage's block benches
     - ac, noise, prbs and out_gain include them (CI sign-off run)

Review of the changed plan
--------------------------

Two reviewers with no part in the change, each given the specification and the changed plan only (change 1:
the feedback MOSFET's size, its gate drive in a leaf of its own, the OTA's tail for start-up, the CID analysis
and a partly DC-coupled gate; change 2: the output stage's gain setting by a constant-gm bias), worked cases
at the worst corners by hand and with device runs of their own. Their findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 26 33

   * - #
     - failing case
     - sev.
     - fix in KOTIA
     - covered by, and what it showed
   * - R1-1
     - DC linearity at ss_cold with W 1.6: the device alone deviates 4.42 % over 0-5 uA (limit 4 %)
     - high
     - W 1.45, Rref trimmed for Zt only as far as linearity allows (design notes, Zt window against DC
       linearity); the partly DC-coupled gate was not built
     - dc: 3.77 % at ss_cold in the W 1.45 run (build/runF); CI sign-off run
   * - R1-2
     - tracking loop's margin at risk: the string's gain per volt of gate rises 1.5-2.6x with W, the OTA's
       gm with a doubled tail
     - high
     - tail back to 3 uA and Cc kept at 4 pF; a 2 pF Cc was tried and rang at ff_cold with the pump running
       (design notes)
     - stability at every corner (CI sign-off run); ac at ff_cold, 4 pF against 2 pF (design notes)
   * - R1-3
     - partly DC-coupled gate: the native follower leaves no headroom under the pumped rail (vgfb 2.58 V at
       ss_cold, 2.97 V at ss_hot needed)
     - high
     - not built; recorded with the analysis (design notes, creep)
     - none: the creep aim stays open
   * - R1-4
     - the divider's pole inside the tracking loop (partly DC-coupled gate)
     - medium
     - not built
     - none
   * - R1-5
     - the start-up fix only moved the reading point on the gate's recovery
     - medium
     - held: the 6 uA tail was undone for the ratio's systematic offset (design notes); start-up now rests on
       Cboot 1.5 pF (0.78 us) with the 3 uA tail
     - startup at every corner (CI sign-off run); the margin to 6 % is the figure's own
   * - R1-6
     - a 10 us run of light at ss_cold leaves the zeros after it high for microseconds (Isat under 10 uA)
     - medium
     - W 1.45 raises the DC capacity over W 1.6; no DC coupling
     - cid (72-bit runs): 0 bit errors; longer runs not benched
   * - R1-7
     - the output's mean drifts after the pattern starts while the gate recovers: up to 1.7-3.3 % UI of DCD
     - medium
     - none: the PRBS bench's DCD figure includes it
     - prbs, cid: DCD at every corner (CI sign-off run)
   * - R1-8
     - feedback capacitance grows with Mfb's gate area (bandwidth -15 % in the reviewer's model)
     - low
     - W 1.45 (7 um2), MIM Cf kept at 20 fF
     - ac bw and bw_lit, core_ac (extracted) at every corner
   * - R1-9
     - the first cut's 30 % creep was not explained by the device alone (5 %)
     - low
     - it was read over a 3.2 us run, the cid bench over the 72 bits from the run's third: the same device
       gives about 5 % there at W 1.2
     - cid (W 1.6: 8.5 % at ss_cold, run build/cid16)
   * - R2-1
     - a gain of 1.00 +- 3 % leaves Zt only 1.5 % above 15 kOhm at the low-poly corners
     - high
     - the stage centred on 1.00 and Zt centred by Rref instead (24, R1-1)
     - ac: Zt at ff_cold, dark (CI sign-off run)
   * - R2-2
     - the plan's lvt pair at the multiplier's ff_hot current goes into triode (gain 0.79 of tt)
     - high
     - standard-Vt pfet_01v8 pair, each device in its own well, gm/Id 7-12
     - out_gain: gain and pair margin at ff_hot
   * - R2-3
     - gm R_B is no pure poly ratio (the K device's Vsd, body effect of a pair on the vdd well, the tail
       copy)
     - high
     - pair and unit of one type, each in its own well, K device in its own well, NMOS mirrors L 4, tails L 1
     - out_gain: 0.994-1.008 over the five corners (block run build/outstage)
   * - R2-4
     - the followers' gains are not 0.97 each (level-shift sink near triode at ss_cold)
     - medium
     - level shifters at L 0.15 like M1 and 0.5 uA/um, sinks W160 L1; measured follower gains in the budget
     - out_gain prints each part's gain
   * - R2-5
     - large-signal gain at 0.22 V falls to 0.82-0.86 at ss_cold with the multiplier's least current
     - medium
     - R_s raised to 2.6/gm, pair W 90
     - out_gain: large_ratio row 0.97-1.03
   * - R2-6
     - the multiplier's mismatch widens the gain's spread (sigma 1.23 %)
     - medium
     - 10-finger unit, standard-Vt tails
     - out_gain_mismatch: 12 samples at tt
   * - R2-7
     - the multiplier has a zero-current state; a hot-only test starts by leakage
     - low
     - start-up leg (leaks at most 7 pA)
     - out_start at every corner
   * - R2-8
     - the stage's noise at the hot corners slightly over its 10 nA share
     - low
     - pair, unit, tails and resistors scaled 2.4x: lower than the old stage at every corner
     - out_gain: noise row at 200 uV; noise (the whole TIA)
   * - R2-9
     - the wells' junctions only at the top level miss the block bench
     - low
     - the block benches carry the same lines
     - out_gain, out_start

Review of the running circuit
-----------------------------

The first cut's CI sign-off run passed both configurations. Runs made beside CI with the pump running, as a new
user would, showed four cases that CI could not see; each is now a row or a bench of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 34

   * - #
     - failing case
     - sev.
     - fix in KOTIA
     - covered by, and what it showed
   * - 27
     - tracking loop: a 20 mV step in series with the OTA-out-to-vgfb wire, pump running, overshoots 57 %
       (ss_cold), 47 % (ff_cold), 27 % (tt): about 20 degrees where Tian's probe around the frozen pump read 92;
       the specification asks 55 at every corner
     - high
     - the native pair degenerated by 100 kOhm a side (crossover 1.3 MHz to 0.28 MHz at ss_cold, the 3 uA
       tail's slew kept), vgfb buffered from the gate network by gate_buf (design notes: three attempts)
     - loop_steps (new; rows loop_steps_*, every corner, and 12 mismatch samples at ss_cold): tracking overshoot
       0-3.6 % at every corner, 2.2-3.7 % over the samples (runs build/lead/r_ls, build/steps/mc); a DC-point
       diagnostic 65.6 degrees at ss_cold; Tian around the parked pump, with the junctions as capacitors, 65.3
       (ss_cold), 74.2 (tt), 59.7 (ss_hot), 79.5 (ff_hot) degrees (runs build/jn; row stability_track)
   * - 28
     - noise at ss_cold: 33.7 nA, where a DC-point linearisation reads 15.5 / 16.1 nA dark / lit; the frozen
       circuit's Zt at 1 MHz 8.7 / 7.6 kOhm against 21.3 / 23.4 kOhm in transient
     - medium
     - gate_pump's park input: the linearised benches stop the ring in a static state just before their
       optran ends, and each prints its frozen and transient Zt at 1 MHz
     - noise and stability print zt_err_pct; rows linear_noise and linear_stability (3 %) missed at 5-59 % until
       the cause, the junction diodes keeping their integration conductance after optran, was fixed by writing
       the junctions as capacitors (cells/junctions.spice): 0.008-0.072 % at five corners dark and lit, noise
       15.6 / 16.1 nA at ss_cold (runs build/jn; design notes)
   * - 29
     - DC linearity at ss_cold: 4.19 % on a 0.25 uA grid against 4 % (CI's 0.5 uA grid read 3.84 %); the DC
       transfer flattens above 8 uA, inside the PRBS's 0-10 uA; creep 10.5 % over 72 identical digits
     - high
     - a DC share of 1/5 of Mfb's drain on its gate through matched dividers (fb_gate), the units' and the
       dummy's gates from the same ratio to the dummy's output; the dc bench reads a slow ramp at 0.025 uA
       samples
     - dc (0.1 uA/us ramp): 2.39 % over 0-5 uA and 4.42 % over 0-10 uA at ss_cold, halving the rate moves the
       first 0.04 points (runs build/lead/r_dchalf, r_dcq); cid creep 7.9 % at ss_cold (stretch, pending)
   * - 30
     - CI's cost: 12,400 CPU-seconds, half of it in the ratio bench's 155 runs; on two cores about 6,200 of
       CI's 7,200 s
     - medium
     - .ci/run prints its CPU time (bash times); shorter settling tried on the ratio bench: 8 us of optran
       reads 5.6 % at ss_hot against 1.1 % at 12 us (run build/lead/r_rset), so it stays
     - CI sign-off run: see the README (the new benches raise it; the stability bench's seven optrans are
       the largest single share)

Review of the second changed plan
---------------------------------

Two reviewers with no part in the change, each given the specification and the changed plan only (the gate drive
with a DC share through a follower and two matched dividers, the OTA's degeneration, the pump's park input),
worked cases by hand and with device decks of their own (kit models, ideal bench sources; no whole-TIA run).
Their findings (R3: tracking loop, start-up and ratio; R4: signal path, headroom, linearity, park):

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 26 33

   * - #
     - failing case
     - sev.
     - fix in KOTIA
     - covered by, and what it showed
   * - R3-1
     - the degeneration raises the mirror's share of the OTA's offset: sigma 1.6 to 7.5 mV at Rs 70 kOhm
       (ff_cold, 12 seeds, W8 L4 mirror), worst 4.2 % of ratio from the OTA alone
     - high
     - the mirror at W/L 0.5 (W4 L8, 32 um2): its gm about 8 uS, under the degenerated pair's
     - ratio_mismatch, 30 samples at ss_cold and ff_cold: worst 3.26 % (run build/lead/r_mm; the CI sign-off
       run holds all five corners)
   * - R3-2
     - Rs 45-70 kOhm too little at the cold corners: 53.5 / 49.4 degrees (ss_cold / ff_cold) at 45 kOhm
     - high
     - Rs 100 kOhm a side
     - loop_steps: tracking overshoot 0-3.6 % at every corner, 2.2-3.7 % over 12 samples at ss_cold; DC-point
       diagnostic 65.6 degrees at ss_cold
   * - R3-3
     - a 5 V PMOS follower leaves vgfb at 0.58-0.69 V at the cold corners, under the native OTA's output
       floor (loop gain 19-41 dB at 1 kHz)
     - medium
     - a low-Vt pfet_01v8_lvt follower in its own n-well, its drain held near 1 V by a 5 V PMOS diode so its
       thin oxide sees at most 1.6 V: vgfb 1.19 V at ss_cold, 2.21 V at ff_hot
     - startup (vgfb_max), prbs and cid (buf_oxide_v, in the oxide rows)
   * - R3-4
     - start-up dead band when the pump is slower than the loop: -2.3 to -3.5 % at 20 us (ss_hot)
     - medium
     - the start-up's real limit was the units' divider's slow doublet (3.7 us at 8 MOhm, design notes): the
       divider at 2 MOhm
     - startup: 2.58 % at ss_cold, 2.40 % at ss_hot (run build/lead/r_suw2); CI sign-off run
   * - R3-5, R4-1
     - optran holds every time-dependent source at its t = 0 value, so a bench edge on park never arrives
     - high
     - the bench times park from a DC source through an RC and a smooth trigger, both alike in optran and in
       tran; the deck reads the edge's time in its running transient and ends the parked optran 0.15 us after it
     - noise, stability: the parked state's DC levels within 1 mV of the running average (design notes)
   * - R3-6, R4-5
     - the parked reservoir droops about 1.25 V/us with the follower's bias on it, eating gate_buf's headroom
       at ss_hot
     - medium
     - park 0.15 us before the freeze; gate_buf's MPfs keeps 0.22 V settled at ss_hot
     - the linearised benches: their Zt within 0.08 % of the running circuit's (rows linear_noise and
       linear_stability)
   * - R3-7, R4-3
     - the 0-10 uA row of 6 % at ss_cold: 8-10 % at a = 0.2 in the device alone
     - high
     - held at 6 %; the whole TIA reads under it at a = 0.2 (its loop gain and bootstrap differ from the device
       alone)
     - dc: 4.30 % at ss_cold over 0-10 uA, 2.33 % over 0-5 uA (run build/lead/r_dchalf); CI sign-off run
   * - R3-8
     - res_high_po lumps half its body capacitance at each end: a single 3.2 MOhm Rd_m puts 64 fF on fb
     - low
     - Rd_m in four 822 um segments, so fb carries half of one segment's
     - ac: bandwidth at every corner (CI sign-off run)
   * - R4-2
     - vgfb 0.64-0.77 V at ss_cold with a 5 V follower: the OTA's gain 10-150
     - medium
     - as R3-3
     - as R3-3
   * - R4-4
     - ss_hot headroom: vgs 2.29-2.52 V against vpump about 2.61 V
     - medium
     - a = 1/5; vpump 2.51 V and vgs 2.29 V settled at ss_hot, 0.22 V for MPfs; the rail filter left at 100 kOhm
     - startup and the settled runs at ss_hot; a larger share (for the creep aim) has no room
   * - R4-6
     - degeneration doubles the OTA's share of ratio error (sigma 1.67 to 3.55 mV)
     - low
     - as R3-1
     - as R3-1
   * - R4-7
     - the creep aim of 5 % is not reached at a = 0.2 (about 8 % estimated)
     - low
     - none beyond a = 1/5 (R4-4)
     - cid: 7.9 % at ss_cold (stretch row; signoff/pending, cid_creep_aim)
   * - R4-8
     - the drawn tia_core's port named vgfb now carries vgu
     - low
     - not renamed (a layout and LVS change); kotia.spice and the datasheet say what the port carries
     - LVS of tia_core (CI sign-off run)

Review of the pump's rework and the cheaper benches
---------------------------------------------------

The changes of the simulation-cost rework (gate_pump's clock at 4.6-8.3 MHz with 4 pF flying capacitors, a 20 kOhm
filter and a clamp on vpump; gate_buf's cascode; each bench's settling and step caps; the ac bench's .ac with its
tone confirmation; the pump's tone bench; the generated thin-oxide check) were reviewed after they were built and
had passed a clean-clone CI run, by two reviewers with no part in them, given the specification, the change and the
project to read, with runs of their own (R5: the pump and gate_buf; R6: the benches and their cost). The table holds
what they showed and what became of it; the runs named outside the reviewers' own were made for the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 26 33

   * - #
     - failing case
     - sev.
     - fix in KOTIA
     - covered by, and what it showed
   * - R5-1
     - the cascode left gate_buf's bias leg MNf on a node of a few fF: MNf's channel charge, drawn from it when the
       bias current steps on, lifted it to 3.38 V (ss_hot), 3.86 V (tt) and 4.12 V (ff_cold) for 15-20 ns, also
       with the bias on 2 us after a 10 us supply ramp (4.01 V at ff_cold); no row saw it (the startup bench ramps
       supply and bias together, the prbs and cid rows measure after the settling)
     - high
     - Cnc, a 5 x 5 um MIM (55 fF) on that node (0.83 V at tt in the reviewer's run); a new bench, powerup, starts
       the TIA fast (supply and bias current up together in 0.1 us) and holds the bias leg under a new row,
       oxide_bias_leg; it prints the generated check's figure too, which at the fast corners is the output stage's
       level shifter standing across the whole supply until its bias arrives (1.98002 V at ff_cold), no row
     - the CI sign-off run's row oxide_bias_leg at five corners; startup at ff_cold 1.789 V (run
       build/runs/t_startup_ff_cold)
   * - R5-2
     - the clamp (W 144) holds vpump at vdd + Vsg, so the least headroom moved to ff at 105 C and 1.62 V, in the
       specification's range but no locked corner: vpump 2.653 V against vgs 2.417 V (0.236 V), the tracking loop
       unsettled 12-14 us in and loop_steps failing its tracking and dummy figures there; it passes at 1.98 V and
       with the clamp at W 36
     - medium
     - Mclamp at W 36 (the bias leg is under its cascode, so the clamp no longer guards it); new rows
       loop_steps_track_low_supply and loop_steps_dummy_low_supply at ff_hot with vdd at 1.62 V
     - loop_steps at ff_hot, 1.62 V: tracking overshoot 0 % (gain 0.83), dummy 1.42 % (run
       build/runs/t_loop_steps_ffh162); vpump 3.38 V at ff_cold, 2.80 V at ss_hot (pump_tone, runs
       t_pump_tone_*); and the CI sign-off run's rows
   * - R6-1
     - the pump_tone rows pass on the benches' ideal supply: through 1 nH and 0.5 Ohm the tone reads 151-154 uV at
       ff_hot (over 100 uV), vgb's ripple 16 to 922 uV; the pump's supply current, not vpump, is the path
     - medium
     - ideal decoupling on the chip's vdd cut its ripple but not the tone (runs q_pt_*); the fix is an RC filter
       in gate_pump (1 kOhm, 5 pF) feeding the ring, drivers and doubler from a rail of their own
     - bench pump_supply (the supply pin through 1 nH and 0.5 Ohm) with rows pump_tone_supply_dark and _lit at
       every corner; design notes, "The pump's tone through a real supply"
   * - R6-2
     - the README's and the datasheet's specification tables and the pump table came from before the change (the
       ten-tone figures, no rows for the pump's tone or the ac bench's confirmation)
     - medium
     - both tables generated again from a clean-clone CI run of the final revision, every figure naming its run
     - README and datasheet
   * - R6-3
     - the README's CPU-time statements (4505 s, 32,800 CPU-seconds, 4.5 hours on two cores) were stale
     - low
     - replaced by the final CI run's figures
     - README
   * - R6-4
     - pump_tone.sp's comment (under 1 uV for twice the settling) disagreed with the notes (2.4 uV), and the largest
       lit tone (ss_hot) had no doubling check
     - low
     - the doubling run at ss_hot: 2.03 / 1.96 uV against 1.48 / 4.66 uV (dark / lit), 2.7 uV at most; one figure in
       the deck, notes and datasheet
     - runs build/runs/q_pt_ss_hot, q_pt_x2_ss_hot

What R6 checked and found sound: the optran's 5 ns cap against 1 ns (ratio at ss_hot 0.80486 / 0.80505 %), 12 against
24 us for the ac bench at ss_cold (lit Zt 22.680 / 22.671 kOhm), the tone's step cap and tolerance (2 ns against 0.2
ns, reltol 1e-4), the generated oxide list's domain and the cascode's effect, the worst-corner figures of dc,
stability, loop_steps, noise, model and prbs, and the longest single run (the ac bench at ff_hot, about 2 minutes).
R5 found sound the headroom at the locked corners (0.41 V at ss_hot with W 144), the clamp's current and the pump's
supply current, vpump's ripple, the ring's thin-oxide devices (sp0 at most vdd, sn0 under 0.73 V) and the park
state (vgs, vgfb and vgb within 1 mV over the 0.15 us before each linearisation).

Stepped gain control: the plan's review (G1-G14) and what the first build did with it
-------------------------------------------------------------------------------------

The gain-control plan was reviewed before design by three reviewers with no part in it (signal path; tracking loop
and feedback MOSFET; verification and CI), by reading and hand analysis. Each finding, the fix the plan took, and
what the first build holds. "Open" items stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - sev.
     - fix, as built
     - covered by, and status
   * - G1
     - no source for the low steps' mean photocurrent: at 1 mA p-p the core's 0.36 mA load cuts M1 off; a raised
       load alone puts the 1/gm1 term into each step and moves the input 0.1-0.15 V
     - high
     - the load x4 from step 4 for the core and the dummy (gain_load), with vcas lifted for M2; step ratios designed
       with the 1/gm1 term; the canceller (gain_cancel, fourth cut: the mean of out - in servoed through a
       five-transistor OTA, a fast start, a held-off copy on the dummy's input) in the TIA
     - gain_steps (every step dark and at its mean light, steps 0-5 at their peak), gain_cancel_pm,
       gain_cancel_off_leak, gain_cid_*, gain_prbs (M1's least current at steps 6-7 503-762 uA), gain_walk
   * - G2
     - off shunts' drains and islands load in and fb: top-step bandwidth and noise
     - high
     - shunts at L 0.65-0.94 on a 10/9 line (C(in, fb) 7.6 fF), the damping switch on the input side, Cf trimmed
       3 to 2 um
     - ac and noise rows hold; against the design before the gain control (CI sign-off run of 22a1cd8, datasheet):
       Zt within 0.47 %, bandwidth within -4.1 / +2.3 %, noise 2.9-5.6 nA under, every corner, dark and lit
   * - G3
     - the middle steps peak most
     - high
     - a 40 fF MIM switched to fb from step 2
     - gain_peaking (at most 0.69 dB, ss_cold), gain_tian (at least 51.7 deg)
   * - G4
     - shunt gates on vgb break Mfb's bootstrap
     - high
     - the shunts' own line vgl (shunt_gate), never vgb or vgu; no precharge (a departure, reviewed below): the line
       dips 25-76 mV and recovers with its own ~1 us
     - gain_walk (line_dip_mv, gate_dip_mv); open: the settle time (gain_settle)
   * - G5
     - step ratios across L do not track
     - high
     - device bench (gain_unit): units on Mfb's Vgs -6/+4.5 % at L 1; on a 10/9 line within about 1 % at L 0.7-0.9
     - gain_ratio (every corner), gain_ratio_mismatch (12 samples at ss_cold, 0.96 dB)
   * - G6
     - each step's full scale is its saturation limit at ss_cold
     - high
     - the 1.5 x full-scale PRBS runs at steps 1-6 (ss_cold, ff_hot) with the canceller at steps 6-7
     - gain_prbs_* (0 errors, DCD at most 3.27 %); the fixture's peak-light states at every step (steps 6-7 with the
       canceller's gate held at the mean's level), in gain_bw, gain_peaking, gain_tian and gain_bw_confirm
   * - G7
     - light too strong for the step puts thin oxide over 1.98 V
     - high
     - not yet: a passive clamp cannot fit the window; six attempts on copies (design notes). The sixth (the input's
       fall against the detector's own servo-held dark level, a switch from fb to the input) met -8 dBm at every
       corner and in 36 mismatch samples, but in its CI run tripled the DC solves' iterations (about 14,400
       CPU-seconds) and moved gain_cancel's free DC solve to another state; taken back out
     - open (gain_clamps); rows gain_overload_oxide and gain_overload_recovery (-8 dBm at the top step, every corner,
       unclamped: failing, pending); walk_oxide through every switch, dark
   * - G8
     - gate switches in the pumped domain cost gate_buf's headroom
     - medium
     - no device of the drivers on vpump (two 5 V devices a channel, active-low word); gate_buf's MPfs 2 to 3.5 uA
       for the tracking loop's settling (design notes)
     - gain_walk (vpump_min_v, headroom_min_v), loop_steps_track and loop_steps_track_low_supply
   * - G9
     - off lvt shunts at Vgs = 0 leak at ff_hot
     - medium
     - off gates at vss through the drivers' NMOS
     - zt and linearity rows at ff_hot
   * - G10
     - dummy shunt copies on vgu kick the tracking loop
     - medium
     - the dummy copies only the load (half size, same gate line) and, held off on din, half of the canceller's
       output switch; no shunt and no switch on vgu
     - walk_offset (at most 4.4 mV); the tracking loop re-centres 5-10 us after the load switches
   * - G11
     - per-step rows in the form of today's benches cost 10,000-14,000 CPU-seconds
     - high
     - per-step rows on the block fixture at a true DC point; one walk per corner
     - the CI run's CPU time (README)
   * - G12
     - a "> 0" monotonic row passes a dead shunt; a tt-read design ratio hides a sizing error
     - medium
     - adjacent drops 4-8 dB; the design ratio typed (-6.0206 dB a step); shunt sizes in cells/dimensions.spice
     - gain_drop, gain_ratio; open: the planted fault (gain_fault)
   * - G13
     - 1 mA needs at least 8 steps of 6 dB
     - medium
     - eight steps (a 7-bit word): 10 uA to 1.28 mA full scale
     - gain_steps
   * - G14
     - OpenVAF's transition() compiles wrongly
     - low
     - not yet: the model takes no word
     - open (gain_model)

Two departures from the plan were reviewed. The first, shunts always biased and switched at their source by a series
switch (so no gate driver at all), was reviewed before it was built by two reviewers with no part in it, given the
specification, the plan and the change, with device runs of their own; it was dropped:

.. list-table::
   :header-rows: 1
   :widths: 5 34 6 27 28

   * - #
     - failing case
     - sev.
     - fix
     - covered by
   * - S-A1, S-B1
     - the series switch, its gate at vdd and its body on vss, has about 0.1 V of overdrive at ss_cold and 1.62 V
       with the input at 0.72-0.80 V (Vth 0.80 V with body effect): its on-resistance is 3-7 times tt's, step 7
       reads +4.8 to +5.3 dB, the drop from step 6 about 1 dB
     - high
     - the change dropped; the gate-switched shunts of the plan kept
     - the reviewers' device runs; gain_ratio, gain_drop
   * - S-A2
     - the switch saturates near 0.16 mA at ss_cold, against shunt 7's +-0.32 mA at full scale
     - high
     - as above
     - as above
   * - S-A3
     - a series resistor on the switch's gate leaves it floating in band: 5.5 fF between in and fb, 8-10 % of the
       top step's bandwidth at four corners
     - high
     - as above
     - as above
   * - S-A4, S-B4
     - the line's load still changes with the step: 5-13 mV dips where the change claimed none
     - medium
     - the walk prints the dips
     - gain_walk
   * - S-A5
     - a clamp from the shunts' gate to the input becomes feedback capacitance
     - medium
     - clamps not yet designed
     - gain_clamps
   * - S-B2
     - the 1/gm1 term alone nearly uses step 7's +-1 dB (43-70 Ohm against 156 Ohm)
     - medium
     - vcas lifted so M1 stays saturated at 4x current; step 7 centred between +0.85 and -0.87 dB
     - gain_ratio, gain_ratio_mismatch; more gm1 at steps 6-7 is the next step
   * - S-B3
     - a switch wide enough for ss_cold puts 150-200 fF on the input
     - high
     - as S-A1
     - as S-A1

The second, the build itself (two-device drivers without precharge, the 10/9 line, the damping switch, the load's
vcas lift, the Cf trim), was reviewed after it was built; its table follows.

Two reviewers with no part in the build (C: switching and dynamics; D: ratio and the top step), each given the
specification, the plan, its review and a note of the departures, read the project and ran their own copies of
its benches and small decks (C: walks at ff_hot and ss_hot, a one-edge jump, a slow word edge, the passes' leakage,
a light step at ff_hot; D: ac and noise against today's revision at three corners, 12 mismatch samples at ff_hot,
gain_steps at ff_hot at 1.62 V and ss_cold at 1.98 V, the off branch's capacitance). This review came after the
build, not before it. The runs named in the fix column were made for the fix, on copies of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 34 6 27 28

   * - #
     - failing case
     - sev.
     - fix in KOTIA
     - covered by, and what it showed
   * - C1, D3
     - the top step against today's: lit bandwidth 110.3 against 119.9 MHz at ss_hot (-8.0 %), 178.5 against 197.6
       at ff_cold (-9.7 %); noise 26.05 against 24.02 nA at ff_hot; the off gates put 82-101 fF from in to ground,
       and the off branch 18.4 fF between in and fb (shunts 11.3, the damping switch's junctions 7.1), of which the
       Cf trim to 2.34 um took back 8.6
     - high
     - the damping switch moved to the input side, in Mfb's island, gated by shunt 2's gate (so its junctions no
       longer sit between in and fb), and Cf trimmed to 2 um; the off gates' load on the input is open
     - runs g3_* (ac, noise); then the cascode line's filter, out_stage re-centred, Cf 2.35 um and the canceller's
       300 kOhm sense: within 0.5 % of Zt, 5 % of bandwidth and under the noise at every corner (CI sign-off run of
       22a1cd8, datasheet)
   * - C2
     - every switch puts a glitch on the data: a shunt's channel charge into the input, -94 to +190 mV differential
       for about 7 ns; the load's edge 67-184 mV for about 100 ns, and lifted the dummy's Mfb to 1.91 V (ff_hot)
     - medium
     - the load's gate line through 1 MOhm (about 1 us); the shunts' gates are not slewed
     - walk runs gw5_*; the glitch on the data is not a row (the PRBS through a switch is pending:
       gain_prbs_steps)
   * - C3
     - no break-before-make: a word edge of 1 us lets both drivers conduct, and the line dips 525 mV (43 mV with 1 ns)
     - medium
     - none yet; the datasheet asks for word edges under 6 ns
     - the reviewer's run slow1_ff_hot
   * - C4, D2
     - at ff, 105 C and 1.62 V vgl stands 0.5-0.7 V above vdd, so the off passes leak 0.1-0.16 uA and the line sits
       80-163 mV under its share: ratio errors move 0.2-0.6 dB and drops widen to 5.6-6.9 dB
     - medium
     - none yet (a level shifter or a second PMOS a channel); rows gain_ratio_low_supply and gain_drop_low_supply
       at that point
     - gain_steps at ff_hot, vdd 1.62
   * - C5
     - the shunts' gates run at 10/9 of Mfb's Vgs: at 2 x a step's full scale vgl - in reaches 2.03 V (ff_hot)
     - medium
     - the clamps must hold the shunts' gates too
     - open (gain_clamps); at 1.5 x the stepped PRBS reads 1.92-1.96 V at ff_hot (shunt 3's gate to the input)
   * - C6
     - a jump from the top step to step 7 in one edge dips the line 169 mV; step 7 within 1 % only after 6 us
     - low
     - the datasheet says one step at a time, at least 4 us apart
     - the reviewer's run jump7b_ss_hot
   * - C7, D4
     - the settle time after a switch is no longer printed; the tracking loop re-centres over 5-10 us after the load
       switches
     - low
     - the walk prints the dips; the settle times are `make gain-settle` (the walk held 10 us a switch)
     - make gain-settle at every corner: the line within 2 mV 2.7-4.6 us after a shunt switch, 4.3-8.2 us after the
       load switches (datasheet, Gain control)
   * - D1
     - the 1/gm1 term (about 63 Ohm, 28 % of step 7's Rf) follows mobility and the bias, not the poly: step 7 +0.85
       dB at ss_cold, -0.87 dB at ff_hot; 12 mismatch samples reach 0.962 dB (ss_cold) and 0.963 dB (ff_hot), 1.04-1.05
       dB at 3 sigma
     - medium
     - none yet: more gm1 at the low steps, or M1's extra current from a constant-gm bias on res_high_po
     - gain_ratio, gain_ratio_mismatch (ss_cold)
   * - D5
     - the damping PMOS read 3.1 kOhm at ss_cold, not the note's 1 kOhm
     - low
     - the switch is now an lvt NMOS at the shunts' Vgs (about 0.6 kOhm)
     - gain_peaking
   * - D6
     - every step's peak light as a DC point saturates at ss_cold (the top step at 10 uA reads 11.7 kOhm)
     - low
     - not run as DC; the peak is the stepped PRBS runs' (gain_prbs)
     - gain_prbs: steps 1-6 at 1.5 x at ss_cold and ff_hot, the lowest step at 1 mA at every corner, 0 errors; DCD
       over 5 % at steps 4-6 at ss_cold (open, signoff/pending)

What C and D found sound: the shunts track Mfb within 0.1 % at every corner; the off shunts' leakage at ff_hot
(0.77-0.80 nS); the walk's Zt and returned top step at ff_hot and ss_hot; the shunt gates' charge injected by a
gate's edge alone (C: 0.2 mV at 312 Ohm).

The canceller's departure from its plan: review before it is built into the TIA
-------------------------------------------------------------------------------

The plan servoes the DC photocurrent canceller on the output's mean against vref; a first cut built so latched (design
notes). The departure: sense the mean of out - in, the feedback's own DC drop, whose sign is that of the current
through the feedback whatever M1 does. Two reviewers (E: the sensing, the loop and the signal band; F: the off
state, thin oxide, the dummy and the stepped runs) were given the specification, the plan and a snapshot of the
reworked cut on a copy (a 30 kOhm / 0.13 pF sense filter, Cm 16.2 pF, a built-in offset of about 21 mV, a fast
start), and each ran it on a copy of the project. Both judged sensing out - in sound: every DC solve from the first
cut's latched state found one state (tt, ss_cold, ff_cold, ff_hot), light swept up and down agreed within 0.006 uA,
and with its offset forced past the built-in one it over-cancels a little and stays there, with the right sign.
The canceller went into the TIA in its fourth cut (design notes); what they found goes with it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 6 29 20

   * - #
     - failing case
     - sev.
     - fix
     - state
   * - E1, F1
     - the snapshot does not run: its keep-alive device (nfet_01v8 W 0.42 L 36) has no model bin, and the three
       callers of gain_ctrl lack its new ports din and ibias; its bench reads an ammeter the fixture does not have
     - high
     - L 16-18 (two in series for 20 nA), the ports wired in kotia.spice, gain_fixture.spice and model_core.sp, an
       ammeter in the fixture's core ground
     - fixed in the cell's third round, kept in the fourth, which is in the TIA (CI sign-off run of 22a1cd8: about
       8,150 CPU-seconds, oxide_startup 1.98 V, the supply itself)
   * - F3
     - thin oxide over 1.98 V on the word's edges at ff_hot and ff_cold (step 5, 320 uA, g6n and g7n stepped with
       1 ns edges through 1 kOhm): the minimum inverter's output overshoots both rails, up to 2.009 V; the held-off
       copy on din stands 1.980 V steadily; the project's oxide list covers only the pumped rail's nets, so no bench
       would have seen it
     - high
     - 5 V devices for everything on g6 and g6n but the switches on the input; the dummy's copy with its source on
       din; the canceller's devices on the oxide list
     - fixed in the cell's third round, kept in the fourth, which is in the TIA (CI sign-off run of 22a1cd8: about
       8,150 CPU-seconds, oxide_startup 1.98 V, the supply itself)
   * - E3, F4
     - 72 identical bits at step 7 (1 mA p-p, 10 dB extinction, tt, block fixture): out - in loses 14 % of its
       amplitude over the ones and 19 % over the zeros, the zeros start 30 mV off the mean (crossover 57-101 kHz,
       time constant 1.6-2.8 us against the run's 463 ns); no CID run exists at steps 6-7
     - medium
     - the slow loop's crossover down to about 10 kHz with the fast start kept for enabling, and a CID row at step 7
     - fixed in the cell's third round, kept in the fourth, which is in the TIA (CI sign-off run of 22a1cd8: about
       8,150 CPU-seconds, oxide_startup 1.98 V, the supply itself)
   * - F2
     - the bench cannot read M1's current (G1's figure)
     - medium
     - a sense source in the fixture's core
     - fixed in the cell's third round, kept in the fourth, which is in the TIA (CI sign-off run of 22a1cd8: about
       8,150 CPU-seconds, oxide_startup 1.98 V, the supply itself)
   * - E4
     - at ss_cold the canceller tops out at 1.79 mA (2 mA of light), its switch dropping 0.71 V; it saturates with
       the right sign; the 3 mA aim's mean at 10 dB extinction is 1.83 mA
     - low
     - the switch about W 40, if its off capacitance on the input (5.8-7.4 fF) can be afforded
     - open (an aim)
   * - E5
     - the built-in offset (17.6-21.7 mV) leaves 50-107 uA of the mean in the feedback: 6-8 % of M1's margin on the
       ones at 1 mA p-p (ss_cold)
     - low
     - accept, or about 10 mV once mismatch samples give its sigma
     - open

What they found sound: the off state at the top step (leakage into the input 0.002-0.004 nA, 5.8-7.4 fF), the
switches' n-well held 86-95 mV under vdd (at most 1.895 V across them through the edges), the loop's phase margin
(88 degrees), Zt under light within 0.5-1.9 % of the dark Zt from 1 MHz up in the snapshot, the dark margin against a
forced pair offset (off up to 21 mV of it). Not run by either: mismatch samples, the walk, the stepped PRBS, the
dummy's and the tracking loop's response to the held-off copy on din.

Review of the canceller's fourth cut, the pump's supply filter and the fixture's peak states
---------------------------------------------------------------------------------------------

The changes built since the last review (the canceller's fourth cut with its 300 kOhm sense; the pump's RC supply
filter and its package bench; the block fixture's peak-light states, with the canceller's gate held at steps 6-7; the
wider passes of shunts 5-7) were reviewed after they were built, by two reviewers with no part in them, given the
specification, the gain-control plan and its review, and the change, with runs of their own (R7: the canceller; R8:
the filter, the peak states and the passes). The table holds what they showed and what became of it; the runs named
outside the reviewers' own were made for the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 26 33

   * - #
     - failing case
     - sev.
     - fix in KOTIA
     - covered by, and what it showed
   * - R7-1
     - light over the core's own capacity (M1's dark current, about 1.33 mA at ss_cold) before the canceller holds
       its mean pulls the input to the photodiode's forward drop; the in-side tap MSI stops passing, the OTA reads
       over-cancelled and the canceller latches off: from dark, 1.5 and 2 mA p-p square at step 7 left it at 27 nA
       after 60 us (ss_cold, ff_hot, fixture with a photodiode junction on the input); 1.28 mA p-p acquires; whole TIA,
       2 mA p-p from dark, ss_cold: the canceller under 1 uA for 40 us, the thin oxide 2.14 V
     - high
     - not fixed: light over step 7's full scale is the clamps' case (gain_clamps, pending); the datasheet says that
       from dark the lowest step takes its 1.28 mA p-p and that make gain-overload's 2 mA holds with the light's mean
       there from power-up; the cell's text no longer claims one DC state whatever the light. Suggested: a sense that
       works with the input below ground, and an override that turns the canceller on while the input is starved
     - the reviewer's probe decks (fixture and whole TIA at ss_cold; the fixture at ff_hot). A fifth cut of the
       canceller (a fast start on the error, an override for a starved input; design notes) acquired in five of
       six such cases but put 2.475 V on a thin oxide at power-up and was not taken
   * - R7-2
     - the fast start needs g6's edge: light that arrives with the word already at step 6 or 7, or after a supply ramp
       slower than about 10 us, gets none, and the slow loop slews vgc at about 2.2 mV/us: about 0.35-0.5 ms to take
       the mean, the core carrying it meanwhile (a 30 us supply ramp at 640 uA: 47 of 640 uA at 250 us)
     - medium
     - not fixed; the datasheet says so. Suggested: a fast start on a level (power-on, or enabled with a large error)
       and vgc parked near MCS's turn-on while enabled in the dark
     - the reviewer's probe deck at ss_cold
   * - R7-3
     - the fast start's own loop (6 uA tail) crossed at 0.80-0.94 MHz with 31-36 degrees at ss_cold, past the sense's
       pole; a 32 uA step overshot 36 %; no row
     - medium
     - RDA, RDB (25 kOhm) in the pair's sources, MTK at L 8 (the fast start about 15 us, since the degenerated pair's
       current for a given error is about Vid / Rs), gain_prbs at steps 6-7 and gain_cid settling 20 us; a new row,
       gain_cancel_fast_pm, and the overshoot of a 5 % step with the tail held on
     - gain_cancel at five corners (runs build/runs/gc_d25k8_*, gc_fin): 69.0-77.5 degrees, overshoot 2.4 % or
       less, a lit power-up as before (83.7 uA left in the feedback at ss_cold), enabling in 7.9-22.6 us; gain_cid
       and gain_prbs at step 7 at ss_cold (gcid_d25_ssc, gp7_d25_ssc); and the CI sign-off run
   * - R7-4
     - the bench's transient crossover came from the 1.5 x step, a large signal on a weak-inversion pair (77 mV
       against 2 n UT of about 52 mV at -40 C): 10.5 against the .ac's 13.8 kHz at ss_cold; the agreement at the hot
       corners was two errors cancelling
     - low
     - a step of 5 % of the mean each way at the .ac's own light, 120 us apart (fc_tran_small_khz)
     - gain_cancel at five corners: each decay within 2 % of the .ac's crossover (the down step 60 us after the up
       one read 18 % slow at ss_hot, the up step's tail still running)
   * - R7-5
     - the DC sweep of the light up and back down cannot see two states: each point re-solves, both sweeps alike
     - low
     - dropped from the bench
     - the reviewer's sweep with a photodiode junction (off and on at 1.4-2 mA in both sweeps)
   * - R7-6
     - gain_cid's cancel_follow_pct (the mean over the ones less over the zeros) reads an integrator's ramp up and
       back down as no move
     - low
     - the canceller's move across the 72 ones and across the 72 zeros, each from its start to its end
     - gain_cid at ss_cold (run build/runs/gcid_d25_ssc): -0.35 % of the p-p across the ones, +1.92 % across the
       zeros; 0 errors, creep 3.66 %
   * - R7-7
     - with light, Zt below 1 MHz sits over the dark Zt (+4.7 to +6.6 % at 0.1-0.3 MHz at ss_cold, +0.4 to +0.9 % at
       ff_hot): past its crossover the slow loop's phase keeps falling and its sensitivity exceeds 1; no row reads
       under 1 MHz
     - low
     - not fixed; the bench prints it at 0.1, 0.3 and 0.6 MHz; the CID rows hold the long runs
     - gain_cancel's lit-against-dark figures in the CI sign-off run
   * - R7-8
     - the cell's text gave RSO's cost on the top step as 1.7-3.8 % of bandwidth, which was the whole gain
       control's; the off-leakage row reads only Vds = 0 (1.0-1.5 pA at 0.1-0.3 V of out - in at ff_hot)
     - low
     - the text corrected (about 1.1 % for the whole canceller at ff_hot, 0.8 % of it RSO)
     - the reviewer's removal runs at ff_hot
   * - R8-1
     - pump_supply fed only vdd through the bond wire, vss ideal: with 1 nH and 0.5 Ohm on vss too and the
       photodiode returned to the board's ground, the ground pin's bounce (0.09 mV p-p) drives the photodiode's
       0.5 pF into the input: 346 / 318 uV (ff_cold) and 214 / 209 uV (ff_hot) dark / lit, against the 100 uV row;
       with the photodiode on the chip's vss pin 70 / 63 uV at ff_cold; without the RC filter 2.36 / 2.60 mV
     - high
     - the bench with a bond wire on each pin, the board's ground under the supply, bias source, word drivers and
       loads, and the photodiode returned to the IP's vss pin, which the datasheet asks of the application
     - pump_supply at five corners (run build/runs/psup_gnd): 16-68 uV, ff_cold the worst (66.7 / 67.6 uV); and the
       CI sign-off run's rows
   * - R8-2
     - gain_prbs started the light's mean with the pattern at steps 0-5: Mfb's gate sat 29 mV over its DC share in
       the scored period (step 0, ss_cold) and steps 4 and 5 at 1.5 x read DCD 3.26 and 3.16 % UI against 4.92 and
       4.78 % with the mean from power-up (the reviewer's copies); ff_hot within 0.02 points
     - high
     - the mean from power-up at every step (benches/gain_prbs.sp), and in cid, the top step's CID bench (its creep
       6.64 % at ss_cold once settled 16 us, 5.99 % at 8 us, against 7.99 % from the dark start; runs build/runs/cidm_*,
       cid16, and the CI sign-off run of
       a237966); prbs keeps its dark start, which its offset row reads (at 1 x full scale the reviewer's copy moved
       step 0's DCD 0.30 to 0.46 %)
     - gain_prbs at ss_cold, steps 0-5 at 1.5 x (run build/runs/gpm_ssc): DCD 2.51-4.92 % UI, 0 errors; the row
       gain_prbs_dcd met with 0.085 points to spare at step 4
   * - R8-3
     - the fixture has no state for a pattern's zeros, where the running circuit holds Mfb's gate about 90 mV under
       the dark state: the top step there reads 115.7 MHz and 28.1 kOhm at ss_cold (least of the fixture's states
       131.8 MHz) and 117.5 MHz at ss_hot (119.1); steps 6-7's zeros 457 MHz or more, peaking 0.18 dB or less
     - medium
     - not taken: the rows hold at the two corners run, and a fourth state costs about 45 % of the bench's time
     - the reviewer's copy of gain_steps with the trough state at ss_cold and ss_hot
   * - R8-4
     - the off 5 V PMOS passes leak from vgl at ff, 105 C, 1.62 V, where vgl - vdd reaches about 0.6 V (the cell's
       text said 0.5 V at most): 73 nA at W 0.42, 137 nA at W 2.52; the line sits 8-27 mV low at steps 0-6 and the
       ratios there move 0.03-0.18 dB; the low-supply row's worst is unchanged (0.895 dB, step 7)
     - medium
     - the cell's text and the design notes corrected; L 1 at twice the width (11 nA) not tried, for its four
       times the gate charge on the line's dip
     - gain_ratio_low_supply in the CI sign-off run
   * - R8-5
     - walk_zt's margin at ss_cold (2.87 % against 3 %) is mostly the shunts' line still settling from its dip
       in step 7's window (vgl - fb 10 mV under the fixture's, rising 5 mV across it), about 1.3 % of Zt at the
       shunts' 0.53 V overdrive; the datasheet's "within 1 % 2 us after a switch" estimate used 0.8 V
     - low
     - the datasheet's estimate corrected; the walk keeps its 3 us dwell, shorter than the 5 us between steps that
       the datasheet asks
     - the reviewer's reading of the walk's waveforms at ss_cold
   * - R8-6
     - CPF's two 35 x 35 um units cannot be drawn: the kit's MIM generator stops at 30 um
     - low
     - three units of 28.6 um
     - pump_supply (run build/runs/psup_gnd) and the CI sign-off run
   * - R8-7
     - the datasheet's operating point (gate_buf's headroom 0.52 V, vpump 2.80 V at ss_hot) was from before the
       filter
     - low
     - the operating-point and supply tables rerun (run build/runs/oppoint3: 0.47 V, 2.75 V)
     - the datasheet
   * - R8-8
     - vgl's n-well estimate kept seven 3 x 3 um wells after MP5-MP7 widened
     - low
     - 75 um2, 92 um (from 63 and 84); about 2 fF against Cbootl's 1.2 pF
     - the CI sign-off run
   * - R8-9
     - rhold_gc is a fair hold for a block fixture, but also grounds vgc in the peak's .ac, tone and Tian runs; the
       bisection does not print its bracket's signs
     - low
     - the row text says the loop is held at steps 6-7's peak; the deck prints both ends' errors
     - gain_steps in the CI sign-off run

What they found sound: the canceller's slow loop in small signal (86-88 degrees, small steps agreeing with the
.ac), no wrong state within the core's own capacity, CID at step 7 with the mean held (0 errors at 1 and 2 mA p-p,
the follow bounded by the slow tail's slew), the off state (vgc 1.924 V of 1.98 V at ff_hot, 7.8-8.4 fF, pA of
leakage); the peak-light emulation against the running TIA's ones in steady state (step 0 at ss_cold: Vds 0.228-0.231
against the fixture's 0.231 V; step 7 with the canceller running: 0.169-0.172 against 0.166 V), the bisection's
bracket (the error monotonic in vgs, residual 0.01 mV or under), the shunts' line moved with vgs within about 1.3 mV,
the pump_supply bench's time step (0.2 ns within a few uV of 2 ns), the filter's cost (gate_buf's headroom 0.471 V,
vpump 2.752 V at ss_hot). Not run by either: mismatch samples of the canceller, enabling with data on, the latch at
tt, ss_hot and ff_cold, the walk and the trough state at tt and ff_cold.


Review of the fixes to R7 and R8
--------------------------------

The fixes above (the degenerated fast start, the fixture's held canceller states at steps 6-7, the benches' light
mean from power-up, the package bench) were reviewed after they were built by two reviewers with no part in them,
given the specification, the plan and the change, with runs of their own (R9: the fast start; R10: the held states
and the benches). What became of each finding; runs named outside the reviewers' own were made for the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 26 33

   * - #
     - failing case
     - sev.
     - fix in KOTIA
     - covered by, and what it showed
   * - R9-1
     - the fast loop's margin was read at the mean only; MCS's gm grows with the light and lifts its crossover
       towards the sense's pole (58.2 degrees at ff_cold at 1.6 mA, 58.4 at ss_cold, step 6 at 480 uA, in the
       reviewer's decks)
     - medium
     - the bench reads it, and a 5 % step's overshoot, at the mean and at 1.5 x the mean, both under
       gain_cancel_fast_pm
     - gain_cancel at five corners (run build/runs/gc_r9): 63.1-77.5 degrees, up to 547 kHz, overshoot 6.5 % or less
   * - R9-2
     - while the fast start runs (15-23 us after entering step 6) it is a 0.36 MHz high-pass on the data: a 72-bit
       run moves the canceller's current by about a third of the p-p; no bench enables with data on
     - medium
     - not fixed; the datasheet asks 25 us after the step from 5 to 6. Suggested: end the fast start on acquisition
     - the reviewer's fixture run at ss_cold
   * - R9-3
     - the fast start needs g6's edge: a supply ramp much slower than 30 us gets none (50 and 100 us ramps: within 2 %
       at 442 and 780 us), and at 1.5 mA a 100 us ramp left the canceller latched off
     - medium
     - not fixed; the datasheet says so and qualifies the 2 mA figure. Suggested: a power-on or bias-good trigger
     - the reviewer's ramp runs at ss_cold
   * - R9-4
     - 20 us of settling left 1.1 uA of the fast tail on at ss_cold (the fast start runs 15-23 us, not 15)
     - low
     - gain_prbs at steps 6-7 and gain_cid settle 25 us; the texts give 15-23 us
     - gain_cid at ss_hot (run build/runs/gcid25_ssh) and the CI sign-off run
   * - R9-5
     - a stale comment (about 8 us) in gain_cancel.sp
     - low
     - corrected
     - the file
   * - R10-1
     - cid kept its 8 us settling with the mean now on from power-up; Mfb's gate still drifted: creep 5.99 % at 8 us
       against 6.64 % at 16 and 24 us (ss_cold)
     - medium
     - cid settles 16 us
     - cid at five corners (run build/runs/cid16) and the CI sign-off run
   * - R10-2
     - pump_supply passes at 1 nH a pin only: 2 nH read 114-135 uV at ff_cold against the 100 uV row
     - medium
     - not fixed; the datasheet asks 1 nH or less on each of vdd and vss. Suggested: on-chip decoupling. Tried
       after the review: 10 and 20 pF of MIM between the pins read worse (151-169 uV), since the tone follows each
       pin's bounce against the board (design notes, "On-chip decoupling against the package's 2 nH")
     - the reviewer's copies at ff_cold; pump_supply at ff_cold with 2 nH, with and without the MIM (runs ps2n_*)
   * - R10-3
     - light arriving at step 7 after power-up takes 592 us to come within 2 % at ss_cold (the datasheet said
       0.35-0.5 ms), with M1 at about 28 uA at the 1.28 mA peak meanwhile
     - medium
     - not fixed (as R7-2); the datasheet's figures corrected
     - the reviewer's fixture run at ss_cold
   * - R10-4
     - the held .ac at steps 6-7 leaves out the canceller's lift: up to about 0.7 points at 1 MHz, 6.6 % at 0.1 MHz
     - low
     - the datasheet says so; gain_cancel prints the free lift below 1 MHz (no row)
     - gain_cancel's lit-against-dark figures
   * - R10-5
     - no row reads the hold's leftover current, so a root outside the bisection's bracket would pass unseen
     - low
     - a row, gain_mean_hold (at most 1 nA)
     - gain_steps at tt (run build/runs/gs_row_tt) and the CI sign-off run
   * - R10-6
     - gain_prbs at steps 0-5 read step 4's DCD at ss_cold 4.92 % at 12 us of settling against 4.74 % at 24 us
     - low
     - 20 us at steps 0-5
     - gain_prbs at ss_cold, steps 4-5 (run build/runs/gp20_ssc) and the CI sign-off run
   * - R10-7
     - the bisection's comment had the hold's sign backwards (the code was right)
     - low
     - corrected
     - the file

What they found sound: the fast loop is worst with its tail fully on (the margin rises as ta falls), holding ta at
vdd through 1 Ohm is its first state, the tail's headroom and the offset with the degeneration, the slow loop
unchanged; the held state equals the fixture's own free DC state where that converges (vgc within 0.11 mV at
ss_cold), the bisection's direction and resolution, Tian's margin untouched by the hold, the photodiode's return to
the IP's vss pin as a fair application condition, and the mean from power-up as the steady state of a running
receiver. Not run by either: mismatch samples, the walk, the running TIA recording vgc.


Review of the sixth overload clamp (not in the TIA)
---------------------------------------------------

The sixth clamp attempt, wired into the TIA at 4409086 and taken back out at a818e2f for its CI cost (design notes,
"The overload clamps, sixth attempt"), was reviewed on 4409086 by one reviewer with no part in it, given the
specification, the plan, its review and the change, with runs of its own in its copy (R11). Nothing below is fixed:
the clamp is not in the TIA, and the findings stand for the next attempt (gain_clamps in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 26 33

   * - #
     - failing case
     - sev.
     - next attempt
     - covered by, and what it showed
   * - R11-1
     - the switch closes on full-scale data: the trip's mismatch spread (about 20 mV of det, mostly the W 1 : 2 L 0.15
       pair and the L 0.15 mirror) is as large as the gap between full scale's lift and the trip, least at ss_cold
       (66.7 against 41-44 mV), which no mismatch row ran
     - high
     - a larger pair and mirror (about W 4 L 0.5), a trip at 3 x full scale or more at every corner; mismatch rows at
       ss_cold and tt on a margin figure, and a 1.25 x recovery with samples
     - the reviewer's overload run with 12 samples at ss_cold (r11_mm_ss_cold): gain_overload_clamp_back missed in
       samples 4 and 11 (the switch's gate 1.56 V, 32 closures, 0 wrong bits); a deck of the detector chain with 120
       mismatch copies: at ss_cold it trips at an input fall of 8.35 +- 2.32 mV against full scale's 5.4-6.8 mV
   * - R11-2
     - slow or steady light is followed by the servo, not clamped, or makes the clamp chatter
     - high
     - the hold tied to a dark reference the TIA has (din), or bounded in how far it follows; hysteresis while closed;
       rows with a steady-light ramp and a slowly growing PRBS
     - the reviewer's decks at ff_cold: 50 uA from power-up ramped to 150 uA over 10 us, the switch never closes, Mfb
       2.28 V, the thin oxide 2.38 V; 0-230 uA over 5 us, about 1,520 closures near 450 MHz, vsw down to 1.68 V, x2
       1.991 V
   * - R11-3
     - blind after entering the top step: MVR presets the hold at vdd, so light present at arming goes unclamped for
       about 1.3 us
     - medium
     - the hold preset at arming to a din-referenced dark level; a row for arming under light
     - the reviewer's deck at ff_cold (step 1 to the top step, -8 dBm 40 ns later): Mfb 3.05 V, over 1.98 V for 832 ns
   * - R11-4
     - the lower steps are unprotected, and an AGC stepping down out of an overload disarms the clamp; -8 dBm at steps
       1-4 is far more than 2 x their full scale
     - high
     - armed at every step with a scaled trip, or held through the step down
     - the reviewer's overload run at step 1, ff_hot (r11_ovl_step1_ff_hot): Mfb 3.38 V
   * - R11-5
     - the notes and pending text named ss_hot and ff_cold mismatch runs made before the wire loads, while the rows ran
       ff_hot and ff_cold on the loaded netlist
     - medium
     - every row run on the committed netlist
     - the reviewer's runs with the wire loads (ff_hot 1.881, ff_cold 1.3585 V); runs on the loaded netlist had been
       made (ff_hot and ss_hot, 12 samples each, wl2_mm_*) and the CI run of 4409086 ran the rows' ff_hot and ff_cold
       samples, but at 4409086 neither the notes nor the pending text named them; they do now
   * - R11-6
     - the bench reads the clamp safer than a settled part: after 8 us the hold stands 0.1-16.5 mV from det at ss_cold
       (the cell's text: within 1 mV); the rows read a logic level with no margin; -8 dBm alone misses 65-200 uA
     - medium
     - a longer settle or a settled start, a row on the servo's error, a row on a margin figure
     - r11_ovl_ss_cold (servo_dark_v -2.96 mV), r11_mm_ss_cold (-16.5 mV in sample 10)
   * - R11-7
     - a long overload walks the hold (+0.2 to +1.7 mV over 1.6 us; tens of mV over tens of us by hand extrapolation)
     - low
     - a long-overload bench
     - the reviewer's runs; the extrapolation not run
   * - R11-8
     - a fast supply step: the hold follows 85 % of a vdd step and det all of it, so +0.17 V with full-scale data
       would close the switch at ss_cold
     - low
     - CS wholly to vdd, vg preset another way
     - hand analysis only
   * - R11-9
     - the claim that the trip rests on one device's fingers and not on two devices matching is wrong: MLA and MLB are
       two pfet_01v8_lvt devices (about 21 mV of sigma); and MVD does not hold det at vdd at step 1 (1.69 V at ff_cold)
     - low
     - the cell's text corrected with the next cut
     - read; the reviewer's arm_ff_cold deck

What it found sound: -8 dBm at the top step at nominal (ff_cold 1.3585, ss_cold 1.752, ff_hot 1.881 V; 0 recovery
errors) and over 12 samples at ss_cold (1.728-1.780 V, 0 wrong bits); the switch off in the dark in every run (at
most 0.26 mV on its gate); 100 uA p-p PRBS at ff_cold, one closure a run of ones; the oxide list taking the clamp
whole; by hand, about 10 fF on the input, 4 fF on fb and 50-66 uA of supply. Run by the reviewer: six overload
runs (one of 12 samples) and its own decks; only read: the rest.

The seventh attempt, in the TIA (design notes, "The overload clamps, seventh attempt"), against these findings.
Not reviewed again: the states below are the runs named in the notes.

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - #
     - state
     - what was done and run
   * - R11-1
     - open
     - traced by a chain deck (120 copies a corner): the pair and mirror carry 83 % of the trip's variance, MLA/MLB
       13 %; at ss_cold the trip is 0.1 sigma over 1.25 x full scale. MNR W 4 with MPO W 1.6 (1.46 sigma there) read
       1.977 V in one of 12 samples at ss_hot: not taken. 12 samples at ss_cold with 10 uA p-p: no closure. Next:
       the pair's offset cancelled in the servo
   * - R11-2
     - open (the ramp clamped, its chatter over the rating)
     - the hold bounded against din (MLAC, MNBR, MNBC, MBD): the 10 us ramp from 50 to 150 uA reads Mfb 1.740 V at
       ff_cold and 1.395 V at ss_cold; the switch chatters through it (3,856 closures at ff_cold, a deck of the
       committed cell, review R12) and x2 reads 1.990 V against vss across MND, over the rating
   * - R11-3
     - open
     - the hold preset at the bound (MVR on RS2's far end): arming under -8 dBm at ff_cold reads Mfb 2.248 V, over
       1.98 V for 0.53 ns on the first edge (3.05 V and 832 ns before); at the hot corners it fails through the whole
       burst, 2.780 V at ff_hot and 2.308 V at ss_hot (review R12, R12-2)
   * - R11-4
     - open
     - the clamp is armed at the top step only. Armed at every step with the top step's trip (two cuts, design notes,
       "The overload clamp at the lower steps"): -8 dBm at steps 1 and 3 at ff_hot read Mfb 1.862 and 1.752 V, but
       the switch closed on the 1.5 x rows' data (48 and 35 bit errors at step 3 at ff_hot) and latched in the gain
       walk. Unclamped, the lower steps reach the rating at 1.75-2 x full scale at ff_hot (`make overload-steps`)
   * - R11-5
     - partly done
     - the rows run the committed netlist; `make overload-mismatch` runs 12 samples a corner, but no row judges a
       sample (review R12, R12-6): its figures are read from signoff's mismatch summary lines
   * - R11-6
     - partly fixed
     - the hold 0.40 mV from det after 8 us at ss_cold (2.88 before); 7 of 12 samples there still over 1 mV; rows on
       the servo's dark error and on det's lift through the recovery against the least trip added after review R12
       (nominal runs only)
   * - R11-7
     - open
     - about 0.9 mV/us at ff_hot through a 9.8 us overload; the bound it ends at is the preset of R11-3, which fails
       at the hot corners (review R12); not run to the bound
   * - R11-8
     - changed, not run
     - CS and CSL wholly to vdd, so the hold follows a supply step as det does
   * - R11-9
     - done
     - the cell's text corrected (MLA and MLB two devices; MVD's level at step 1)

New with the seventh attempt: the freeze holds the servo open while the switch is closed, so a DC solve of the whole
cell can land with the switch on and the hold adrift (the block fixture found one at tt); a freeze bounded in time
sagged (Mfb 2.005 V at ff_hot) and was taken back out; the block benches carry a load model of the clamp.


Review of the seventh overload clamp, in the TIA
------------------------------------------------

The seventh clamp (design notes, "The overload clamps, seventh attempt"), in the TIA at e5654c6, was reviewed by two
reviewers with no part in it, each given the specification, the plan, its review and the change, and each working
alone with runs of its own in its copy (R12): one for the clamp's function and its departure from the plan (an
active switch from fb to the input, armed at the top step only, where the plan has passive clamps at every step),
one for its integration and the evidence behind the documents. Their findings, merged where both found the same, and
what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 54

   * - #
     - failing case
     - sev.
     - state, and what was done and run
   * - R12-1
     - between full scale and -8 dBm the top step is not clamped in time at ff_hot: 30-36 uA p-p read Mfb 2.02-2.07 V,
       over the rating for about 150-190 ns of the burst; the rows run -8 dBm only (both reviewers)
     - high
     - open. Reproduced (`make overload-steps`, top step 20-70 uA at ff_hot: 2.023 V at 30 uA, 2.074 V at 35 uA).
       Cause, from the node record: the chain is driven weakly until det nears vdd (design notes, "The top step between
       full scale and -8 dBm"). Hysteresis (one and two fingers), an lvt MP1 and a snap on x3 were tried on copies and
       not taken. In the pending list and the datasheet's limits of use; no row (it would fail)
   * - R12-2
     - armed under light (step 1 to the top step, -8 dBm 38 ns later) it fails through the whole burst at the hot
       corners: 2.780 V at ff_hot, 2.308 V at ss_hot; R11-3's "partly fixed" rested on ff_cold alone
     - high
     - open; R11-3's state restated; in the pending list
   * - R12-3
     - 1.5 x full scale from dark at ss_cold closes the switch on every run of ones in 2 of 12 samples (DCD 7.32 and
       5.29 %, 0 errors)
     - high-medium
     - open; in the pending list (the top step's rows run 1.25 x, at which none of 12 closed)
   * - R12-4
     - the freeze lasts 40-60 ns after the closure, not about 0.2 us as the cell's text said; fz sags inside a six-bit
       run of zeros at ff_hot
     - medium
     - the cell's text corrected; not changed in the circuit
   * - R12-5
     - the design review's states of R11-2, R11-3, R11-5 and R11-7 overstated
     - medium
     - restated in the table above
   * - R12-6
     - `make overload-mismatch` judges no sample: the rows have no samples, so its row lines judge the nominal run
     - high
     - the target now prints signoff's mismatch summary lines and says that they are read, not judged; the notes,
       datasheet and pending say the same. No mismatch row in CI (about 90 s of CPU a sample)
   * - R12-7
     - the clamp rows read a logic level with no margin; R11-6's rows on the margin and the servo's error were not
       added
     - medium
     - rows gain_overload_clamp_margin (det's lift over the hold through the recovery, at most 65 mV, under the
       least nominal trip of 67.5 mV) and gain_overload_servo (the hold's dark error within 1 mV) added, nominal
       runs: 43.4 mV at ss_cold and 29.8 mV at ff_hot, -0.40 and -0.22 mV (a copy of the change, runs o_rows)
   * - R12-8
     - gain_overload_oxide reads the supply across a logic device at tt and the ff corners, so Mfb's margin does not
       show
     - low
     - row gain_overload_mfb on Mfb's own gate-source added (1.753 V at ss_cold, 1.896 V at ff_hot, run o_rows)
   * - R12-9
     - gain_cancel's step-6 mean solve depends on itl2 = 200, and nothing stops a state with the canceller off
     - medium
     - the deck now stops (quit 1) when the canceller carries under half the light at the mean or 1.5 x it; without
       itl2 it stops at step 6 with 5.84 uA against 320 uA (run g_noitl2 on a copy), with it the rows read as before
       (g_tt)
   * - R12-10
     - the load model was compared against a whole cell that was not the committed one, at tt only
     - low-medium
     - rerun against the committed cell at tt and ff_hot (gain_steps with the whole wired cell in the fixture, run
       w_gst on a copy, against the CI sign-off run of c61a62d): ratio errors within 0.0006 dB, bandwidths within
       0.042 MHz (0.01 %), Tian's margin within 0.011 degrees, peaking within 0.00024 dB, over 48 values a corner
   * - R12-11
     - the ramp's figures came from a helper's cell with MVR at L 0.5; figures not tied to a run or copy
     - low-medium
     - the committed cell's ramp (the reviewer's deck): Mfb 1.7405 V, 3,856 closures, x2 1.990 V against vss; the
       documents now cite it and name the copies of the other runs
   * - R12-12
     - stale or wrong numbers: the supply current before the clamp, the oxide list's 61 devices, the cell's 43
       devices, the clamp's bandwidth cost at tt only; the fixture's mismatch samples re-drawn by the load model
       without a word
     - low
     - the operating-point bench rerun (oppoint4: 2.263 mA at tt, 1.817-2.848 mA over the corners); 89 devices; 41;
       the bandwidth cost at every corner from the CI runs (0.11-0.44 % dark); the re-drawn samples in the notes
   * - R12-13
     - house style: the load model's long header, run histories in the cell's texts; MNBR's current in its text
       inconsistent with MDI's
     - low
     - trimmed; MNBR's text gives its width ratio
   * - R12-14
     - the lower steps (R11-4): the rating is crossed at under 2 x full scale at steps 1-5 at ff_hot, inside the range
       an AGC leaves the input in, so a trip scaled by the step has no room and a switch from fb to the input costs
       the data
     - high
     - open. The reviewer's recommendation, not built: a limiter that senses each gate line against the input and
       clips it gradually near 1.9 V, at steps 1-3 (and the top step), with no hold, servo, freeze or arming; its leak
       kept off the input at ff_hot (the second and third attempts' failure)

What they found sound: -8 dBm at the top step at nominal reproduces the CI figures; the switch stays off in the dark
and through every recovery, samples included (at most 0.47 mV); no closure at full scale or 1.25 x from dark at
ss_cold (12 samples) nor at 1.5 x at tt (12 samples); the bisection in gain_vgfb (its bracket and stop); the load
model's devices and nodes against the cell's netlist; the oxide list taking the cell whole; the mismatch figures in
the datasheet against their logs; CI's CPU under 10,000 seconds. Run by the reviewers: 14 sets of runs and three
plain-ngspice decks (function), 7 sets and two decks (integration); only read: the rest.
