KOTIA design review: findings and the runs that cover them
===========================================================

The plan was reviewed before design in one round by three reviewers with no part in it (signal path; tracking
loop and feedback MOSFET; verification and CI), by reading and hand analysis. The fixes below are in the
circuit. "Run" is the bench of ``signoff run signoff/kotia.toml`` (schematic, every corner unless named);
the operating-point figures are from ``signoff sim signoff/kotia.toml oppoint --corner tt,ss_cold``.
Cases 21 and 22 came from a second reading of the plan and the specification, also without simulation;
both held, and the runs named with them showed it.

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
     - planned: fit from block runs only, doubled-Cf fault
     - not built: signoff/pending (model, model_bw, fault_cf_doubled); the ratio fault is in place
   * - 15
     - OpenVAF is continuous-time only
     - medium
     - planned: PWL bits and noise written by Tcl
     - not built: signoff/pending (model)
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
       running; the model's block runs, not built, carry the rule (signoff/pending, model)
