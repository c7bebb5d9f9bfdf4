# amp_ok rose while vtank came up

With the coil's centre tap on `vtank`, both tank pins rise together when the regulator starts. The monitors testbench enables the `bias` cell and the peak detector together with the tank stopped on `vtank` (through 150 ohm a side), and on the first run at tt_027C_1v80 amp_ok was high from 0.61 to 0.70 us after en rose, with no swing at all (schematic). `vtank` came up by about 1 V in 80 ns in that run.

The coupling capacitors (53 fF a side) carry that common-mode step onto the follower gates, and the charge then drains through the 50 kohm gate resistors into `vref_amp`. The bias divider drives `vref_amp` from about 96 kohm with 0.2 pF, so it rose from 0.72 to 0.84 V, and the followers' gates and the hold node rose with it. The replica's taps come from the detector's own divider and did not move, so the comparator read an amplitude.

A 1 pF cap_mim_m3_1 now sits on `vref_amp` inside the detector. The same case then kept amp_ok under 0.1 mV for the whole 2 us. The logic reads amp_ok only after BIAS_UP (0.85 us), so the pulse would have ended just before it was read, but that margin rested on how fast `vtank` starts and is not relied on.
