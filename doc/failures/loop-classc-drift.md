# Closed loop: pump enabled before the class-C step had settled

A closed-loop run at typical on the thin-oxide core with `vtank` at 0.6 V enabled
the pump 20 ns after the class-C step, from band 6 with vctrl preset at 1.029 V.
The probe run found the feedback period 0.029% from the reference just after the
enable, yet the loop then took vctrl down to 0.64 V. The offset of feedback from
reference went from -0.4 ns to -1.02 ns at 250 ns before the loop turned it, and at
1.0 us the loop was still drifting by 28 ps across the lock window, so it read
unlocked with a mean offset of -101 ps. The run was the `make lock` target in a
copy of the working tree with an empty HOME (schematic, `loop_cpu_s` = 1249).

The saved gate bias of the pair shows the cause. It fell from 0.892 V to 0.735 V
within 5 ns of the step, but then crept on to 0.725 V at the enable, 0.688 V at
100 ns and 0.665 V at 200 ns. The core's frequency rose with it by about 2.5%, which is
the 0.39 V of vctrl the loop gave back at the 308 MHz/V that the `vco` bench measures.
The probe run samples the period only in the few cycles after the enable, so it
cannot see a drift that is still to come.

The `loop` bench now takes the pump enable from the `vco` bench's class-C settle
time (`classc_settle_ns`, written into `komtra/presets.py` with the band and the
lock voltage), and the lock voltage is the one after that settling. The slow creep
of the run bias itself belongs to the bias network.
