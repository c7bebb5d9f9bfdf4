# Code 15 died in run mode at the slow corner with a stiff tank supply

With the lower varactor slice at 9 fingers, the `vco` bench read 15 bands running at
ss_125C_1v71 (run `vco-ext4`, extracted core). Code 15 at the high end of the window fell from
0.481 to 0.471 V in the last 10 ns of its 24 ns in run mode, just past the 2% the bench allows.

Scratch runs held code 15 in run mode for 300 ns after 400 ns at the start bias, on the extracted
netlists of the runs above. The swing fell from 0.63 V and the core stopped about 110 ns after
the class-C step, with the new core (`vco-ext4`, 1.96 nH) and with the core before the varactor
change (`vco-ext2`, 7 fingers and 2.06 nH) alike. The bench's short band test had read the old
core as running while it decayed. With the regulator's reference replaced by a level of 0.65 V
the swing was still falling at 0.496 V after 300 ns, and with 0.675 V it settled near 0.54 V.
At ff_n40C_1v89 at 125 C and 1.71 V, 0.675 V was not enough, because the run bias sits 81 mV
under the threshold there (`vco-fast-hot-run-bias.md`).

The tank supply now rises with temperature. The regulator's reference resistor carries the
10 uA unit and a mirror of the PTAT core, so vtank reads 0.609 V at tt_027C_1v80 and 0.671 V at
ss_125C_1v71 (the `bias` bench, schematic, runs `bias-r4-tt_027C_1v80` and `bias-r4-ss_125C_1v71`). A first version mirrored the PTAT core's own gate with seven
more units, which slowed the core's settling at ss_125C_1v71 until the `bias` bench found vtank
still moving 1.6 us after enable. The share is now taken from the core's nfet diode `pn` and
turned round by a pfet mirror. With the tank reference's filter at 2 pF the outputs settled
within 0.81 us at that corner (a `bias` run of that version, which is no longer among the runs in `build/dev`); with the 3 pF it has now
they settle within 1.08 us (run `bias-r4-ss_125C_1v71`), under the 1.6 us that the `regulator`
bench gives the start phase.
