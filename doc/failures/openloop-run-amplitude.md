# Open loop: run amplitude of the class-C core predicted low

With the limiter gone and the coil's centre tap on `vtank`, the `openloop` bench
predicts the run amplitude as the drive at which the corrected gain at the run bias
falls back through 0 dB ("Using large signal S-parameters to design low power
class-B and class-C CMOS cross-coupled voltage controlled oscillators",
Szczepkowski and Farrell, section 4A). It compares that with a transient of the
same core at the lock band, started at the start bias and stepped to the run bias
at 20 ns, measured once the amplitude has settled (200 ns later in these runs, 130 ns since).
The new note `openloop-run-level-settling.md` traces part of the cause to `vtank`. Both use the
`bias` cell, vctrl at vmid and the thin-oxide core frozen for the loop runs
(schematic, `signoff sim signoff/komtra.toml openloop --corner CORNER`).

| Corner | Lock band | Peak corrected gain at the run bias | Predicted (V) | Transient (V) | Error |
|---|---|---|---|---|---|
| tt_027C_1v80 | 6 | 1.88 dB at 0.33 V | 0.472 | 0.627 | 24.7% |
| ss_125C_1v71 | 5 | -1.40 dB | none | 0.550 | no figure |
| ff_n40C_1v89 | 8 | 4.07 dB at 0.24 V | 0.568 | 0.665 | 14.6% |

The open loop now reads low, where with the limiter it read high. At the slow
corner it finds no drive at which the run bias sustains an oscillation at all,
while the transient keeps running at 0.55 V, so the bench prints no
amplitude_error_pct there and the stretch row amplitude_prediction is not met at
any corner. The cause has not been traced. Two differences between the runs are
known and were not separated: the transient's run bias is still recovering from
the class-C step (in the `loop` run at typical the pair's gate bias was 7 mV above
its lock-window level 80 ns after the step), and in the open loop the
virtual-ground drain (tank_n) does not swing, so that device never reaches triode
at the bottom of the cycle as it does in the closed loop.
