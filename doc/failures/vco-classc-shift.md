# The class-C step moved the frequency by up to 2%

With the start bias at 0.7222 of vdd and the run bias at 0.515 of vdd, the step from start to run raised the frequency of the locked band at vmid by 0.98% at tt_027C_1v80, 1.63% at ff_n40C_1v89 and 0.17% at ss_125C_1v71 (scratch runs of the core with the `vco` bench's circuit, 120 ns after the step). The pair's gate capacitance, seen through the 0.75 pF DC blocks, falls as the gates leave strong inversion, and the swing falls with it. The budget is 0.5%.

A compensation cell now adds capacitance in run mode. It is built like a bank bit (MIM a side, a differential nfet_01v8 switch, pull-downs and a hold divider) and is driven by the decoded run select, so it is off in boost and start. Sized for typical, it brings the shift there to about 0.3%. The shift itself still varies by about 1.5% of f over the corners, which a fixed cell cannot follow, so the slow and fast corners stay outside 0.5% (see the `vco` bench figures in the report of the final core).
