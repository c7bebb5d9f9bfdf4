# Oscillator gain with too few steps a cycle

The gain run of the `pump` bench takes a fixed step, so the trapezoidal rule slows the tank by about (2 pi f h)^2 / 12, 0.13% at 50 steps a cycle and 0.37% at 30. The bench now undoes this for every frequency it measures, which let the step grow. With their printed frequencies corrected afterwards, runs of 50, 40 and 30 steps a cycle put the tank at 4.84062, 4.84052 and 4.84047 GHz at the first level at tt_027C_1v80, and Kvco at the lock point at 308.7, 308.3 and 307.7 MHz/V (scratch runs `g_tt_s45d10m3`, `g_tt_p40` and `g_tt_p30` in `build/dev/pump/exp`).

With 25 steps a cycle the solver no longer held its largest step at ff_n40C_1v89. Its steps averaged 8.03 ps in the first measuring window against 8.33 ps (scratch run `g_ff_c25`), and the correction, which assumes the fixed step, would have been wrong by an unknown amount. The bench stopped there with an error, because it checks the mean step in every window against the step it corrects for.

The gain run keeps 30 steps a cycle.

The correction assumed that the solver took the largest step throughout. At slow and -40 °C
(`--corner ss_125C_1v71 --at temp=-40`, outside CI) it did not: its steps averaged 6.84 ps
against 6.94 ps at vctrl 0.799 V, and the bench's guard stopped the run, so the crossing gave
no pump figures. Since each step of length h slows the tank by (2 pi f h)^2 / 12, uneven steps
add up as their mean square, and the bench now corrects each window with the rms of the
solver's steps in it (6.84 to 6.92 ps there) and stops only when the steps spread by more than
10% of their mean or exceed the largest step. A unit test integrates an ideal tank with steps
that alternate between 0.9 and 1.0 of the largest and recovers its frequency to 2e-5. The
crossing then ran: Kvco 350 MHz/V, static phase error 106 ps, spur -58.7 dBc (scratch run
`x-pump-sc`, schematic).
