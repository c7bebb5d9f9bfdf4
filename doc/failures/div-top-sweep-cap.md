# Divider limit read as the end of the sweep

The divider testbench swept 4.0 to 6.6 GHz in 0.2 GHz steps and printed the highest point up to which every point divided by 32. Every corner passed the whole sweep, so top_ghz read 6.6 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 alike, which was the end of the sweep and not a limit. A start state that failed to divide went to stderr only, and the tank swung around vdd, where the coil's centre tap no longer sits.

The testbench now climbs from 6.0 GHz in 0.5 GHz steps at the smallest run amplitude (0.5 V single-ended peak) until a point miscounts, bisects down to 62.5 MHz, and checks the largest run amplitude and the start swing at that limit. The tank swings around `vtank`, and the failing start states are printed as start_states_failing. On the cells as they now stand it measures the limits below (`signoff sim` of the `divider` bench, schematic), against 6.3 GHz needed.

| Corner | top_ghz |
|---|---|
| tt_027C_1v80 | 8.31 |
| ss_125C_1v71 | 6.63 |
| ff_n40C_1v89 | 10.25 |
| ss_125C_1v71 at -40 C | 6.63 |
| ff_n40C_1v89 at 125 C and 1.71 V | 8.63 |
