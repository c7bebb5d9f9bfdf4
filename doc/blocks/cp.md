# Charge pump

`cp` is a single-ended current-steering pump of 0.44 mA. An nfet tail and a pfet tail, both mirrored from the 20 uA of `icp_ref`, run all the time. The detector's outputs steer each tail either into `vctrl` or into a dump node that sits near `vmid`, so a pulse only moves the path of a current that is already flowing. The pump is on while `en` and `ref_ok` are both high. `hold` ties `vctrl` to `vmid` through a transmission gate of about 2 kohm, which the logic uses while the bias comes up and during the band search.

| `en` and `ref_ok` | `up` | `dn` | Current into `vctrl` |
|---|---|---|---|
| low | any | any | none, both tails go to the dump node |
| high | 0 | 0 | none, both tails go to the dump node |
| high | 1 | 0 | +0.44 mA |
| high | 0 | 1 | -0.44 mA |
| high | 1 | 1 | the tails' mismatch, for the detector's reset pulse |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `up`, `upb` | in | CMOS | Up pulse from `pfd` and its complement |
| `dn`, `dnb` | in | CMOS | Down pulse and its complement |
| `en` | in | CMOS | Pump enable, `cp_en` of the logic |
| `ref_ok` | in | CMOS | Reference present. Low turns the pump off without the logic clock |
| `hold` | in | CMOS | High ties `vctrl` to `vmid` |
| `icp_ref` | in | 20 uA into the diode | Reference current from `bias` |
| `vmid` | in | vdd/2 | Dump and hold level from `bias` |
| `vctrl` | out | 0.45 V to vdd - 0.45 V in use | Control voltage, loaded by `lpf`, the core's varactors and `vmon` |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

The tails are arrays of one unit each, an nfet of 4/2 um and a pfet of 8/1 um, at the same overdrive of about 0.18 V. The long channels keep the two currents within a few percent of each other over the window. The first pump used units of 2/1 and 4/0.5 um, and its currents drifted 6% apart at mid-rail and 11% at the top of the window at the fast corner (scratch run `sweep`, `../failures/pump-current-mismatch.md`). The reference diode is two units, so the nfet tail's 44 units give 0.44 mA. The pfet side has 45 units, because its diode sits at a higher source-drain voltage than the tail does at mid-rail, and that costs the tail about 2.5% of current. The arrays share diffusions in one row, so each unit's `ad` and `as` are its share of the row's drain and source. Note that the `m` on these instances is what multiplies them. The kit's `mult` reaches only its mismatch terms (`../failures/bias-kit-mult.md`).

Both bias lines stay biased while the pump is disabled. Each carries about 3 pF of tail gate, and the 20 uA reference would need some 100 ns to slew it. The first pump cut its bias lines to switch off, and its up current was still zero 30 ns after `en` rose (scratch run `en_old`, `../failures/pump-bias-lines-collapse.md`). Now two switches send both tail currents to the dump node while the pump is off, which keeps the tails in saturation, and a series switch between each tail and its steering pair opens the pair. A 0.45 pF MIM on each bias line takes the kicks of the switching.

The series enable switches (pfet 16 um, nfet 8 um) drop about 0.15 V and 90 mV at 0.4 mA. With them in the path, the up current falls by about 2% at the top of the full window and the dn current by about 2.5% at its bottom (tt_027C_1v80). We tried them at 48 um and 16 um, which halved that loss (scratch run `wide/cur`) but moved the balance points at the ends of the inner window past the 100 ps design target at ss_125C_1v71 (scratch runs `s10` against `s8`), because their larger junctions trade charge with `vctrl` (`../failures/pump-wide-enable-switches.md`). They must not be widened.

The dn steering pair (nfet 6 um) is the load that the detector's output stage is sized for. The up pair (pfet 36 um in 12 fingers) is three times wider. At 12 um the up switch dropped about 0.4 V, and at the top of the window at the slow corner and -40 °C the pfet tail kept only 0.12 V and the up current fell 13% short of the dn current. At 36 um the tail keeps 0.20 V there, and the two currents stay within 5% of each other over the full window at every corner and at -40 °C (scratch sweeps in `../failures/pump-full-window-match.md`). Each dummy matches its pair. At 0.4 mA the up switch now drops about 0.23 V and the dn switch about 0.24 V at mid-rail.

The wide up pair triples the load on the detector's up outputs. Their edges are slower than the dn outputs', and `upb` falls about 23 ps after `dn` rises at tt_027C_1v80. The net charge still balances, but the two pulses no longer cancel at 150 MHz, which costs 8 to 10 dB of reference spur at the three corners. At -40 °C, where the currents now match better, the spur improved by 10 dB. We left the detector's output stage as it is, because widening it for the new load pushed the balance at the low end of the inner window past 100 ps at ss_125C_1v71 (same note).

The dump node goes to `vmid` through 2.3 kohm of res_high_po, with 1 pF on it. The two steered currents cancel while both go to the dump, so only their mismatch reaches `vmid`, and the resistor keeps the switching off `vmid`. The hold gate (nfet 4 um, pfet 8 um) is about 2 kohm at mid-rail, and its pfet carries the top of the window.

The wire loads are estimates at 0.1 fF a micron: 30 um from each tail to its switches, 10 um from each enable switch to its pair, 30 um on the dump node and 100 um from `vctrl` to the filter.

## Results

From the `pump` bench in the CI run of commit 10cb018. The pump and detector are schematics, and the core's `vctrl` pin is the extracted core's.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| ref_spur | <= -42 dBc | -69.4 | -66.8 | -71.9 |
| pump_enable_current | <= 5 % | 1.34 | 1.06 | 1.41 |
| ref_spur_mismatch (10 samples, worst) | <= -42 dBc | -63.1 | | |
| static_phase_error_mismatch (10 samples, worst) | <= 300 ps | 89.8 | | |

At the crossings, outside CI, the `pump` runs `x-pump-*` (extracted core with the compensation at 59 um) gave a static phase error of 106.2 ps and a spur of -58.1 dBc at the slow corner and -40 °C, with no mismatch samples, and 78.9 ps and -63.0 dBc at the fast corner, 125 °C and 1.71 V. The `noise` bench of the same CI run puts 737 fs of the estimated 1085 fs of jitter on the pump (estimate, extracted core).

The fault `pump_tail_count` types the pfet tail as 15 units. In the same CI run `ref_spur` then read -32.9 to -29.8 dBc. That fault patch keeps the comment lines around the tails as they stand, so they should be edited only together with `tests/faults/pump.patch`.
