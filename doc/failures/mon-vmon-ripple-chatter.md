# vc_hi chattered on the reference ripple

The monitors testbench puts 5 mV of 150 MHz ripple on vctrl and ramps it slowly through each window level. With the window taps from the `bias` cell and the full window selected (`wide` high), vc_hi toggled six times in about 12 ns at each crossing of vdd - 0.45 V at ff_n40C_1v89 (flag_glitches = 12, schematic). The comparators have no hysteresis, and at that corner and input common mode the nmos pair is fast enough to follow the ripple, so the flag tracked vctrl's ripple while vctrl sat on the level. The inner window and the other corners read clean in the same runs.

The comparators now see vctrl through a 100 kohm res_high_po and a 1 pF cap_mim_m3_1, a 1.6 MHz pole that takes the 150 MHz ripple down by about 40 dB. The same case then read flag_glitches = 0, and vmon_error_mv at ff_n40C_1v89 went from 5.6 to 7.4 mV, since the 100 ns lag of the filter adds about 2 mV to each trip on the testbench's 20 mV/us ramp.
