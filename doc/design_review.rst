.. ---------------------------------------------------------------------------
.. design_review.rst      review findings and where they are covered
.. ---------------------------------------------------------------------------

=====================
cherect design review
=====================

1. Findings
===========

The plan was reviewed twice before design work. The reviews worked cases by
hand through the plan and the specification, and nothing was simulated. Each
finding below holds the failing case, its severity, the fix taken into the
plan or the circuit, and the test or run that covers it. Status says whether
that test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - A blocking rectifier sees the whole pre-bias as reverse gate drive.
       A pre-bias that grows with stage height or amplitude passes
       the rectifier threshold, and the rail drains backwards through the
       chain.
     - blocks rail_current, clamp_hold
     - Each pre-bias rectifier is driven by its own stage's pumping node and
       returns to its own rectifier's cathode. A limiter holds the pre-bias
       to at most 0.2 V.
     - rail04 and rail30 print prebias_max_v, rail30 prints lv_stress_v,
       dropout run (runs/dropout.txt). Built: prebias_limit_low, prebias_limit_high and lv_stress rows; the dropout run is recorded.
   * - R2
     - A pre-bias node started at 0 V charges with a time constant near
       0.3 ms, so a 2.2 us rail bench measures an almost diode-gated chain.
     - blocks rail_current, prebias_gain
     - Rail benches preset every pre-bias node at its steady state.
     - The rail benches print prebias_drift_mv and fail above 1 mV. Built: pre-bias nodes are held in short runs and preset where the holding current is zero.
   * - R3
     - Stacked MOS drops drift about -3 mV/K, so the power-good threshold
       falls to 0.95 V at ff_hot.
     - blocks pg_threshold
     - Asymmetric budget with a temperature-compensating term in the
       threshold element.
     - Single-device DC sweeps at 0, 27 and 70 C (runs/detector_dc.txt),
       pgth with 30 samples at every corner. Built, fix partly open: the threshold drifts -3.6 mV/K with no compensating term, and the rows hold with about 0.04 V to spare (listed as pending).
   * - R4
     - With 0.15 to 0.30 V of hysteresis on a 1.02 V rise, pg falls below
       the detector's 0.9 V range. A ramp that turns at 0.9 V never sees
       the falling edge.
     - blocks pg_threshold, degrades wake
     - Falling threshold at least 0.9 V, hysteresis about 12 %, Cstore
       30 pF. pgth returns to 0.5 V, whole starts at 0.7 V with pg low.
     - pgth prints vfall_v, whole prints pg_edges and hold_margin_v.
       Built: pg_fall and pg_fall_mismatch rows, one_wake and hold_margin rows.
   * - R5
     - A 2 % amplitude error moves the current about 10 % and can misread
       the pre-bias gain.
     - degrades rail_current, prebias_gain
     - Secant levelling to 0.5 % in at most four short runs, the run fails
       beyond that, and every bench prints vpin_mv.
     - pytest: a 190 mV sine fails a 200 mV levelling check. Built: levelling in the run driver and the pytest case.
   * - R6
     - A plain diode stack spans only 17 to 29 in current between 3.0 V at
       ss_cold and 1.8 V at ff_hot, so power-down leakage exceeds 20 nA.
     - blocks the powerdown_leakage stretch row
     - None. The specified topology is kept and the stretch row is
       recorded as at risk.
     - Clamp I-V sweep at both extreme corners (runs/clamp_iv.txt).
       Built: the sweep is recorded, and the leakage stretch row is printed unmet.
   * - R7
     - A multiplier that sinks current from a 3.0 V rail makes the clamp
       row pass with no clamp.
     - blocks clamp_hold in practice
     - rail30 prints mult_na and clamp_na apart.
     - Planted fault: the clamp left unconnected fails clamp_hold.
       Built: mult_delivers_30 row and the clamp_open fault, both pending while the multiplier sinks current at 3.0 V.
   * - R8
     - A pd driven from vload releases itself as vload decays, and the
       macro wakes again.
     - degrades pd
     - pd stays a level with a Schmitt input and a pull-down. The datasheet
       states that pd must come from an always-on source.
     - Power-down bench with pd from an inverter on vload. Not built yet (pending).
   * - R9
     - The first rail-current budget gave 0.53 uA against its 0.6 uA target,
       and the n-well rule left out the 5.6 fF corner term.
     - degrades margin
     - Drop budget 105 mV at 0.4 uA and the corner term added.
     - rail04 at ss_cold. Built at the schematic: rail04 runs at ss_cold, where the row is missed (pending).
   * - R10
     - Neither the PSP model nor Magic's extraction has the n-well to
       substrate junction, the largest pumping-node load.
     - degrades rail_current, model_agreement
     - cap_cpara estimates on every well node in the schematic, and one
       capacitor per drawn well in the project's own extraction.
     - Schematic estimates are in the stage cell. The drawn rail04 at
       ss_cold comes with the layout. Schematic part built; the drawn part comes with the layout (pending).
   * - S1
     - A diode bleeder that limits the pre-bias at 600 mV and a 3.0 V rail
       leaves almost no pre-bias at 200 mV, and one sized for 200 mV lets
       about 0.4 V through at 600 mV.
     - blocks rail_current, clamp_hold
     - The charging diode reaches the capacitor through a 2 MOhm poly resistor, and a short-channel bleeder and a peak limiter that returns to the pumping node hold it at large swing.
     - Project rows prebias_limit_low and prebias_limit_high hold
       prebias_max_v to 0.2 V at rail04 and rail30. Built.
   * - S2
     - A load switch that conducts at a 0.3 to 0.7 V rail takes current
       from the tag's rail unseen, because rail04 asserted pd and wake
       crosses the band in 0.4 us.
     - blocks rail_current
     - rail04 and rail10 run with pd low and the tag load on vload, and
       early_v is the worst of a slow and a fast ramp, each from a
       discharged vload.
     - rail04 figure with pd low, wake.early_v. Built, with low_rail_off_04 and low_rail_off_07 rows on the switch current.
