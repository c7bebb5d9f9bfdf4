# Serial reads shifted by a bit at 10 MHz

The first serial port moved `sdo` to its next bit at each fall of `sclk`. In the
`logic` bench's cold start in run (model design set) the BAND register read 7
while `band` was 5, although MODE and STATUS read back correctly in the same run.
`sclk` reaches the logic through a two-flop synchronizer and an edge detector,
and `sdo` was registered once more, so a bit changed 40 to 67 ns after the fall.
At 10 MHz the host samples 50 ns after the fall, so some bits were taken before
they had moved, depending on the phase of `sclk` against the logic clock.

The port now moves `sdo` three to four logic cycles (40 to 53 ns) after each rise of `sclk`,
once the host has taken the bit. A bit is then stable from about 53 ns after one
rise until at least 40 ns after the next, and every register reads back in every
case of the bench.
