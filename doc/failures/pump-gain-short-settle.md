# Oscillator gain moved by a short class-C settle

To shorten the gain run of the `pump` bench, the settle between the class-C step and the first vctrl level was cut from 60 ns to 30 ns, with 10 ns levels measured over their last 3 ns. Kvco at the lock point then read 321.3 MHz/V against 307.2 MHz/V at tt_027C_1v80, 4.6% high, while the low and high points moved by less than 1% (scratch run `g_tt_s30d10m3`). The lock point is measured first. In the 60 ns run the core's frequency was still rising by 0.7 MHz a nanosecond 37 ns after the step, and by 0.2 MHz a nanosecond 45 ns after it. The bench removes a drift that is linear over the three levels of a point, but this one still bends over them, and the drift check passed because the drift stayed below the step.

With 45 ns of settle and the same levels, Kvco at the lock point moved by 0.1% at tt_027C_1v80 and 0.8% at ff_n40C_1v89 from the bench's figures with 60 ns and 12 ns levels (scratch runs `g_tt_s45d10m3` and `g_ff_s45d10m3`). At ss_125C_1v71 it moved by 2.2% (run `new5_ss`, 30 corrected steps a cycle), and there the lock point's two lower levels drifted apart by 6.6 MHz, against 2.4 MHz with 60 ns. A 52 ns settle still left 0.9%, and 60 ns gave the same figure as before (scratch runs `g_ss_c30s52` and `g_ss_c30s60`). The bench keeps the 60 ns settle and shortens only the levels.
