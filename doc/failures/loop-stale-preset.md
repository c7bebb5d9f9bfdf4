# Closed loop: a stale vctrl preset

A closed-loop run at typical started from band 7 and vctrl 1.008 V, the lock point
that the `vco` bench gave for an earlier core. The core had changed since, and
the probe run found the feedback at 4.855 GHz, 1.1% fast. The phase error grew
from 1 ns to 1.6 ns before the pump turned it round, and the loop needed 0.22 V
of vctrl to pull in. It still locked, but with little margin in the 1.0 us run.

Fix: the presets in the `loop` bench are taken from the `vco` bench of the same
core at each corner (band 6 at 0.923 V typical, band 4 at 0.866 V slow, band 8
at 0.958 V fast). They must be renewed whenever the core changes.
