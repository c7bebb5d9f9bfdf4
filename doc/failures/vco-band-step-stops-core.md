# A band change in run mode stopped the core

In the first bank an off bit's plates were held at vdd/2 by res_high_po dividers, and an on bit's plates reached vss only through the same resistors. The `vco` bench at tt_027C_1v80 steps the bank code while the core runs, and the core stopped at the step from code 7 to 8 (bands_low, amplitude 0.000 V). For the first 10 ns or so after b3 rose, its switch had its plates still near vdd/2 and only 0.9 V of gate drive. Its resistance loaded the tank, and a class-C core that loses amplitude below its unstable point does not recover.

Each plate now has a quarter-size nfet_01v8 pull-down on the bit, so an on bit's plates reach vss within the edge. The same step then kept 1.56 V of swing with the first core, and every step of the sweep runs through at all three corners with the final core.

The sequencer moves the band in run mode when vmon flags vctrl, so this matters outside the bench too. The class-C core survives a one-code step at the bias of the final design, but with less run bias it did not (see vco-run-bias-slow-corner).
