# Closed loop: the core stopped after the class-C step

The first closed loop on transistors at typical ran 150 ns and lost its feedback
clock at about 90 ns. The supply power fell from 14 mW to 3 mW, vctrl then ran to
the top rail, and no reference edge had a feedback edge to compare with. A run of
the core with the real bias block showed the cause: the tank amplitude decayed
from the start level after sel_start fell, because the bias block's run tap
(0.28 vdd, 0.5 V) left the pair with too little gain. The amplitude was not held
by anything but the pair, so the core had either far too much gain or none.

Fix: the core gained a pfet limiter across the tank and the run tap moved to
0.53 vdd, with the start tap at 0.72 vdd and vvar at 0.75 vdd, all measured by
the `vco` bench at the three corners. The loop then locked at every corner.
