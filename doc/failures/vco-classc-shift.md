# The class-C step moved the frequency by up to 2%

With the start bias at 0.7222 of vdd and the run bias at 0.515 of vdd, the step from start to run raised the frequency of the locked band at vmid by 0.98% at tt_027C_1v80, 1.63% at ff_n40C_1v89 and 0.17% at ss_125C_1v71 (scratch runs of the core with the `vco` bench's circuit, 120 ns after the step). The pair's gate capacitance, seen through the 0.75 pF DC blocks, falls as the gates leave strong inversion, and the swing falls with it. The budget is 0.5%.

A compensation cell now adds capacitance in run mode. It is built like a bank bit (MIM a side, a differential nfet_01v8 switch, pull-downs and a hold divider) and is driven by the decoded run select, so it is off in boost and start. Sized for typical, it brings the shift there to 0.18% in the `vco` bench on the final core (classc_shift_pct, schematic). The shift itself still varies by about 1.5% of f over the corners, which a fixed cell cannot follow, so the same bench gives 0.67% at ss_125C_1v71 and 0.71% at ff_n40C_1v89, outside the 0.5% budget.
