Design review findings
======================

The plan was reviewed before any circuit existed, by reviewers who had no part
in it and who were asked to break it with worked cases. Later cases from a
second reading of the plan are added below the first round. Each row gives the
failing case, its severity, what the design does about it, and the test or run
that covers it today.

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
       Kvco 300 MHz/V. The pump now runs at 0.44 mA, because the measured Kvco
       at the inner window's low end is below 300 MHz/V at the fast corner.
     - ``model`` rows loop_bandwidth and phase_margin at every corner.
   * - 2
     - Kvco varying by +/-30% over the window moves the bandwidth by 1.76
       times, more than the 4 to 6 MHz range allows.
     - Misses bandwidth and phase margin
     - Kvco held within +/-12% over the inner window, Icp*R within +/-5%.
     - ``vco`` bench prints the Kvco spread over the inner window at every
       corner. ``model`` rows loop_bandwidth and phase_margin.
   * - 3
     - At 1.71 V a 200 MHz/V Kvco gives only 3.4% of fine range, and the
       class-C shift then pushes vctrl outside the pump's window.
     - Blocks lock at the slow corner
     - Fine range of at least 5% at 1.71 V, and ``vmon`` flags vctrl outside
       the inner window so that the band can be moved.
     - ``vco`` rows tuning_low, tuning_high and band_overlap. ``monitors``
       bench for the window thresholds. Logic bench cases for the band
       correction in CLOSE and in STEP.
   * - 4
     - Lock was judged from a loose count alone, so it rose with the pump
       dead and could never drop.
     - False lock, no recovery
     - Lock needs the count within +/-1 of 128, no ``late`` sample over 64
       reference cycles, and vctrl inside the window.
     - ``pfd`` bench shows ``late`` for lead and lag. Logic bench cases with
       the pump disabled, plain and with a band 0.1% fast, which must never
       raise ``lock``. ``model`` row cold_start.
   * - 5
     - A dead oscillator, divider or reference froze the sequencer with
       ``lock`` high.
     - Blocks lock, false status
     - Every window also times out in the 75 MHz domain. ``ref_ok`` turns
       the pump off and clears ``lock`` without the logic clock.
     - ``clocks`` bench times ``ref_ok`` at every corner. Logic bench cases
       for a dead oscillator, a stopped /4 clock, a bank that cannot reach the
       target (``cal_fail``) and the reference lost and returned.
   * - 6
     - Rewriting run while locked restarted the sequence, and boost followed
       by run could step the pair below threshold before it had started.
     - Blocks lock in normal use
     - The sequence starts only on a write from off, and the start bias is
       forced in every state before STEP.
     - Logic bench cases for each order of mode writes, rewrites and writes
       during calibration.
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
     - CPU time of the ``loop`` bench at every corner and CI's total, in the README.
       The deck now runs 0.8 us, which the lock test passes at all three corners
       (drift 6.0 ps at ss, the largest).
   * - 9
     - A first divider stage that drops edges at the top band makes that band
       read slow, and the search walks further up.
     - False lock in the search
     - Buffer and divider divide correctly up to 1.1 times the VCO's highest
       frequency at each corner.
     - ``divider`` bench at every corner, row divider_top (6.3 GHz). Logic
       bench case with the divider dropping edges at the top band, which ends
       in ``cal_fail`` with no false lock.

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
     - ``bias`` has the ``wide`` select, and the ``monitors`` bench checks both
       windows. Logic bench cases for the class-C shift and a drift from the
       inner window's edge.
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
       at every corner. The logic requires the flag clear over the whole
       count window, and its fault (``logic_late_window``) keeps only the last
       sample, which the logic bench catches.
   * - 12
     - After a lost reference the feedback keeps the detector's ``dn`` high
       until ``ref_ok`` falls, so the pump pulls vctrl to ground. When the
       reference returns, the sequencer, still in LOCKED, raises ``lock``
       with the LO far off frequency.
     - False status
     - ``ref_ok`` low sets a flag asynchronously that holds ``lock`` low and
       sends the sequencer to SEARCH when the logic clock returns. Only
       SEARCH clears it.
     - ``clocks`` bench times ``ref_ok`` (row ref_ok_timeout). Logic bench
       cases for the reference lost while locked and during SEARCH, with
       ``lock`` low until the loop has locked again.
   * - 13
     - The plan replaced the transistor lock run by two substitute runs at
       20 minutes, judged at typical alone. The specification allows the
       substitutes only where a corner's whole run takes over 30 minutes.
     - Hides a loop that never locks from a phase error
     - The whole transistor loop runs at every corner. The two substitute
       runs may stand in only at a corner whose own whole run is measured or
       projected above 30 minutes.
     - ``loop`` bench at every corner, CPU time in the README.

Review of the first closed loop
-------------------------------

The first loop on transistors was reviewed for the change it had made to the
core (a pfet limiter across the tank and a run bias above threshold), and
every bench was read for whether its figure comes from the run it claims. A
further reading of the amended plan (tank supply, replica bias, stricter lock
test) added rows 24 to 28, a rerun of the start of the typical loop added row
29, and a trial of the core without the limiter added row 30.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The limiter's pfet drain-to-well junction, not its channel, held the
       swing. It burned about 1.3 mW, 1.7 times the tank's own loss, dropped
       the loaded Q from about 8 to 3, and on silicon it is the emitter of a
       substrate PNP that ``.noise`` cannot see.
     - The class-C technique is not delivered
     - Limiter removed. The coil's centre tap is on the regulated ``vtank``,
       which sets the voltage-limited swing.
     - ``vco`` bench rows bands_running and run_bias_below_threshold at every corner, and the run amplitude it prints. The sweep of the tank supply is in ``doc/failures/vco-thick-pair-below-threshold.md``.
   * - 15
     - The run bias was a fixed 0.53 of vdd while the pair's threshold moves
       by about 0.2 V over temperature. At fast, hot and 1.71 V it sat 0.25 V
       above threshold and the limiter burned the excess.
     - No corner runs in class C
     - ``vb_run`` from a diode-connected replica of the pair, offset below
       its threshold by design.
     - ``bias`` bench (run_bias_margin_mv) at every corner and both crossings. ``vco`` rows run_bias_below_threshold, bands_running and bands_running_fast_hot. The fast-hot crossing is still open (codes 9 to 15 stop with the bias 81 mV under threshold).
   * - 16
     - Undecoupled varactor bias taps behind 22 kOhm gate resistors put
       pole-zero pairs at 2.5 to 4.6 MHz, at the loop's crossover, costing 4
       to 7 degrees of phase margin that a static Kvco hides.
     - phase_margin missed or met by under 2 degrees
     - Taps decoupled with MIM, gate resistors near 5 kOhm, doublet above
       30 MHz. The model takes Kvco from a step of vctrl as well as from
       static points.
     - ``model`` rows phase_margin and loop_bandwidth, whose varactor lag is fitted from a vctrl staircase in run mode. The doublet sits at about 36 and 55 MHz in a small-signal check of the core at typical.
   * - 17
     - Kvco follows the amplitude. At fast it fell from 318 MHz/V at vmid to
       229 MHz/V at the inner window's edge, giving 3.5 to 3.7 MHz of
       bandwidth there.
     - loop_bandwidth missed
     - Kvco designed at the regulated amplitude. The model's rows are the
       worst of the lock point and both inner-window ends.
     - ``model`` rows loop_bandwidth and phase_margin, the worst of the lock point and both inner-window ends at every corner. The pump runs at 0.44 mA to hold the fast corner's low end above 4 MHz.
   * - 18
     - The upper varactor slice's gate followed the tank at 0.96 of vdd, so
       its single-ended stress reached 1.99 V in run and 2.14 V in boost at
       fast.
     - thin_oxide_stress missed
     - Lower tank common mode from ``vtank`` and restaggered slice taps.
     - ``vco`` stretch row thin_oxide_stress. Run mode stays within 1.95 V at every corner. Boost reaches 2.05 to 2.31 V while ``vtank`` settles after enable, and stays open.
   * - 19
     - The lock test took any 32 offsets within 25 ps of their mean, so a
       45 ps ramp, a clock 200 ppm off and a doubled feedback read locked,
       and the static phase error was the settling tail from a stale C1
       preset.
     - Both lock rows could pass with the loop broken
     - One feedback edge per reference edge, a fitted drift under 10 ps
       across the window and vctrl steady between the window's halves.
       Presets from a ``vco`` bench loaded by the real buffer and detector.
     - Unit tests of the lock test in ``tests/test_loop.py`` (a 45 ps ramp, a clock 200 ppm off and a doubled feedback read unlocked, a settled tail reads locked). ``loop`` rows at every corner, from presets made by ``benches/make_presets.py`` out of a ``vco`` bench run.
   * - 20
     - The spur and balance point were taken at vdd/2 with Kvco from start
       mode and ideal reference sources in place of the bias block.
     - ref_spur did not describe the lock
     - Kvco in run mode at the lock band, the ``bias`` cell feeding the pump,
       the core's vctrl pin and ``vmon`` loading vctrl, the worst of the lock
       point and both inner-window ends.
     - ``pump`` rows ref_spur, ref_spur_mismatch and static_phase_error_mismatch at every corner, the worst of three vctrl points.
   * - 21
     - The start gain margin was read in band 8 alone, while code 15 has the
       most bank loss at the lowest inductive reactance.
     - start_gain_margin could pass with a band unable to start
     - Small-signal extraction at codes 0 and 15 and at the lock band, the
       minimum printed, with the bias from the ``bias`` cell.
     - ``openloop`` row start_gain_margin, the minimum of codes 0 and 15 and the lock band, with the bias from the ``bias`` cell.
   * - 22
     - ``vmon`` was judged against ideal levels while the bias taps were
       ratios of vdd, about 16 mV off the design form at 1.71 and 1.89 V.
     - window_threshold_error could pass while the chain missed it
     - Taps that follow vdd - 0.9, and ``vmon`` driven from the ``bias`` cell
       in the bench.
     - ``monitors`` row window_threshold_error, with ``vmon`` driven from the ``bias`` cell's taps in both settings of ``wide``.
   * - 23
     - ``divider_top`` printed the end of its sweep, not a measured limit,
       and a start state that failed to divide reached only stderr.
     - The divider's margin was unknown
     - The sweep runs until a point fails, and the failing start states are
       counted as a figure.
     - ``divider`` rows divider_top and divider_start_states.
   * - 24
     - A swing law that caps the amplitude below 1.34 V contradicted the
       first core, which swung about 0.96 of its tap voltage. With the tap at
       1.04 V the off bank switches would have seen 1.9 to 2.4 V.
     - Amplitude, stress and Kvco targets missed
     - ``vtank`` chosen from a sweep of an ideal tank supply (0.6 to 1.3 V) at
       both biases and three corners before the regulator was designed.
     - The sweep of an ideal tank supply at both biases and three corners (``doc/failures/vco-thick-pair-below-threshold.md`` and the README). ``vco`` bench amplitude and stress at every corner.
   * - 25
     - A run-bias trim in STEP against ``amp_ok`` finds its limit only by
       stopping the core, and a restart costs 10 to 12 us.
     - cold_start missed, ``cal_fail`` in a normal start
     - No trim. The offset below threshold is set by design and shown at the
       crossings.
     - The logic has no trim. ``vco`` bench at both crossings. Logic bench cold starts.
   * - 26
     - Band 15 at slow was estimated near 5.5 dB of start margin by hand,
       below the 6 dB row.
     - start_gain_margin missed at slow
     - As row 21, with ``vb_start`` from the replica.
     - ``openloop`` row start_gain_margin (10.6 dB at code 15 at the slow corner).
   * - 27
     - At fast a mode write while locked moves vctrl 0.149 V (0.71% shift at
       229 MHz/V), past the full window's edge, so lock drops and SEARCH
       restarts.
     - Breaks the mode change while locked
     - A run or boost write while locked re-enters STEP with ``lock`` held
       while the checks pass, and corrects the band only if vctrl leaves the
       window.
     - Logic bench cases for run and boost written while locked, the class-C shift from the inner window's edge, and a shift carried past the full window. With the parameter set spread to the fast corner, the case from the inner edge missed once (the band moved), while the class-C shift there was 0.99% against the 0.5% budget. Since the class-C step goes into a MOS capacitor (shift 0.05 to 0.19% at the three corners) the case passes at every parameter set, and the bench has no listed miss.
   * - 28
     - A lock test of 10 ppm and 5 ps of drift failed a healthy loop at
       1.0 us, since the slow pole leaves 5.2 ps of drift across the window.
     - Lock rows read 0 on a good loop, or CI's time fails
     - Drift under 10 ps and vctrl within 5 mV between the window's halves.
       The loop starts with 0.3 to 0.5 ns of error and the pump on as soon
       as the class-C step has settled.
     - Unit tests of the lock test. ``loop`` at every corner, with the pump enabled once the class-C step has settled.
   * - 29
     - The loop deck did not preset the detector, which started in its other
       steady state, and the pump's enable collapsed its bias lines, which
       the 20 uA reference took about 100 ns to restore at two rates.
     - A slow, asymmetric pump turn-on at every CLOSE and ``ref_ok`` return
     - Bias lines kept alive while disabled with the tails steered to the
       dump node. The loop deck starts with the detector idle.
     - ``pump`` row pump_enable_current. The ``loop`` run saves ``ref_ok``, ``up``, ``dn``, the pump's bias lines, the core's gate bias and ``vtank``, and starts with the detector idle.
   * - 30
     - Without the limiter, with ``vtank`` at 1.1 V and the run bias 50 mV
       below threshold, the 150 um thick-oxide pair stopped at code 9 when
       the bands were stepped in run mode, and at lower codes for lower
       ``vtank``.
     - Run below threshold not held in every band
     - Pair, gate coupling, bank loss, ``vtank`` and the offset below
       threshold chosen together, with every band started at the start bias.
     - ``vco`` rows bands_running at every corner and bands_running_fast_hot, the latter still open.

Review of the tank-supply change
--------------------------------

The change that moved the coil's centre tap to ``vtank``, took the limiter out,
took the gate biases from a replica of the pair and added the ``wide`` window
select was reviewed before it was built on. The reviewer read only the
specification and the amended plan, worked the cases by hand from the kit's
model cards and ran single-device decks of the kit. The regulator's stability
with the core's pulsed current, ``vtank``'s noise, the bank switches' off bias
and the buffer and detector at the new common mode were not worked there,
because the plan gave no circuit for them. They are covered by the benches named
below, except ``vtank``'s noise, which is not simulated yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A start bias 0.6 V above threshold was chosen with the drains at vdd.
       With the drains at ``vtank`` the pair sits near the edge of saturation,
       and the extra overdrive costs 0.8 to 2.1 dB of start gain at the slow
       corner against 0.4 V, and draws 1.8 times the start current.
     - start_gain_margin below the 8 dB target at slow
     - The start bias is 0.13 to 0.18 V above the replica's threshold, chosen
       with the core at the chosen tap.
     - ``openloop`` row start_gain_margin at every corner (10.6 to 12.8 dB).
   * - 32
     - In LOCKED the comparators trip only at the full window, so the loop can
       stay locked between the inner and full window edges, where no Kvco or
       pump budget applies.
     - Bandwidth and balance unbudgeted while ``lock`` is high
     - No change to the rows, which follow the plan. The model bench also
       prints the bandwidth and phase margin at both ends of the full window,
       and the pump's balance there was measured. At the fast corner the full
       window's low end reads just under 4 MHz, because Kvco falls there.
     - ``model`` figures bandwidth_full_low_mhz and bandwidth_full_high_mhz (not
       rows). Kvco flatness over the full window is not reached.
   * - 33
     - A varactor with its bulk on the substrate cannot be biased at its C-V
       midpoint at 1.71 V and sees 2.2 V from gate to bulk.
     - peak_thin_oxide_v on the varactors
     - The upper slice sits in an isolated p-well on vctrl, and the slices'
       gate taps were lowered for the 0.6 V tank.
     - ``vco`` stretch row thin_oxide_stress. Run mode is within 1.95 V, boost
       is not yet (row 18).
   * - 34
     - Kvco is designed at the run amplitude, and boost swings more, so the
       loop in boost has a different bandwidth that no row evaluates.
     - Bandwidth in boost not evaluated
     - The model bench fits the start-bias tuning curve as well and prints the
       bandwidth in boost at the lock point.
     - ``model`` figure bandwidth_boost_lock_mhz (not a row).
   * - 35
     - The plan's ``bias`` ports had no window select, so LOCKED's full window
       could not be built.
     - Interface
     - ``bias`` has a ``wide`` input and the top level a ``wide`` pin driven by
       the logic.
     - ``monitors`` bench in both settings. Logic bench case with a drift to
       0.42 of the window's width in LOCKED, which must keep ``lock``.
   * - 36
     - A run or boost write while locked re-enters STEP, where the inner window
       would apply again, so a lock held between the two windows fails at once
       and the band moves.
     - The LO steps one band on a user write
     - STEP entered from LOCKED judges its windows on the full window and keeps
       ``lock``, and the band moves only if vctrl leaves the full window.
     - Logic bench cases for mode writes while locked, from the inner edge and
       past the full window.

The pair moved from nfet_g5v0d10v5 to nfet_01v8 while this change was built,
which the plan allows when every terminal pair stays within 1.95 V. At the 0.6 V
tap the thin pair does so in run mode at every corner.

Layout of the oscillator core
-----------------------------

Before the layout script was written, a reviewer with no part in the layout
read the specification, the architecture plan, the core's floorplan
(``doc/blocks/vco_core_floorplan.md``), the core's netlist
(``analog/vco_core.spice``) as its device list, the notes on this machine's
tools and signoff's description of the checks on a drawn block. Layer
capacitances, sheet and contact resistances and rules are the kit's Magic
extraction and DRC figures. Current limits are the kit's technology LEF figures
for a 90 °C junction, which we halve for 125 °C. Drain currents and the effect
of series resistance come from short transients of the schematic core with its
bias cell, coil and the ``vco`` bench's loads (code 15, vctrl 0.9 V, start bias
then run bias), run once outside CI at the three corners. Magic's extraction of a
10 um MIM covered by metal 4 was tried on its own. All frequencies and
amplitudes are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Extraction is capacitance only and the kit's transistor model has no
       gate resistance, so no check sees resistance in the tank. Fingers of
       5 um contacted at one end give 18 Ohm of gate a device (48.2 Ohm/sq).
       A metal 5 bus 5 um wide and 150 um long is 0.87 Ohm end to end and
       about 0.45 Ohm for the tank current that it carries down to the
       varactors, bank and compensation. At ss, 125 °C and 1.71 V in code 15
       the run amplitude is 0.493 V bare, 0.461 V with 18 Ohm in each gate
       and 0.439 V with 0.5 Ohm in each tank lead. With both the core stops
       after the class-C step.
     - Stops the core in run mode at slow, unseen by sign-off
     - Gate poly contacted at both ends (4.5 Ohm a device). Tank buses at
       least 10 um of metal 5 and the column kept short, for at most 0.2 Ohm
       a side, with full via arrays at every drain and MIM. Every drain and
       source strip carries contacts along its whole length.
     - Not covered by a check. One ``vco`` run of the extracted core at the
       slow corner with the hand-computed resistances added, outside CI, and
       its figures listed.
   * - 38
     - The top band has 5.244 GHz at typical and needs 4.92 GHz. With the
       coil's 1.145 nH a half, that allows 914 fF a node against 804 fF, so
       the layout has 109 fF a node beyond the schematic. The schematic's
       12 fF is 150 um of a 1 um line, which row 37 rules out. Our estimate
       of the drawn core is 50 to 65 fF: a 10 um bus 21 fF, drain and
       source stacks 15 to 25 fF, the crossing 6 fF, and 5 to 10 fF from the
       metal 4 over each tank MIM's top plate, which Magic extracts as
       metal 4 to metal 3 across the MIM (8.8 fF on a 10 um MIM, 4.4%). Drain
       diffusion wider than the schematic's 0.29 um adds about 10 fF. The
       routes to the coil, buffer and detector at the level above come out of
       the same margin.
     - tuning_high missed if the budget is spent twice over
     - Hold the cell to 60 fF a tank node. Drain strips stay at 0.29 um, and
       extra width for current goes into metal above them.
     - ``signoff run signoff/vco_core.toml``, pex figure
       ``vco_core.wiring_fF`` and the ``vco`` bench's tuning_high on the
       extracted core at every corner.
   * - 39
     - The floorplan runs each tank bus over its own column of MIMs, but
       ``XCBP`` (top plate on ``tank_n``) sits in the ``tank_p`` column. A
       5 um bus over its 23 um top plate is 115 um² of metal 5 over metal 4
       at 68 aF/um², 7.9 fF from node to node, which loads each node as
       16 fF. A metal 4 supply strap under a whole bus adds 51 fF a node. The
       crossing of two 5 um lines adds about 3 fF across, 6 fF a node.
     - Spends a third to a half of row 38's margin
     - No tank bus passes over a MIM or strap of the other node or of a
       supply. The DC blocks sit beside the pair, outside the bus columns, and
       each cross lead crosses the other bus once at right angles, 3 um wide
       at the crossing.
     - ``vco`` tuning_high on the extracted core. The ``tank_p`` to
       ``tank_n`` capacitance read from ``build/extracted/vco_core.spice``.
   * - 40
     - The floorplan mirrors every device about the vertical axis, but an
       ABBA row maps ``XMP`` onto ``XMP`` under that mirror. The ``tank_p``
       drains then lie at both ends of the row, across the axis, and its
       collector is about twice as long as ``tank_n``'s and crosses it. The
       two nodes differ by several fF and by the resistance of their drain
       paths.
     - Unequal tank nodes, more common-mode to differential conversion
     - ``XMP`` left and ``XMN`` right of the axis as mirror images, sharing
       the source strip on the axis. A gradient over 20 um does not matter in
       an LC pair. If a common centroid is kept, use two rows (AB over BA),
       which the mirror maps node onto node.
     - Not covered by a check. Total capacitance on ``tank_p`` and
       ``tank_n`` compared in the extracted netlist, within 1 fF.
   * - 41
     - Boost holds the start bias for as long as the part runs, so the start
       current sets electromigration. Each device carries 3.0 mA average
       (3.4 mA with row 37's gate resistance), 6.8 mA rms and 17 mA peaks at
       start, against 2.2 mA average in run. The shared source carries
       6.0 mA. At half the LEF figures, metal 1 takes 1.4 mA/um and a via 1
       cut 0.15 mA, so a 2 um metal 1 ring at 6 mA runs at twice its limit.
     - Wear-out of the pair's wiring in boost
     - Each drain collector at least 3 um of metal 1 or wider metal above,
       with at least 17 mcon, 21 via 1 and 13 via 2 and via 3 cuts a device.
       The source goes straight up to a metal 4 strap, never into the
       metal 1 ring. Metal 5 needs only 1.5 um for the 16 mA rms of the tank.
     - Not covered by a check (sign-off has no electromigration check). Read
       from the layout against these counts.
   * - 42
     - The gate biases are made against the bias cell's ground, and the
       pair's 6 mA source current returns through the core's ``vss``. A
       shared path of 200 um of 2 um metal 1 is 12.5 Ohm, so the pair's
       source sits 75 mV high. That takes 75 mV off the 0.13 to 0.18 V start
       overdrive and moves the run bias from 44 to 73 mV under threshold to
       119 to 148 mV, far past the 65 mV that the core holds at the fast-hot
       crossing. A single ``vss`` net hides this from extraction.
     - Start margin lost, bands stop in run mode
     - The pair's source reaches the ``vss`` pin nearest to it on a metal 4
       strap at least 10 um wide (under 1 Ohm, 6 mV). The ring, the taps and
       the bias network join it at the pin. One ground is kept. P-tap rings
       go around the pair and every nfet group, an n-tap ring goes around the
       pfet well, and no diffusion is further than about 14 um from a tap, as
       in the kit's standard-cell rows. The drains dip only to -34 mV at
       start, so there is no injection today.
     - Not covered by a check. Read from the layout. ``run_bias_below_threshold``
       reads the replica in the bias cell, not the pair.
   * - 43
     - The upper slice's p-well on ``vctrl`` needs a deep n-well at least
       3 um wide, an n-well ring overlapping its edge by 0.4 um outside and
       1.03 um inside, 4.5 um to any other n-well and 6.3 um to another deep
       n-well, and no p+ diffusion across its edge. Without a p+ tap inside
       the ring, Magic extracts the slice's body as a floating net. A
       ``vctrl`` tap placed outside the ring lands in the substrate and
       shorts ``vctrl`` to ``vss``. The well-to-deep-well junction
       (120 aF/um²) couples ``vdd`` into ``vctrl``. A 500 um² well is 60 fF,
       2.5% of C2, so 10 mV of ripple at 150 MHz gives a spur near -72 dBc.
     - lvs failure or a shorted vctrl. The coupling is small if the well stays small
     - One deep n-well holding only ``XVP1`` and ``XVN1``, mirrored, with a
       p+ tap ring inside on ``vctrl`` and the n-well ring on ``vdd``. Gate
       resistors, coupling MIMs and the lower slice stay outside it.
     - ``signoff run signoff/vco_core.toml`` drc (Magic's full rules) and
       lvs.
   * - 44
     - The kit's netgen setup does not swap a MIM's pins, and signoff takes
       the top plate first. The netlist puts the top plate on the tank for
       every tank-side MIM and on the signal for the eleven MIMs to ``vss``
       (``XCSR``, ``XCSRB``, ``XCEN``, ``XCSS``, ``XCB0`` to ``XCB3``,
       ``XCDH``, ``XCDL``, ``XCG``). A layout that turns one of them over to
       put ``vss`` on top fails. ``XCDH`` and ``XCDL`` are 60 um square,
       twice the 30 um that the kit's own MIM generator allows.
     - lvs failure, and a MIM outside the kit's range
     - Plates drawn as the netlist orders them. ``XCDH`` and ``XCDL`` become
       four 30 um MIMs each, in the netlist and the layout alike (7.2 pF, with
       about 45 fF more from the longer perimeter).
     - ``signoff run signoff/vco_core.toml`` lvs.
   * - 45
     - The ladder resistors ``XRL1`` to ``XRL4`` are res_high_po at w = 1 um,
       which is not one of the kit's widths (0.35, 0.69, 1.41, 2.85 and
       5.73 um). The 100 um bank dividers and the 80 um ``XRL4`` cannot be
       drawn straight in the cell, and a bend that no kit generator drew
       extracts up to 2 w longer. The third pin of every res_high_po is
       ``vss``, so a resistor in the n-well or the deep n-well gets the wrong
       body. An lvtn shape that misses a finger of ``XMCP`` or ``XMCN``, or
       reaches a bank switch or a varactor, changes the device type. A dummy
       gate beside a tank drain is an extra device.
     - lvs failure or a wrong bias ladder
     - Ladder moved to w = 1.41 um with lengths recomputed for the same
       ohms. Long resistors drawn as straight pieces in series joined on
       li1. Every resistor over plain substrate. lvtn over the
       compensation devices alone. Each finger row ends on a ``vss`` source
       strip, so any dummy is tied wholly to ``vss``.
     - ``signoff run signoff/vco_core.toml`` lvs and drc.
   * - 46
     - MIMs on different bottom plates need 1.48 um between their capm edges
       (bottom plates, 0.14 um outside the capm, 1.2 um apart), not the
       0.84 um of capm.2a. Any other metal 3 must keep 1.34 um from a capm in
       Magic's rules (0.5 um in KLayout's), and no via 2 may sit under a
       capm. So the inner-node contacts go on the metal 3 margin outside the
       capm, and the ``vctrl`` and ``vvar`` lines on metal 3 cannot pass
       between MIMs in the columns. Density is checked only with
       ``density = true``, which this cell does not set.
     - drc failure in Magic where KLayout passes
     - MIM pitch in the script from 1.48 um, metal 3 lines routed round the
       MIM columns, metal 3 margin of 0.14 um at least. Density is left to the
       level above, and the configuration says so.
     - ``signoff run signoff/vco_core.toml`` drc, in both decks.
   * - 47
     - ``b0`` to ``b3``, ``vctrl`` and ``vvar`` enter on the left edge, so
       they cross only the ``tank_p`` half. Each metal 2 line under a 5 um
       bus adds about 0.2 fF to ``tank_p`` alone, and a bit line under a bank
       bottom plate about 1.2 fF to that plate alone. A bit edge of 1.8 V
       moves the tank by under 0.5 mV, so the kick does not matter. The
       imbalance adds to row 40.
     - Small imbalance of the tank nodes
     - Control and bit lines enter on the bottom edge at the axis and branch
       to both halves as mirror images, never under a tank bus or a MIM. Each
       port is one label on its metal in the top cell.
     - Not covered by a check. Read from the layout. Labels in
       ``signoff run signoff/vco_core.toml`` lvs.

The core was then drawn from this review. The table gives what the drawing and its
runs show for each row. Figures come from ``signoff run signoff/vco_core.toml``
(extracted layout, capacitance only) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - #
     - On the drawn core
   * - 37
     - Followed in part. The pair's gate poly is contacted at both ends and the tank
       buses are 10 um of metal 5, about 0.36 Ohm from the pin to the far end (120.6 um
       of metal 5 and 30 via 4 cuts), over the 0.2 Ohm a side asked. A ``vco`` bands
       deck at tt with 0.363 Ohm at each pin keeps all 16 bands running at about 2%
       less run amplitude (run ``layout-tankbus``,
       ``doc/failures/layout-tank-bus-resistance.md``). The slow-corner run has not
       been made.
   * - 38
     - Missed. Each tank node carries 196.7 fF of extracted wiring against the 60 fF
       asked, mostly the fringe of the MIMs' top plates and the metal 4 over them.
       The coil went from 2.29 to 1.96 nH (``doc/failures/vco-extracted-top-band.md``),
       and tuning_high reads 5.122, 5.113 and 5.161 GHz at tt, ss and ff (CI run of
       commit 10cb018).
   * - 39
     - Followed. No tank bus runs over a MIM of the other node, and the extracted
       ``tank_p`` to ``tank_n`` capacitance is 0.67 fF.
   * - 40
     - Followed. ``XMP`` and ``XMN`` are mirror images on the axis, and the tank nodes
       carry 196.71 and 196.75 fF.
   * - 41
     - Followed. Sign-off has no electromigration check, so ``make em``
       (``layout/em_check.py``, run by ``make check``) counts the cuts and the
       narrowest metal on the pair's paths in the GDS and compares them with the kit's
       LEF limits, halved for 125 °C, at the currents of run ``layout-em-sshot``
       (ss_125C_1v71, run and boost). Every item passes. The tightest is the single
       via 2 and via 3 of each source strip at 88% of its limit.
   * - 42
     - Followed. The pair's sources go up a metal 4 strap to the ``vss`` pin at the top
       of the cell, and one ground is kept.
   * - 43
     - Followed. drc (both decks) and lvs pass.
   * - 44
     - Followed. ``XCDH`` and ``XCDL`` are four 30 um MIMs each, and lvs passes.
   * - 45
     - Followed. The ladder is res_high_po 1.41 um wide with the lengths recomputed
       for the same resistance (7.585, 38.85, 31.035 and 113.1 um). ``XRL1`` to
       ``XRL3`` run in one row and ``XRL4`` folds back along the next. drc and lvs pass
       (``doc/blocks/vco_core_floorplan.md``).
   * - 46
     - Followed. drc passes in both decks.
   * - 47
     - Followed. The control lines enter at the foot near the axis, and every port is
       labelled in the top cell (lvs).
