# Class-C case that never left the inner window

The `logic` bench case that writes run to a boost lock at the inner window's edge
first took its side of vmid from the sign of the class-C shift, and put the lock
20 mV inside the edge. When the model took separate tuning curves for the start
and the class-C bias, the run curve at the 1.89 V spread set was 8% steeper than
the boost curve, and that nearly cancelled the shift of +0.71%. The write of run
then moved vctrl only 18 mV outward, to 0.345 V below vmid against an inner edge
at 0.346 V, so the later write of boost was not made from between the windows
as the case intends, and its check failed. The logic had kept the lock.

The bench now finds the side and the travel from the model's own curves, and
places the boost lock at most half the travel inside the edge. The same write
then ends 0.352 V below vmid, between the inner edge (0.346 V) and the full one
(0.495 V), and the lock is kept through both writes.
