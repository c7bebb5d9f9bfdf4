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
`boost-stress` in `signoff/pending` holds it against the 1.95 V rule in both modes.

Not fixed yet. A gate level switched with the mode (lower in start mode, where the capacitor
only has to stay out of inversion) is the first thing to try, with the gate-to-channel
voltage checked at the same time, because the channel sits at vdd in start mode.

On the drawn core with the compensation at 67 um (CI run of commit 10cb018, extracted core) the
boost figure is 2.07 V at tt_027C_1v80 and 2.30 V at ff_n40C_1v89, and in run mode an edge of
the bias select's inverter reaches 1.985 V at ff. No attempt has been simulated yet. Two fixes
were weighed without a run: a gate level switched with the mode, which with the channel at vdd
in start mode moves the stress from gate-to-body to gate-to-channel unless the channel level
moves too, and a fixed MIM from each gate to vss, which divides the gate's swing in start mode
but also, by an estimate from the capacitor sizes, about halves the run-mode step that the
MOS capacitor puts back, and adds tank capacitance. Either one changes the class-C shift and the centring of the bands, so it needs
the layout, the presets and the spread redone with it.
