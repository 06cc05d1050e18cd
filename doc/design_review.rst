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
       dropout run (runs/dropout.txt). Built: lv_stress row; the flat prebias_limit rows are replaced by the headroom rows of R21, and the dropout bench is a row at every corner (dropout_reverse).
   * - R2
     - A pre-bias node started at 0 V charges with a time constant near
       0.3 ms, so a 2.2 us rail bench measures an almost diode-gated chain.
     - blocks rail_current, prebias_gain
     - Rail benches preset every pre-bias node at its steady state.
     - The rail benches printed prebias_drift_mv and failed above 1 mV. That check could not fail (R22) and is replaced by the bracketed balance and the 10 pA held limit (R14, R22).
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
     - Project rows prebias_limit_low and prebias_limit_high held
       prebias_max_v to 0.2 V at rail04 and rail30. Met once, then
       replaced by the headroom rows of R21.
   * - S2
     - A load switch that conducts at a 0.3 to 0.7 V rail takes current
       from the tag's rail unseen, because rail04 asserted pd and wake
       crosses the band in 0.4 us.
     - blocks rail_current
     - rail04 and rail10 run with pd low and the tag load on vload, and
       early_v is the worst of a slow and a fast ramp, each from a
       discharged vload.
     - rail04 figure with pd low, wake.early_v. Built, with low_rail_off_04 and low_rail_off_07 rows on the switch current.

2. Review of the first circuit
==============================

The first circuit was reviewed at the schematic as at a design review, with
its benches rerun at single corners and a study of the chain with its gates
forced. A further review then worked the revised pre-bias plan by hand. The
findings changed the plan's pre-bias rule, its bench conventions and its
budgets. Status says what covers each finding in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R11
     - The pre-bias cap of the first plan (at most 0.2 V, and 0.2 V below
       the rectifier's \|Vth\| at ff_hot) allows 0.139 V at ss_cold, where the
       chain needs about 0.23 V for 0.4 uA.
     - blocks rail_current at ss_cold
     - The pre-bias is held at least 0.2 V below the rectifier's own \|Vth\|
       at each corner, at 200 mV and at 600 mV.
     - rail04 and rail30 print vth_v (a DC run of the rectifier device at
       the corner) and prebias_headroom_v. Rows built (prebias_headroom_low, prebias_headroom_high); no figure yet, because no balance of the first network is resolved (pending).
   * - R12
     - The stage's own node swings only 0.18 to 0.21 V below the cathode at
       a 0.4 V rail, so a diode-connected half-wave source reaches 0.09 to
       0.14 V at ss_cold.
     - blocks rail_current at ss_cold
     - A stronger source (more pumping or lower-threshold charging
       diodes), a limiter that senses the pre-bias, and a charge path that
       limits its own current.
     - One-stage source run at ss_cold (runs/prebias_source.txt), rail04 at
       every corner with each bracket printed, attempts in the design
       failure notes. Open: three attempts under the revised rule are recorded (design failure notes 4.7, 4.8 and 4.10; runs/prebias_source.txt, runs/prebias_ladder.txt). The kept stage pumps each gate through a two-step ladder that ends at the stage's top, with limiters of the rectifier's own type; it reaches about 0.255 V unloaded at ss_cold, and its one-stage balance at 200 mV lies near 0.175 / 0.16 V at tt. Note 4.9 gives the analysis: a network of the rectifier's own device type in subthreshold gives nearly the same pre-bias at every corner. rail04's search with held stage nodes brings every held current at tt under 7.5 pA but brackets no balance (note 2.12); a free run from that point delivered 0.345 uA at tt, short of the row (note 4.11), so the row stays pending.
   * - R13
     - At ss_cold with the rail at 0.4 or 0.7 V the operating point fell
       back to a transient start and every .ic was ignored, so rail04 and
       whole reported circuits other than their presets.
     - blocks every ss_cold figure of rail04 and whole
     - Every run fails on the fallback lines and checks its state at t = 0
       against its presets. The detector and switch get .nodeset values at
       low rails.
     - pytest: test_rail.py (a fallback log, a lost start, the driver on a
       fallback log) and test_post.py (a deck's log). Built. With the nodesets, the held detector and switch at 0.4 and 0.7 V and whole's start converge at every corner (runs/lowrail.txt); the earlier ss_cold statements were corrected in the design failure notes (1.8, 4.1, 4.6).
   * - R14
     - The held-pre-bias search stopped at 0.2 nA, 40 to 60 mV from the
       balance, so the main figure followed the preset (0.192 uA printed at
       tt against 0.125 uA at the balance).
     - blocks rail_current, prebias_gain, the pre-bias fault
     - Each pre-bias balance is the bracketed zero of its held branch
       current, to 1 mV, with abstol lowered in the search runs. No sign
       change fails, and the figure is taken at the worse end.
     - pytest of the search at 10 nS with noise from both sides, a case
       with no balance and one inside its noise; `make presets`
       (runs/presets.txt). Built: search and pytest (slopes of 10 and 300 nS from both sides, no balance, a rising slope, noise caught by a third run at the zeros; a synthetic chain of the measured tt Jacobian is a listed miss). rail04 now brackets its balance at tt and ff_hot, and prebias at tt. `make presets` was run for rail04 at tt and ff_hot only (runs/presets.txt): at tt the searches from 50 mV below and above bracket balances whose figures lie 7.7 % apart, because they stop on either side of a weak common mode of the pre-bias (design failure note 2.19), and at ff_hot neither side gave a figure. Open (pending presets_record).
   * - R15
     - The peak limiter took most of the charge current at 200 mV, and at
       large swing limiter and charging diode formed a DC path that made
       the multiplier sink 0.14 to 0.27 uA from a 3.0 V rail.
     - blocks rail_current, mult_delivers_30, clamp_open
     - A limiter that senses the pre-bias and a self-limiting charge path.
     - rail04 balance at every corner, rail30 mult_na, the clamp_open
       fault. Built: the ladder ends at the stage's top, so the limiter currents flow forwards across M2, and one stage delivers at 3.0 V and 600 mV at every corner (runs/prebias_ladder.txt, section 5). Open: rail30's search does not resolve yet, so mult_delivers_30 and the clamp_open fault stay pending.
   * - R16
     - The pd pull-down drew 1.00 uA at 1.8 V against 20 nA written beside
       it, and the clamp drew 1.96 uA at 2.13 V at ff_hot.
     - degrades whole, blocks the leakage stretch row
     - pd pull-down at most 20 nA with pd at the rail, clamp at most
       0.2 uA at 2.0 V at ff_hot and at least 1.5 times the multiplier
       current at 3.0 V.
     - leak prints the multiplier, clamp and pd pull-down currents apart,
       clamp I-V record with its 2.0 V point (runs/clamp_iv.txt).
       Built: the pd pull-down draws below 1 pA with pd at the rail (runs/pd_pulldown.txt) and leak prints its parts. The clamp (1.6u/0.7u) sinks 1.66 times the forced-gate chain at ss_cold but draws 0.371 uA at 2.0 V at ff_hot against 0.2 uA (pending).
   * - R17
     - CI took 33 minutes on 8 cores.
     - degrades every landing
     - Per-corner presets, the two prebias decks side by side, the rail30
       replay beside its final run, a shorter whole run.
     - The README states the measured CI time of the run that its figures
       come from. Open: with the multiplier drawn and extracted, 68 minutes on
       8 cores in the CI run of 7c2305e (71 on 329a732), and 54 minutes in the
       CI run of d5c47bf, whose held searches start from per-corner presets and
       stored slopes and resolve in two rounds (design failure note 2.18),
       above the 25 aimed at (README, section 4.1). Searches that do not settle now end after their
       first run, held benches level in short free runs before the final run,
       whole starts 0.25 V under the rising threshold, and the two
       configurations run side by side.
   * - R18
     - make test stopped on a missing pytest, numpy 2 was needed but not
       pinned, and make demo printed nothing for minutes and ended in a make
       error on a missed row.
     - degrades use
     - make demo and make test install the packages they use, with minimum
       versions; make demo says what it runs and prints its verdict.
     - A fresh clone with an empty HOME runs .ci/run. Built: `make demo` and `make test` install numpy 2 and pytest; .ci/run installed them and ran to its end in a fresh clone with an empty HOME (README, section 4.1).
   * - R19
     - Through the Q 30 match the pin amplitude for one EMF moves with the
       time step, so the available power is largely an artefact.
     - degrades the efficiency figures
     - Rail benches print pin_uw, the real power into rfin from the
       fundamentals of its voltage and current, with the numerical loss of
       the Gear formula taken off, and the efficiency from it.
     - runs/pin_steps.txt: 0.01660 and 0.01675 uW at 50 and 100 points a
       cycle. Built.
   * - R20
     - A doubler of 0.2 um diodes alone reached only 0.144 V at ss_cold,
       below ff_hot's 0.186 V.
     - blocks rail_current at ss_cold
     - A source that reaches at least 0.35 V at ss_cold with its limiter
       removed, shown on one stage first.
     - runs/prebias_source.txt and runs/prebias_ladder.txt. Open: 0.28 and 0.255 V against 0.35 V (pending, with the analysis of design failure note 4.9).
   * - R21
     - A limiter that senses the pre-bias only gives more pre-bias at
       larger swing, so a flat 0.2 V cap at 600 mV also caps 200 mV.
     - blocks rail_current at ss_cold
     - Per-corner limits against the rectifier's own \|Vth\|. The project's
       rows prebias_limit_low and prebias_limit_high (at most 0.2 V, once
       met) were replaced by prebias_headroom_low and
       prebias_headroom_high (\|Vth\| less the largest pre-bias at least
       0.2 V), because the flat cap is the rule that this finding shows to
       block the main row.
     - rail04 and rail30 print prebias_headroom_v at every corner.
       Rows built; no figure yet (see R11).
   * - R22
     - A 5 mV bracket is 8.6 % of current at ss_cold, a limiter that draws
       nothing leaves a balance conductance below 1 nS, and the 1 mV drift
       check could not fail.
     - blocks the preset check and the model row
     - A limiter current of at least 0.3 nA at ss_cold, brackets to 1 mV,
       and a held current below 10 pA at the final preset in place of the
       drift check.
     - rail04 and rail30 print held_pa and fail at 10 pA; runs/presets.txt.
       Built in the bench: held_pa fails at 10 pA, and pytest covers the search at 10 and 300 nS. The designed limiter current is not in the circuit yet (see R12). Under the scaling of note 4.9, 0.3 nA at ss_cold means about 0.2 uA a network at ff_hot. Behind 1 MOhm the 240-cycle search runs read about 60% of the settled held current, and with the stage nodes let go even 400-cycle runs read transients of up to 280 pA, so the stage nodes are now held as well and a 300-cycle run settles to about 1 pA (design failure notes 2.11 and 2.12, runs/held_settling.txt).
   * - R23
     - rail30 built the macro from its blocks, so a broken clamp pin in the
       product went unseen.
     - a planted fault goes uncaught
     - rail30 instantiates cherect from its netlist, clamp_excess_na is the
       held source's current, and mult_na comes from a second deck of the
       multiplier alone at the same EMF and presets.
     - The clamp_open fault must fail clamp_hold. Built: rail30 on the product with its replay deck, and the fault patched into spice/cherect.spice. Not caught yet, because clamp_hold has no figure on a clean copy (pending).
   * - R24
     - The power-down leakage at ff_hot from measured parts is about
       120 nA against 20 nA.
     - the stretch row was misstated
     - Budget from measured parts, and the stretch row is printed unmet
       with this analysis.
     - leak prints its parts apart. Built: leak prints the multiplier, clamp and pd pull-down currents; the stretch row is printed unmet.
   * - R25
     - The datasheet gave rail currents without saying they need the built
       pre-bias, and model figures at 600 mV, far from the model's fit.
     - misleads a user
     - Both stated; the 600 mV model figures are withdrawn.
     - Documents only; no run.
