# The class-C step kicked the run bias over the threshold

A scratch run of the `vco` bench with the bias cell (tt_027C_1v80, schematic) showed vb_run jump from 0.656 to 0.739 V within 10 ns of the class-C step, 31 mV above the replica's threshold, and still at 0.69 V after 90 ns. The core's gates and DC blocks, about 2.4 pF behind the gate resistors, sit at vb_start until the select gates change over, and then share about 0.2 V of charge with vb_run's 2 pF. The tap itself was 11 kohm (a 10 uA branch through 9.2 kohm and the replica), so it took about 25 ns to recover from a kick of about 80 mV.

vb_run now has 33 pF of MIM, and both replica branches carry 40 uA, with the replica four times wider at the same current density, so the tap is about 2.7 kohm. The `regulator` bench prints the kick as vb_run_step_kick_mv, and gave 9.6 to 14.3 mV over the three corners and both crossings (schematic). vb_start has 8 pF for the reverse step, for the reason given in the netlist, so its dip there is about four times larger. That step was not simulated.
