# Oscillator gain with too few steps a cycle

The gain run of the `pump` bench takes a fixed step, so the trapezoidal rule slows the tank by about (2 pi f h)^2 / 12, 0.13% at 50 steps a cycle and 0.37% at 30. The bench now undoes this for every frequency it measures, which let the step grow. With their printed frequencies corrected afterwards, runs of 50, 40 and 30 steps a cycle put the tank at 4.84062, 4.84052 and 4.84047 GHz at the first level at tt_027C_1v80, and Kvco at the lock point at 308.7, 308.3 and 307.7 MHz/V (scratch runs `g_tt_s45d10m3`, `g_tt_p40` and `g_tt_p30` in `build/dev/pump/exp`).

With 25 steps a cycle the solver no longer held its largest step at ff_n40C_1v89. Its steps averaged 8.03 ps in the first measuring window against 8.33 ps (scratch run `g_ff_c25`), and the correction, which assumes the fixed step, would have been wrong by an unknown amount. The bench stopped there with an error, because it checks the mean step in every window against the step it corrects for.

The gain run keeps 30 steps a cycle.
