# Window monitor

`vmon` tells the logic whether `vctrl` has left a window. Two comparators compare a filtered copy of `vctrl` with the levels `vwin_hi` and `vwin_lo` from `bias`. The upper one has an nmos input pair and the lower one a pmos pair, so each pair works at a comfortable common mode near its own threshold. Both are two-stage comparators with no hysteresis, and both see `vctrl` through a 100 kohm, 1 pF low-pass (1.6 MHz). The flags are gated with `en`.

| `en` | Filtered `vctrl` | `vc_lo` | `vc_hi` |
|---|---|---|---|
| 0 | any | 0 | 0 |
| 1 | below `vwin_lo` | 1 | 0 |
| 1 | between the levels | 0 | 0 |
| 1 | above `vwin_hi` | 0 | 1 |

The levels come from `bias`, which switches them with `wide`. Both windows follow vdd - 0.9 V. The logic uses the inner window to choose the band in CLOSE and STEP, and the full window in LOCKED.

| `wide` | `vwin_lo` | `vwin_hi` | At 1.8 V |
|---|---|---|---|
| 0 (inner) | vmid - 0.35 (vdd - 0.9) | vmid + 0.35 (vdd - 0.9) | 0.585 V and 1.215 V |
| 1 (full) | 0.45 V | vdd - 0.45 V | 0.45 V and 1.35 V |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vctrl` | in | 0 to vdd | Control voltage |
| `vwin_lo`, `vwin_hi` | in | see above | Window levels from `bias` |
| `en` | in | CMOS | Enable. The flags are low while it is low |
| `vc_lo`, `vc_hi` | out | CMOS | `vctrl` below or above the window |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

A 280 kohm res_high_po into a diode of four 1 um fingers sets about 4.5 uA, so each 1 um unit carries a little over 1 uA. Each comparator has a two-unit tail (2 uA) and an input pair of 8/1 um for low offset, and its second stage runs at twice the load's current on twice its width. The ratios are set by width and finger count. A kit transistor's `mult` reaches only its mismatch terms, so it cannot be used for them (`../failures/mon-kit-multiplier.md`).

The low-pass is there because the comparators have no hysteresis. With 5 mV of 150 MHz ripple on `vctrl` and `vctrl` resting on a window level, `vc_hi` followed the ripple and toggled several times at each crossing at ff_n40C_1v89 (`../failures/mon-vmon-ripple-chatter.md`). The pole at 1.6 MHz takes the ripple down by about 40 dB. Its lag of about 100 ns is small against a count window of 1.7 us, but it adds about 2 mV to each trip on the testbench's 20 mV/us ramp.

While disabled, both stages of each comparator are held off (`h1` at vdd and `h2` low, `l1` low and `l2` at vdd), so that no second-stage gate floats against a held output. The first monitor left those gates floating and drew 11 uA with `en` low (scratch run `vm1`, `../failures/mon-vmon-disabled-current.md`).

The wire loads are estimates at 0.1 fF a micron: 30 um from the pump node, 20 um to both pairs, 20 um from `bias` for each level and 30 um toward the logic for each flag.

## Results

The `monitors` bench drives `vmon` from the `bias` cell's taps in both settings of `wide`, so its row covers the taps and the comparators together. From the CI run of commit 10cb018 (schematic):

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| window_threshold_error | <= 20 mV | 5.7 | 10.7 | 7.4 |

The crossing runs of the `monitors` bench outside CI (schematic) gave a window error of 13.6 mV at the slow corner and -40 °C and 13.3 mV at the fast corner, 125 °C and 1.71 V.
