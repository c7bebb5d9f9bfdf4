# Open-loop amplitude too high

The open-loop bench predicts the steady-state amplitude as the drive at which the corrected gain falls to 0 dB at its zero-phase frequency ("Using large signal S-parameters to design low power class-B and class-C CMOS cross-coupled voltage controlled oscillators", Szczepkowski and Farrell, section 4A). It overestimates the amplitude of our core at the start bias (band code 8, vctrl at vmid, vb_start at 0.7222·vdd). All figures are from the schematic, with the run `signoff sim build/dev/openloop/dev.toml openloop --corner CORNER`.

| Core version | Corner | Predicted (V, single-ended) | Transient (V) | Error |
|---|---|---|---|---|
| Pair only, 120 um a side | tt_027C_1v80 | 2.39 | 1.88 | 27% |
| Pair 150 um a side, pfet limiter across the tank | tt_027C_1v80 | 1.15 | 0.84 | 36% |
| Same | ss_125C_1v71 | 0.78 | 0.62 | 25% |
| Same | ff_n40C_1v89 | 1.47 | 1.04 | 42% |

The cause is that whatever holds the amplitude sits on port 2. Without the limiter the pair is voltage-limited, because at the bottom of the swing XMP's drain falls below its gate by more than a threshold and XMP enters triode. With the limiter, the diode-connected pfets across tank_p and tank_n clip the swing. In the open loop each port is driven alone while the other is terminated in 50 ohm. When port 1 is driven, tank_p sits across that 50 ohm and hardly moves, so neither triode nor the limiter acts on S21. They act only on S22 and S12, and the Randall-Hock correction, being linear, does not carry that into the gain. The paper reports the same kind of error for varactors placed at port 2 (section 4B). The level-1 cross-coupled case in the tests shows it too (2.47 V predicted, 1.68 V in its own transient). Driving port 2 harder, so that its voltage matched port 1's as in the closed loop, lowered |G| by only about 0.5 dB at 1.5 V of incident drive on the first core, far from the 4.6 dB still left there.

No fix was found within the method. Putting the tank on port 1 would need the cut between XMP's drain and tank_p, and XMP's drain would then need an RF choke for its DC current that also loads port 2. That was not tried. The bench still prints the figure, and the stretch row amplitude_prediction is not met.
