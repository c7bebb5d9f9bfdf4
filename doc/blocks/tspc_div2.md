# TSPC divider stages

The feedback divider is five true single-phase clock (TSPC) divide-by-2 stages in ripple, from `lo` at 4.8 GHz down to `fb` at 150 MHz. The first two stages, at 4.8 and 2.4 GHz, are the cell `tspc_div2_fast`, and the last three are `tspc_div2`. Both cells have the same circuit. An input p-latch is transparent while `clk` is low, a precharged stage evaluates while `clk` is high, and an output n-latch holds `qb` while `clk` is low. `qb` feeds back into the input latch, and an inverter drives `q` to the next stage.

```
clk   _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
q     _/‾‾‾\___/‾‾‾\___/‾‾‾\___
```

| Stage | Cell | Input | Output |
|---|---|---|---|
| `xdiv1` | `tspc_div2_fast` | `lo`, 4.8 GHz | 2.4 GHz |
| `xdiv2` | `tspc_div2_fast` | 2.4 GHz | 1.2 GHz |
| `xdiv3` | `tspc_div2` | 1.2 GHz | 600 MHz |
| `xdiv4` | `tspc_div2` | 600 MHz | 300 MHz |
| `xdiv5` | `tspc_div2` | 300 MHz | `fb`, 150 MHz |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `clk` | in | CMOS | Input clock |
| `q` | out | CMOS, half of `clk` | Output to the next stage, or to `pfd` and `fbdiv4` after the last |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

`tspc_div2` uses standard-threshold devices of 1 um or less, with 1.5 um pfets in the input latch. The `qb` nfet of the input latch is kept small (0.6 um) for a light load on `qb`.

The first stage sets the divider's top frequency, and the slow corners at -40 °C set the first stage. In the standard cell it dropped edges above 5.5 GHz at ss_125C_1v71 (scratch run `sweep_tspc`), and widening its input latch made that worse, since `qb` then carries more gate (`../failures/div-tspc-slow-corner.md`). `tspc_div2_fast` therefore has nfet_01v8_lvt throughout, and its sizes come from a random search with a fixed seed over this cell and the buffer's converter together, judged on the worst of three slow cases (ss at 125 °C and at -40 °C, both at 1.71 V, and ss at 125 °C with low passives, scratch runs `es1`, `es2` and `es3`). At ss and -40 °C the ss pfet gives about a third of the nfet's current per micron, and the precharge of `n2` in the short clock-low phase was what failed. The search settled on a wide precharge pfet (1.8 um) and a wide pull-up on `qb` (2.7 um), a `lo` with a duty cycle of 44 to 48% from the buffer's stronger nfet, and an output inverter with a weak pfet, so that the next stage also sees a short high phase. These sizes belong together with the buffer's, so a change to either needs the divider bench at the slow crossings again.

At ss and -40 °C and 6 GHz the first stage needs about 3 ns from its operating point before it divides cleanly, so the divider testbench starts counting at 4 ns. In the chip the divider runs long before the logic's first count window.

The wire loads are estimates at 0.1 fF a micron, about 4 um on `n1` and on `n2` and 6 um on `qb`.

## Results

The `divider` bench drives `cml2cmos` and the five stages from a tank swinging around `vtank`. It climbs in frequency at the smallest run amplitude until a point miscounts, and checks every start state. From the CI run of commit 10cb018 (schematic):

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| divider_top | >= 6.3 GHz | 8.31 | 6.69 | 10.25 |
| divider_start_states | 0 failing | 0 | 0 | 0 |

The crossing runs of the `divider` bench outside CI (schematic) divided up to 6.63 GHz at the slow corner and -40 °C and to 8.63 GHz at the fast corner, 125 °C and 1.71 V, with no failing start state. The `noise` bench of the CI run puts an estimated 76 fs of jitter on the divider.
