Design review findings
======================

The plan was reviewed before any circuit existed, by reviewers who had no part
in it and who were asked to break it with worked cases. Later cases from a
second reading of the plan are added below the first round. Each row gives the
failing case, its severity, what the design does about it, and the test or run
that covers it today. "Not covered yet" means that no test in the project
exercises the case so far.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter was sized for a 5 MHz open-loop crossover. The closed-loop
       bandwidth, with the detector's half-period sampling delay, came out at
       8.5 MHz.
     - Misses the loop bandwidth at every corner
     - Bandwidth is the -3 dB point of the closed-loop phase transfer with the
       sampling delay. Icp 0.4 mA, R 5.3 kOhm, C1 45 pF, C2 2.4 pF with
       Kvco 300 MHz/V.
     - Not covered yet (the model bench is not built)
   * - 2
     - Kvco varying by +/-30% over the window moves the bandwidth by 1.76
       times, more than the 4 to 6 MHz range allows.
     - Misses bandwidth and phase margin
     - Kvco held within +/-12% over the inner window, Icp*R within +/-5%.
     - ``vco`` bench prints the Kvco spread over the inner window at every
       corner. The model rows are not built yet.
   * - 3
     - At 1.71 V a 200 MHz/V Kvco gives only 3.4% of fine range, and the
       class-C shift then pushes vctrl outside the pump's window.
     - Blocks lock at the slow corner
     - Fine range of at least 5% at 1.71 V, and ``vmon`` flags vctrl outside
       the inner window so that the band can be moved.
     - ``vco`` rows tuning_low, tuning_high and band_overlap. ``monitors``
       bench for the window thresholds. The band correction itself needs the
       logic, not built yet.
   * - 4
     - Lock was judged from a loose count alone, so it rose with the pump
       dead and could never drop.
     - False lock, no recovery
     - Lock needs the count within +/-1 of 128, no ``late`` sample over 64
       reference cycles, and vctrl inside the window.
     - ``pfd`` bench shows ``late`` for lead and lag. The logic bench with a
       dead pump is not built yet.
   * - 5
     - A dead oscillator, divider or reference froze the sequencer with
       ``lock`` high.
     - Blocks lock, false status
     - Every window also times out in the 75 MHz domain. ``ref_ok`` turns
       the pump off and clears ``lock`` without the logic clock.
     - ``clocks`` bench times ``ref_ok`` at every corner. The logic cases are
       not built yet.
   * - 6
     - Rewriting run while locked restarted the sequence, and boost followed
       by run could step the pair below threshold before it had started.
     - Blocks lock in normal use
     - The sequence starts only on a write from off, and the start bias is
       forced in every state before STEP.
     - Not covered yet (logic)
   * - 7
     - With the varactor gate on the tank the gate-to-channel voltage reached
       2.14 V at the fast corner and the C-V midpoint sat near the top of the
       window.
     - Misses Kvco, fine range and stress
     - Varactor gates AC-coupled and biased from ``vvar``.
     - ``vco`` bench figures kvco_spread_pct and peak_thin_oxide_v at every
       corner.
   * - 8
     - The closed-loop deck left no CPU margin in CI.
     - Misses the CI time aim
     - 1.0 us deck, block fits beside it, faults and layout budgeted.
     - CPU time of the ``loop`` bench at typical, in the README.
   * - 9
     - A first divider stage that drops edges at the top band makes that band
       read slow, and the search walks further up.
     - False lock in the search
     - Buffer and divider divide correctly up to 1.1 times the VCO's highest
       frequency at each corner.
     - ``divider`` bench at every corner, row divider_top (6.3 GHz). The
       logic case is not built yet.

Second reading
--------------

Four more cases came from a second reading of the plan, with no simulation
behind them. Each was checked against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The inner window that chooses the band also ends lock. A part locked
       in boost at 0.30 of the window's width from centre moves to 0.40 on a
       write of run (the class-C shift), ``vmon`` flags it, and the LO is
       lost for over 10 us although the write should move only the bias
       select. A small drift with temperature does the same near 0.35.
     - Drops a healthy lock
     - The inner window is used only to choose the band in CLOSE and STEP. In
       LOCKED, ``vwin_lo`` and ``vwin_hi`` move to the full vctrl window.
       Mode changes and drift are to be tested from the inner window's edge.
     - Not covered yet (logic, and a wide setting of the window levels).
       Listed as open.
   * - 11
     - ``late`` sampled only at a delayed reference edge cannot see feedback
       that leads, because the reference edge resets both outputs before
       the sample. With a dead pump and the oscillator 0.1% fast, ``lock``
       could rise on an unlocked LO.
     - False lock
     - The detector also samples ``dn`` at an equally delayed feedback edge
       and ORs the two samples into ``late``. The logic must require the
       flag clear over the whole count window.
     - ``pfd`` bench rows late_on_lead, late_on_lag and late_clear_aligned
       at every corner. The logic part is not built yet.
   * - 12
     - After a lost reference the feedback keeps the detector's ``dn`` high
       until ``ref_ok`` falls, so the pump pulls vctrl to ground. When the
       reference returns, the sequencer, still in LOCKED, raises ``lock``
       with the LO far off frequency.
     - False status
     - ``ref_ok`` low sets a flag asynchronously that holds ``lock`` low and
       sends the sequencer to SEARCH when the logic clock returns. Only
       SEARCH clears it.
     - ``clocks`` bench times ``ref_ok`` (row ref_ok_timeout). The logic
       case is not built yet and is listed as open.
   * - 13
     - The plan replaced the transistor lock run by two substitute runs at
       20 minutes, judged at typical alone. The specification allows the
       substitutes only where a corner's whole run takes over 30 minutes.
     - Hides a loop that never locks from a phase error
     - The whole transistor loop runs at every corner. The two substitute
       runs may stand in only at a corner whose own whole run is measured or
       projected above 30 minutes.
     - ``loop`` bench at every corner, CPU time in the README.
