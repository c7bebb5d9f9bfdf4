# The run bias was too low at the slow corner

With the limiter in place and the run bias at 0.472 of vdd (0.85 V at 1.8 V, just above the pair's 0.84 V threshold at typical), the `vco` bench at tt_027C_1v80 ran at 6.6 mW. At ss_125C_1v71 the core stopped in run mode in the first sweep, at the step from code 6 to 7 with vctrl at 0.45 V (bands_low, 0.023 V left). Scratch runs at that corner gave 0.23 V of swing at code 15 with 0.50 of vdd and 0.38 V with 0.515 of vdd. The low bands have the most tank loss, and at 125 C the pair has the least transconductance for a given overdrive, so that corner sets the run bias.

The run bias is now 0.515 of vdd (0.93 V at 1.8 V, 0.88 V at 1.71 V). A ratio of vdd does not follow the pair's threshold and mobility, so at the typical and fast corners the pair runs with more excess than it needs, which the limiter absorbs. That costs 7.9 mW at tt_027C_1v80 instead of about 6.6 mW with 0.85 V. A run bias that tracks the pair, for example from a replica of the pair's device, would recover most of it.
