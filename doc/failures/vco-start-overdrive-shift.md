# The thin pair moved the frequency by 5% at the class-C step

With the thin pair and the start bias 0.25 V above its threshold, the class-C step raised the
frequency of code 8 from 4.517 to 4.733 GHz at tt_027C_1v80, a shift of 4.8% (scratch run of the
core and coil, 100 ns at the start bias and 150 ns after the step, schematic). At the start bias
the pair's channel is formed for most of the cycle, and its gate and Miller capacitance, seen
through the DC blocks, is far larger than in class-C. The old compensation cell added back only
about 1.3 LSB.

The start bias came down to 0.15 V above threshold, which halved the shift (2.7% at 0.15 V and
1.5% at 0.1 V in the same run), and the compensation cell grew from a 3.9 um to a 7.2 um MIM with
a 14 um switch. That left 0.04% at code 7 and vmid at tt_027C_1v80 (scratch run, 30 ns at the
start bias and 150 ns after the step). The lower start bias still leaves a start gain of about
10 dB at ss_125C_1v71 by the kit model's gm. The cell adds capacitance in run mode, so it took
about 5% off the top of the bank, which the coil's smaller inductance gives back.

With the bias cell in place of ideal sources the shift in the locked band was 0.84% at
tt_027C_1v80, -0.13% at ss_125C_1v71 and 1.1% at ff_n40C_1v89 (`vco` bench, schematic), so the
cell now has a 7.5 um MIM, which puts the middle of that spread near zero. The final core gives
0.49%, 0.35% and 0.99% at the three corners. A fixed cell cannot follow a spread of about 0.65%,
so the fast corner stays outside the 0.5% budget.
