# Closed loop: a lock test that passed broken loops

The first lock test of the `loop` bench called the loop locked when the last 32
offsets of feedback from reference edges lay within 25 ps of their mean. It paired
each reference edge with its nearest feedback edge and looked at nothing else.
Fed synthetic edges, it read locked for a 45 ps ramp across the window, for a
free-running feedback 200 ppm off the reference (41 ps of drift, every offset
within 21 ps of the mean) and for a feedback at twice the reference, whose extra
edges the nearest-edge pairing simply skipped. On the closed loop it passed a run
that was still slewing by about 13 ps every 100 ns, and it gave the tail of that
slew as the static phase error.

The lock test in `komtra/loop.py` now needs four things over the last 32
reference cycles:

| Check | Limit |
|---|---|
| Feedback edges in each reference slot (halfway to the neighbouring edges) | exactly one |
| Every offset against the window's mean | within 25 ps |
| Straight line fitted to the offsets, first edge to last | moves less than 10 ps |
| Time-weighted mean of vctrl, second half of the window against the first | within 5 mV |

The static phase error is given only for a locked loop. The unit tests in
`tests/test_loop.py` feed the three broken cases above, which read unlocked, and a
settled loop with a 6 ps tail decaying with the slow pole (159 ns) and 2 ps of
ripple, which reads locked.
