=========================
ANCTRI design review table
=========================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers with no part in it, who
worked concrete failing cases by hand. Each finding below is kept with its
severity, the fix taken into the plan, the test or run that covers it and
its status in this version of the channel. Figures come from the schematic
unless a row says otherwise, and each names the bench that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Energy ratio of 0.69 to 0.83 when the switch command pulsed twice per
       cycle and its gates carried bank copies on VDDH.
     - serious
     - Four one-hot commands, trim in VDDL delay cells, budget
       0.35 X + Y <= 0.15 E_L.
     - ``energy`` bench at tt, printing ``x_pj`` and ``y_pj`` beside the ratio.
     - Covered. Ratio 0.61 at tt. X at 2.17 pJ is over its 1.5 pJ budget, Y
       2.16 pJ within its 2.5 pJ (section 3).
   * - R2
     - Dsw of 0.42 ns at ss_hot from slow current-limited switch gate ramps.
     - serious
     - Fast drivers in both directions, identical VDDL delay cells on all
       four paths.
     - ``trim`` bench prints ``dsw_ns`` and ``dpn_ns`` at every corner.
     - Covered. At the chosen codes Dsw lies between -0.14 and -0.05 ns
       over the four corners.
   * - R3
     - Dsw near 1 ns at the skewed corners sf and fs, which sign-off does not
       run.
     - serious
     - Recorded make target at sf and fs running the trim search and the
       level shifters.
     - Make target of the next step.
     - Not built yet, listed in signoff/pending (``skewed_corners``).
   * - R4
     - About 290 CPU-minutes of CI.
     - serious
     - At most 8 channel runs per search, held row at three corners only,
       150 CPU-minutes in all.
     - ``trim`` and ``held`` print ``runs`` and ``cpu_s``; .ci/run prints its
       wall time.
     - Covered. The searches take 5 to 8 runs. CI took 147 to 175
       CPU-minutes in three runs (25 to 29 minutes on 8 cores), and one
       channel run takes 97 to 173 s, both over budget (section 3).
   * - R5
     - Every HV gate sees 3.6 V at the top of the VDDH range, 0.3 V over its
       rating.
     - serious
     - Rated lengths for every device that sees VDDH; the datasheet states
       the exceedance.
     - ``burst`` bench prints ``vgs_max_v``, ``vgd_max_v`` and ``vds_max_v``.
     - Covered. The largest |VGS| is 3.75 V, at ff_hot with VDDH 3.6 V.
   * - R6
     - With VDDD at 0 every command sat at 0 and OUT floated; just above the
       clamp's release the level shifters had too little overdrive.
     - serious
     - Active-low pull-down command; release threshold above the level
       shifters' working point.
     - ``por`` bench with VDDD held at 0;
       ``benches/blocks/ls_dyn_release.sp`` at ss_cold, VDDH 3.6 V, VDDL
       0.94 V.
     - Covered. The shifter switches at 0.94 V, below the clamp's lowest
       trip of 0.957 V.
   * - R7
     - The clamp's first stage drew about 40 uA at mid-rail on a slow ramp.
     - serious
     - Hysteresis and starved stages, at most 6 uA for the clamp.
     - ``por`` bench, 100 us VDDL ramp, every corner, codes 0 and 15.
     - Covered. At most 2.97 uA (ff_hot) for the whole channel.
   * - R8
     - A one-phase dwell reached only 42 to 73% of VMID.
     - serious
     - DWELL codes give 0, 2, 3 and 4 phases.
     - ``seq`` bench checks the map; ``burst`` runs the shortest nonzero
       dwell.
     - Covered.
   * - R9
     - Reset dropped the pull-up and raised the pull-down at one instant.
     - minor
     - Reset withdraws PU, SWN and SWP and asserts the pull-down one falling
       edge later.
     - ``seq`` bench resets in every level.
     - Covered.
   * - R10
     - A 0.10 ns trim step gives only 0.70 ns above mid code.
     - minor
     - Step of 0.12 to 0.15 ns, range of at least 0.84 ns.
     - ``trim_step`` prints all 15 steps of each bank.
     - Covered. Steps of 0.11 to 0.154 ns and ranges of at least 0.90 ns
       at tt.
   * - R11
     - VMID on its 10 nF stays above a fast-falling VDDH and forward-biases
       the switch PMOS junction.
     - minor
     - The datasheet states that VMID must follow VDDH/2.
     - Recorded power-down run with the drawn channel.
     - Not built yet, listed in signoff/pending (``power_down_run``).
   * - R12
     - A search can drift along equal code differences and raise HD3.
     - minor
     - Four-neighbour search preferring the code sum nearest 16.
     - ``tests/test_trim.py`` (flat valley, start two codes away);
       ``make trim-drift``, recorded in doc/records/trim_drift_tt.txt.
     - Covered. Started at codes 10 and 7 at tt, the search reached 9 and 8,
       the pair chosen from mid codes, and stopped at the 8-run limit.

2. Cases from the second review
===============================

A second reading of the plan and the specification gave the case below.
It was checked by simulation and entered here with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - A clamp that never releases passes every row that checks only a low
       output and low current, and a burst started with VDDL already inside
       the hysteresis window can settle in the released state.
     - serious
     - Every channel bench starts with VDDH and VMID up and VDDL at 0, ramps
       VDDL to its corner value and only then pulses. The ``burst`` bench
       prints ``release_ns``.
     - ``burst`` at every corner and at VDDH 3.0 and 3.6 V (rows
       ``function_typ`` and ``function``).
     - Fixed.

3. Budgets of the plan
======================

The plan's budgets are targets, not rows of the specification. The ones
missed are kept in signoff/pending under the project's own keys, with the
figure and the bench that made it, and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Budget
     - Target
     - Figure
     - Bench
   * - X, PU and PD paths with level shifters, tt
     - at most 1.5 pJ per cycle
     - 2.17 pJ
     - ``energy``
   * - Level shifter, per transition, tt
     - at most 0.15 pJ
     - 0.17 pJ
     - ``benches/blocks/ls_dyn_release.sp``
   * - One 8-cycle channel run, one core
     - at most 60 s
     - 97 to 173 s
     - ``burst`` (``cpu_s``), ``trim`` (``run_cpu_max_s``)
   * - Whole CI run
     - at most 150 CPU-minutes
     - 147 to 175 CPU-minutes in three runs
     - .ci/run (``times``)

The run time was read in CI, with up to nine runs sharing the eight
cores. A lone run of this version was not timed.
