# The tank pass device leaked with en low

The first pass device of the tank regulator was a 320 um pfet_01v8_lvt of 0.35 um length, chosen for headroom at 1.71 V. The `bias` bench at ff_n40C_1v89 run at 125 C and 1.71 V gave off_current_ua of 173.6 with en low, almost all of it the pass device's subthreshold leakage into the discharged tank supply (0.54 uA for each um of width at that point).

A scratch sweep of single devices at the two crossings compared the candidates. With the gate at 0.4 V and 0.5 V across it at ss_125C_1v71 run at -40 C, a pfet_01v8 of 0.2 um length carries 15 uA per um, and it leaks 6.5 pA per um at the fast hot crossing. The lvt device leaks five orders of magnitude more, and a 0.15 um pfet_01v8 leaks 0.1 uA per um. The pass device was changed to a 960 um pfet_01v8 of 0.2 um length, and the same bench then gave off_current_ua of 0.48 at that crossing. At the later 0.6 V tank level it grew to 2000 um for the amplifier's range at ss -40 C (see the note on the amplifier's range).
