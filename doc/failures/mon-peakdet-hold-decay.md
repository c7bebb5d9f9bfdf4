# Falling threshold read low after the start-bias swing

With a 0.2 pF hold capacitor, the monitors testbench at ss_125C_1v71 read amp_off_v at 0.12 V although the static falling threshold was 0.154 V (scratch run `lag_ss`). The ramp came down from the 1.0 V start-bias swing straight into the slow part, and the hold node, discharged by under 1 uA, was still above its settled level when the amplitude crossed the threshold. The hold and replica capacitors were halved to 0.1 pF, which doubles the decay rate and leaves about 1 mV of ripple, and the testbench now dwells 50 ns at 0.22 V before the falling ramp. The same runs then read 0.155 V at ss_125C_1v71.
