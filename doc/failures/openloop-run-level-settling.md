# Open loop: run levels read before the tank supply has recovered

The `openloop` bench reads the run amplitude from the corrected gain at the run bias,
measured level by level with 30 settling periods and 10 measured periods per
transient. Cutting the settling to 10 periods to save time moved |G| at the lock
band by 2 to 3% (1.032 instead of 0.998 at 0.5 V incident, typical corner), which
showed that the run levels are not settled at 30 periods either.

The cause is `vtank`. A large drive draws current from the coil's centre tap, and the
regulator in `bias` answers slowly. In a transient of the open loop at typical, code 6,
4.99 GHz and 0.25 V incident on port 1, the period mean of `vtank` went as follows
(schematic, the bench's own deck with more nodes saved, on the header and cells of a
`signoff sim signoff/komtra.toml openloop --corner tt_027C_1v80` run).

| Period | 1 | 51 | 101 | 151 | 301 | 451 | 551 |
|---|---|---|---|---|---|---|---|
| `vtank` (V) | 0.591 | 0.466 | 0.509 | 0.558 | 0.604 | 0.597 | 0.596 |

With port 2 driven it looks much the same. The gates of the pair dip by about 50 mV
and overshoot by about 20 mV on the way back. The whole compression at typical was
then run with other settling lengths through `compression()` in `komtra/openloop.py`,
on the same files (lock band 6, starting at the transient's 4.891 GHz, 50 steps a
period, 100 for the 10-period row).

| Settling periods | Corrected gain at 0.25 V | Corrected gain at 0.5 V | Predicted amplitude (V) | Error against the 0.627 V transient |
|---|---|---|---|---|
| 10 | 1.207 | 1.032 | 0.484 | 22.8% |
| 30 (the bench) | 1.200 | 0.999 | 0.472 | 24.7% |
| 60 | 1.455 | 1.193 | 0.534 | 14.8% |
| 120 | 1.952 | 1.758 | 0.682 | 8.8% |
| 450 | 1.812 | 2.155 | 0.893 | 42.5% |

The 24.7% of the stretch row amplitude_prediction is therefore read while the supply
is still sagging, and a longer run does not bring the prediction closer. At 120 periods
it happens to come within 10% of the transient while the supply is recovering. Whether
450 periods is settled at the higher levels (up to 0.93 V incident) was not checked,
and the slow corner, which finds no compression point at 30 periods, was not rerun.

The settling check in `measure()` did not catch this. It compares the port
fundamentals between the two halves of the measured window and allows 2%. At 0.25 V
and 0.5 V it read 0.35% and 0.52%, while |G| over periods 37 to 40 differed from |G|
over periods 31 to 40 by 1.4%. The corrected gain is far more sensitive than the port
voltages, and a drift that slow hardly shows within five periods.

Nothing was changed about it, since the row's figure would change. The bench keeps its
30 settling periods on the run levels (now with 50 steps a period instead of 100,
which moved the predicted amplitude by under 0.1%). Reading the levels after the
supply has recovered takes about 450 periods a run, which cost 1075 s of CPU for the
compression alone at typical, against about 80 s now. A settling check on the corrected
gain itself, across windows some tens of periods apart, was not tried.
