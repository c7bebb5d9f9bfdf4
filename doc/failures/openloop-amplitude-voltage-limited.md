# Open-loop amplitude too high at the start bias

The open-loop bench predicts the steady-state amplitude as the drive at which the corrected gain falls to 0 dB ("Using large signal S-parameters to design low power class-B and class-C CMOS cross-coupled voltage controlled oscillators", Szczepkowski and Farrell, section 4A). On the schematic of `vco_core` at tt_027C_1v80 (band code 8, vctrl at vmid, start bias 0.7222·vdd) the run `signoff sim build/dev/openloop/dev.toml openloop --corner tt_027C_1v80` gave compression_amplitude_v = 2.39 V against transient_amplitude_v = 1.88 V from the closed core and coil, so amplitude_error_pct = 27 and the stretch row amplitude_prediction is missed.

The cause is that the core is voltage-limited at the start bias. In the closed loop tank_p swings down to about -0.1 V while XMP's gate is near its top, so XMP spends part of the cycle in triode, and that is what holds the amplitude. In the open loop each port is driven alone with the other one terminated in 50 ohm. When port 1 is driven, tank_p sits across that 50 ohm and hardly moves, so XMP never reaches triode and S21 keeps its gain to much larger drives. The level-1 cross-coupled case in the tests behaves the same way (2.47 V predicted, 1.68 V in its own transient). Driving port 2 harder, so that its voltage matches port 1's as in the closed loop, lowered |G| by only about 0.5 dB at 1.5 V of incident drive, far from the 4.6 dB still left there.

The paper's cores had only about 0.1 V of overdrive at the start bias, so their amplitude was set by the pair's current and not by the drain swing. No fix was found within the method. The bench still prints the figure, and the row stays a stretch row that is not met.
