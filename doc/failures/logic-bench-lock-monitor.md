# A lock monitor that counted detection time as a false lock

The first `logic` bench flagged a false lock at every reference edge at which
`lock` was high with the LO more than 1% off its target. In the case where the
oscillator stops while locked (model design set, `vco_stop_at` 26 us) it counted
29 such edges and failed, although `lock` fell 190 ns after the stop. That time
is the peak detector's fall delay in the model (50 ns), the synchronizer and the
logic's eight-cycle filter on `amp_ok`. The monitor read any detection time as a
false lock, and a frequency step in LOCKED would have failed it as well, since
a count window takes 1.9 us to end.

The monitor is now two checks. A rise of `lock` must find the LO within 0.2% of
its target, and once the LO is more than 1% off, `lock` may stay high for at
most 4 us, two count windows. The stopped oscillator passes both, and the logic's
planted fault, which lets lock rise on a drifting LO, still fails the first.
