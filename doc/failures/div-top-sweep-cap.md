# Divider limit read as the end of the sweep

The divider testbench swept 4.0 to 6.6 GHz in 0.2 GHz steps and printed the highest point up to which every point divided by 32. Every corner passed the whole sweep, so top_ghz read 6.6 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 alike, which was the end of the sweep and not a limit. A start state that failed to divide went to stderr only, and the tank swung around vdd, where the coil's centre tap no longer sits.

The testbench now climbs from 6.0 GHz in 0.4 GHz steps at the smallest run amplitude until a point miscounts, bisects down to 50 MHz, and checks the largest run amplitude and the start swing at that limit. The tank swings around `vtank`, and the failing start states are printed as start_states_failing. The first runs of it (cells with the junction areas of the finger count, tank common mode at 1.0 V, schematic) measured 8.30 GHz at tt_027C_1v80, 6.85 GHz at ss_125C_1v71 and 9.90 GHz at ff_n40C_1v89, against 6.3 GHz needed.
