# Buffer tail ran at one unit of the mirror

The first `cml2cmos` set its 800 uA tail as one 2 um unit with `mult=16`, mirrored from the 50 uA diode. The kit's `sky130_fd_pr__nfet_01v8` subcircuit uses `mult` only in its mismatch terms, so the tail carried one unit. In the scratch operating point `op_tt` (tt_027C_1v80) each load dropped 17 mV, about 23 uA a side, and `lo` never toggled in the first transient.

The tail now takes `m=16` on the kit instance, which ngspice applies to the whole subcircuit. The same operating point gives about 0.38 V across each 1 kohm load. The diode and tail units were widened to 4 um at l = 0.5 um and the pair moved to nfet_01v8_lvt in the same step, because the tail sat at 0.18 V in triode below a 1.07 V input common mode.
