# Open loop: run amplitude read at the closed loop's own waveforms

The `openloop` bench predicts the run amplitude of the core at the lock band from the
large-signal loop gain at the run bias, and compares it with a transient of the closed
core, started at the start bias and stepped to the run bias (stretch row
amplitude_prediction, at most 10%). Until this change the prediction was the drive at
which the Randall-Hock corrected gain, from large-signal S-parameters with one port driven
at a time, fell back through 0 dB ("Using large signal S-parameters to design low power
class-B and class-C CMOS cross-coupled voltage controlled oscillators", Szczepkowski and
Farrell, section 4A). The CI run of commit 10cb018 read 19.9, 22.7 and 11.7% at tt, ss and
ff, always low. Every figure in this note is from the extracted core with the bias cell as
schematic, from `signoff sim signoff/komtra.toml openloop --corner CORNER --out build/dev/RUN`
or from scratch decks built on the header and cells of those runs.

## Cause

In run mode the core is voltage limited. Each tank node swings from about vss to twice
`vtank`, and a pair device conducts while its gate is at the top of its swing and its
drain at the bottom, in triode. In the closed transient at tt (run `amp-before`) the tank
nodes swing from -0.004 to 1.240 V around `vtank` = 0.609 V, and the gates swing 0.512 V
around 0.657 V. The S-parameter runs broke this in two ways.

The tank supply collapsed. Each run starts from the operating point with the pair idle,
and the drive steps the core's load on `vtank` from almost nothing to a few mA at once.
The regulator takes a few hundred periods to answer, and the levels were read after 30.
The bench's own deck at its last bisection level, with more nodes saved, gives the
following (mean over periods 20 to 30 at tt and 30 to 40 at ss and ff).

| Corner | Incident (V) | `vtank` closed (V) | `vtank`, port 1 driven (V) | `vtank`, port 2 driven (V) | `gn` mean closed (V) | `gn` mean, port 1 driven (V) |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0.526 | 0.609 | 0.298 | 0.428 | 0.657 | 0.479 |
| ss_125C_1v71 | 0.526 | 0.671 | 0.313 | 0.472 | 0.597 | 0.392 |
| ff_n40C_1v89 | 0.582 | 0.573 | 0.350 | 0.448 | 0.670 | 0.608 |

At tt, |G| over periods 0 to 10, 10 to 20 and 20 to 30 read 1.218, 1.057 and 1.007, so it
was falling with the supply when it was read.

The waveforms were also wrong once the supply had recovered. With port 1 driven, port 2
sits across 50 ohm, and at tt |V2| was 0.18 V against 0.98 V on |V1|. The driven device's
drain hardly moves while its gate swings, so it never reaches triode and the large-signal
gain is not the closed loop's. `openloop-run-level-settling.md` let the same method settle
for 450 periods on the schematic core and got 0.893 V against 0.627 V, 42.5% high, and
`openloop-amplitude-voltage-limited.md` found it high on the core with the limiter. The
low figure of the CI run is therefore a sagging supply read by a method that reads high
once settled.

## Change

The small-signal runs are untouched. The run levels are now measured by injection
(`inject()` and `injected_compression()` in `komtra/openloop.py`). Port 1 is driven behind
50 ohm as before, and port 2 has no source. Instead a current-controlled current source
draws from `tank_p` exactly the current that port 1's source delivers into `loop_in` and
returns it to `tank_n`, which is the current the wire between the ports carries when they
are joined. The tank then carries its real load, and where V2 = V1 the deck is the closed
oscillator. The gain read is V2 / V1. For a linear two-port this is
-(Y11 + Y21) / (Y12 + Y22), which is 1 exactly where the corrected gain is 1 (both reduce
to Y11 + Y12 + Y21 + Y22 = 0), so the amplitude is still read at the 0 dB point of the
loop, now with the pair on the closed loop's waveforms. Away from 1 the two gains differ,
so run_peak_gain_db is now the largest |V2 / V1| over the coarse levels.

The supply is handled in two ways. Each level holds on `vtank` at the operating point the
DC current that the level before drew through the coil (read from the coil's inductor
currents), and releases it over the first two periods. Each run is 200 + 10 periods, and
the two rows around the crossing must agree within 1% with the same 10 periods read 50
periods earlier, or be measured again with their own load held. Scratch runs at 0.66 V
incident show what the held load buys.

| Corner | Load held | Periods | \|V2 / V1\| | `vtank` (V) |
|---|---|---|---|---|
| tt_027C_1v80 | none | 20 to 30 | 0.775 | 0.465 |
| tt_027C_1v80 | none | 390 to 400 | 0.990 | 0.609 |
| tt_027C_1v80 | 3.8 mA | 290 to 300 | 0.989 | 0.609 |
| ss_125C_1v71 | none | 890 to 900 | 0.997 | 0.671 |
| ss_125C_1v71 | 3.5 mA | 290 to 300 | 0.996 | 0.672 |

Each level measures two frequencies 1% either side of a centre and takes 1/G as linear in
frequency, as the tank's admittance is, to find the zero phase and |G| there. The zero
phase moves by several percent over the coarse levels (4.93 to 5.13 GHz and back to
4.76 GHz at tt). Read 2.2 steps outside the pair, |G| came out 2% low and the amplitude
0.621 V at tt (run `amp-after-tt3`), so the probes inside the bracket start at the
frequency interpolated between its ends, and a bracket row whose zero phase lies more than
one step outside the pair is measured again around it. Two false-position steps in log
amplitude, each kept in the middle half of the bracket, narrow it before the log-linear
reading. The bench writes every level to `run/levels.txt` in its run folder.

The tests in `tests/test_openloop.py` check the injected gain of the RLC two-port against
its admittance, the zero phase found from beside f0, the tanh two-port against its
describing function, a supply that sags under the drive with and without the held load,
and the refusal of a drifting gain and of ports on two references. The level-1
cross-coupled core of the tests now comes within 0.3% of its own transient (1.681 against
1.677 V), where the S-parameter compression gives 2.464 V.

## Figures

Runs `amp-before`, `amp-before-ss` and `amp-before-ff` are the bench as it was at commit
ce146c2, and `amp-final2-tt`, `amp-final2-ss` and `amp-final2-ff` the bench with this
change. The extracted core netlist was the same in all six (the layout script was the
same file, and `build/gds/vco_core.gds` was redrawn in between without a change to the
extraction). Every small-signal figure (gain_margin_code*, zero_phase_code*,
loaded_q_code*, gain_margin_db and gain_margin_worst_code) printed the same before and
after at each corner.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| gain_margin_db | 12.161 | 12.161 | 9.738 | 9.738 | 10.182 | 10.182 |
| transient_amplitude_run_v | 0.6311 | 0.6311 | 0.6352 | 0.6352 | 0.6270 | 0.6270 |
| transient_frequency_run_ghz | 4.8579 | 4.8579 | 4.9004 | 4.9004 | 4.8623 | 4.8623 |
| compression_amplitude_run_v | 0.5058 | 0.6385 | 0.4913 | 0.6425 | 0.5538 | 0.6334 |
| compression_zero_phase_run_ghz | 4.8675 | 4.8509 | 4.8668 | 4.8916 | 5.0092 | 4.8613 |
| run_peak_gain_db | 2.050 | 4.614 | 0.410 | 1.113 | 4.130 | 6.072 |
| run_peak_gain_amplitude_v | 0.2315 | 0.2566 | 0.4642 | 0.4949 | 0.2339 | 0.1033 |
| amplitude_error_pct | 19.86 | 1.18 | 22.66 | 1.15 | 11.67 | 1.02 |
| small_signal_cpu_s | 117.2 | 107.4 | 133.1 | 107.4 | 109.3 | 105.0 |
| amplitude_cpu_s | 221.9 | 380.8 | 212.0 | 475.4 | 204.9 | 383.2 |

As a check on the bench's short runs, scratch runs held each level for 400 periods with
3.6 mA held and the pair centred on the transient's frequency. Read the same way, they
cross 1 at 0.635, 0.641 and 0.633 V at tt, ss and ff, within 0.6% of the bench.

## What is left

The prediction is now 1.0 to 1.2% high at every corner, and the change is kept. The drive
on `loop_in` is a pure sine behind 50 ohm, while `tank_p` in the closed loop carries some
harmonics (second and third harmonic of 0.010 and 0.024 V at tt, 0.032 and 0.029 V at ff,
on about 0.63 V), which may account for the rest. That was not separated.

The run levels cost about 160 to 260 CPU-seconds more a corner (about 10 core-minutes for
the three corners of a CI run), mostly because each run now settles for 200 periods where
the S-parameter runs settled for 30. The slow corner is the dearest, since its regulator
answers slowest and one bracket row was measured again there.

The CI run of commit 27827f0 carried the method and read 1.18, 1.15 and 1.02% at tt, ss and
ff, so the stretch row is met there. Its open-loop amplitude runs took 833, 1144 and 789
CPU-seconds (`amplitude_cpu_s`) on a loaded machine that ran slower than the one above.
