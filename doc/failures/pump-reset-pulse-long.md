# Detector reset pulse too long

The first `pfd` put two delay stages in the reset path, each a pair of minimum inverters at l = 0.5 um. With aligned inputs at tt_027C_1v80 the up and dn pulses were 860 ps wide (scratch run `pfd1`), which keeps both pump branches on for more than a tenth of the reference period and would have stretched further at the slow corner.

One delay stage at l = 0.3 um is now used. The `pfd` bench on the schematic gives reset_pulse_ps of 375.6 at tt_027C_1v80, 491.5 at ss_125C_1v71 and 292.5 at ff_n40C_1v89. At ss_125C_1v71 both switch currents reach 0.4 mA about 75 ps after their gates cross mid-rail, well inside the pulse (scratch run `sw_ss`).
