# PLL top level

`komtra_pll` ties the analog blocks together. It is the level above the leaf cells and is not a cell of its own, so decks include it beside the cells (the closed-loop deck of the `loop` bench does). The control logic `komtra_ctrl` sits beside it and drives its control pins, and the IP's own pins (`rst_n`, the serial port, `lock` and `cal_fail`) belong to the logic, as the README lists them.

The reference pin goes through `refbuf` to the detector and to `refdiv2`, which makes the 75 MHz logic clock. The detector drives the pump, which charges the filter on `vctrl`. The oscillator core, with its coil on `vtank` from `bias`, is buffered by `cml2cmos` onto `lo`, and five TSPC stages divide `lo` by 32 back to the detector as `fb`. `fbdiv4` divides `fb` by four for the logic's band counter. `peakdet` watches the tank's amplitude and `vmon` watches `vctrl`.

| Instance | Cell | Role |
|---|---|---|
| `xbias` | `bias` | References, gate biases, `vtank`, windows |
| `xcore` | `vco_core` | Oscillator core (the drawn cell) |
| `xcoil` | `coil` | Tank coil, a pi model from `models/coil.spice` |
| `xpeak` | `peakdet` | Amplitude detector |
| `xbuf` | `cml2cmos` | LO buffer |
| `xdiv1`, `xdiv2` | `tspc_div2_fast` | First two divider stages |
| `xdiv3` to `xdiv5` | `tspc_div2` | Last three divider stages |
| `xref` | `refbuf` | Reference buffer and `ref_ok` |
| `xrdiv` | `refdiv2` | Logic clock |
| `xfdiv` | `fbdiv4` | Counter clock |
| `xpfd` | `pfd` | Phase-frequency detector and `late` |
| `xcp` | `cp` | Charge pump |
| `xlpf` | `lpf` | Loop filter |
| `xmon` | `vmon` | Window monitor |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `ref_in` | in | CMOS, 150 MHz | Reference pin of the IP |
| `lo` | out | CMOS, 4.8 GHz | LO and sampling clock, the IP's `lo` pin |
| `en` | in | CMOS | From the logic. Enables the bias, core, LO buffer, peak detector and window monitor |
| `sel_start` | in | CMOS | From the logic. High selects the start bias |
| `wide` | in | CMOS | From the logic. High selects the full vctrl window |
| `hold` | in | CMOS | From the logic. High ties `vctrl` to `vmid` |
| `cp_en` | in | CMOS | From the logic. Pump enable |
| `b0` to `b3` | in | CMOS | From the logic. Bank code, `b3` the most significant |
| `ref` | out | CMOS, 150 MHz | Squared reference, for observation |
| `ref_ok` | out | CMOS | To the logic. Reference present |
| `fb` | out | CMOS, 150 MHz | Divided LO, for observation |
| `late` | out | CMOS | To the logic. Phase error over about 0.5 ns |
| `amp_ok` | out | CMOS | To the logic. Tank amplitude present |
| `vc_lo`, `vc_hi` | out | CMOS | To the logic. `vctrl` below or above the selected window |
| `clk_logic` | out | CMOS, 75 MHz | To the logic. Logic clock |
| `clk_count` | out | CMOS, 37.5 MHz at lock | To the logic. Counter clock |
| `vctrl` | out | 0.45 V to vdd - 0.45 V in use | Control voltage, for observation |
| `tank_p`, `tank_n` | out | `vtank` ± the amplitude | Tank nodes, for observation |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

The pins marked for observation are brought out for the benches, and the logic uses none of them. `tank_p` and `tank_n` already carry `xcoil` inside, so nothing else is connected to them in a netlist. In the layout they are the drawn core's metal 5 ports, where the physical coil lands with its centre tap on `vtank`. The closed-loop deck puts 20 fF on `lo`, 50 fF on `clk_logic` and 30 fF on `clk_count` for the next stages outside, and drives `ref_in` through 50 ohm.

## Wiring

Only the leaf cells carry estimated wire loads, and this level adds one, 10 fF on `fb` for 100 um to the detector and the counter divider. The wire loads inside each cell are estimates at about 0.1 fF a micron, given in each block's note.

## Results

From the `loop` and `model` benches in the CI run of commit 10cb018, with the extracted core and every other block from its schematic. The `loop` bench runs the whole deck of the corner on transistors for 0.8 us from the preset band and `vctrl`, with 0.4 ns of phase error, in run mode.

| Row | Bench | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner | `loop` | >= 1 | 1 | 1 | 1 |
| static_phase_error | `loop` | <= 300 ps | 31.1 | 74.7 | 31.0 |
| power (typical) | `loop` | <= 36 mW | 12.3 | | |
| model_agreement (open) | `loop` | <= 20 % | 23.3 | 31.4 | 35.6 |
| loop_bandwidth | `model` | 4 to 6 MHz | 4.52 | 4.49 | 4.21 |
| phase_margin | `model` | >= 55 deg | 59.7 | 60.1 | 58.4 |
| cold_start | `model` | <= 20 us | 12.5 | 12.7 | 12.4 |
| jitter (estimate, 10 kHz to 40 MHz) | `noise` | <= 1.5 ps | 1.085 | | |

Over the last 32 reference cycles of the `loop` runs the offsets spread by 3.0, 2.8 and 3.1 ps and drift by -4.7, -4.8 and -3.9 ps at tt, ss and ff, and the loop draws 12.3, 10.6 and 14.1 mW in lock. The lock plot (`../plots/lock.png`) is from the `loop` run at typical of the same CI run.
