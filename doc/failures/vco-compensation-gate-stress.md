# Compensation capacitor's gate over 1.95 V in boost mode

The run-mode compensation is an lvt MOS capacitor behind a MIM on each tank node, with its
gate biased at 0.56 vdd through 10 kohm. The gate level was chosen against run mode, where
0.58 vdd took the gate to 1.954 V above vss at ff_n40C_1v89 and 0.56 vdd kept it within
1.95 V. Start mode was not checked at that level.

In start (boost) mode the swing is larger and the capacitor is not inverted, so its gate
follows the tank more closely. The `vco` bench of the CI run of commit a9dd252 (schematic)
put the largest terminal-pair voltage of any 1.8 V device in boost mode on this gate against
vss: 2.01 V at tt_027C_1v80 and 2.36 V at ff_n40C_1v89 with the core settled at the start
bias (its locked-band run), and 2.10 V and 2.46 V during the start-up overshoot. At
ss_125C_1v71 the worst is elsewhere, 1.80 V. Before this change the boost figure was 2.05 V at
tt and 2.31 V at ff (CI run of commit 7feb859), so the change raised it by 0.15 V at ff. The stretch row thin_oxide_stress reports it, and the open item
`boost-stress` in `signoff/pending` holds it against the 1.95 V design target (stretch row thin_oxide_stress) in both modes.

Not fixed yet. A gate level switched with the mode (lower in start mode, where the capacitor
only has to stay out of inversion) is the first thing to try, with the gate-to-channel
voltage checked at the same time, because the channel sits at vdd in start mode.

On the drawn core with the compensation at 67 um (CI run of commit 10cb018, extracted core) the
boost figure is 2.07 V at tt_027C_1v80 and 2.30 V at ff_n40C_1v89, and in run mode an edge of
the bias select's inverter reaches 1.985 V at ff.

Attempt 1 found where the boost figure comes from. The `boost` deck of that CI run's `vco`
bench at ff was run again outside the bench with the gate `gc_n`, `vtank` and the centre-tap
current saved (scratch runs, extracted core). The deck starts the core from its operating
point, bias and `vtank` already up, as a restart does. The idle pair at the start bias draws
15.0 mA from `vtank`; once it oscillates it draws 6.2 mA, and the regulator, with a loop about
18 MHz wide, keeps sourcing the difference into its 40 pF for a few ns. `vtank` rises from
0.571 V to 0.776 V at 2 to 3 ns, the tank peaks at 2.01 V and `gc_n` at 2.30 V, and they come
back as `vtank` recovers: after 20 ns `gc_n` peaks at 1.78 V, inside the target. At tt the idle
pair draws 8.9 mA against 6.4 mA running, `vtank` rises from 0.608 V to 0.704 V and `gc_n`
peaks at 1.99 V at 3.5 ns and at 1.74 V after 20 ns. So the settled boost mode is inside
1.95 V and the figure is the restart transient.

An ideal capacitor added on `vtank` showed how far more decoupling goes: 40 pF more brought the
peak at ff to 2.21 V (`vtank` to 0.744 V) and 80 pF more to 2.16 V (0.727 V), because the step
is the regulator's slow answer to the load change, not the charge alone. A fix has to cut the
idle current at the start bias or let `vtank` shed the load change at once (a shunt that
conducts only above the regulated level), or make every restart a cold start through the
regulator's enable ramp, which the `regulator` bench shows with 5 mV of overshoot at ff.
Either of the first two moves the start margin or the tank supply's noise and stability; the
third changes the start-up sequence and needs its review first.
