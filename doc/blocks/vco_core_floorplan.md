# Oscillator core floorplan

The core is drawn as one cell, `vco_core`, by `layout/vco_core.py` (klayout.db). The coil stays a pi model outside the cell, so the cell meets it at two tank ports on metal 5. Everything else in `analog/vco_core.spice` is drawn inside the cell, device for device. The cell is 195 um wide and about 192 um tall (37,445 um²).

![Layout of the core](../plots/vco_core_layout.png)

## Arrangement

The cell is mirrored about a vertical axis. Every device on the `tank_p` side has its twin on the `tank_n` side at the mirrored place, with the same wiring, so that the two tank nodes see the same capacitance. In the extracted netlist `tank_p` carries 196.71 fF and `tank_n` 196.75 fF.

The tank part fills the upper half of the cell. Each side has one column of MIMs under its own metal 5 bus, 10 um wide, with via 4 onto every top plate. From the top down:

| Band | In each side's column | On the axis | Outside the columns |
|---|---|---|---|
| Tank ports | `tank_p` (left) and `tank_n` (right) on metal 5 | `vss` on metal 4 | |
| Pair | DC block, `XCBN` under the `tank_n` bus on the left and `XCBP` under the `tank_p` bus on the right | `XMP` and `XMN` as mirror images, 30 fingers each, sources on a metal 4 strap up to the `vss` pin | gate resistors `XRBP`, `XRBN` |
| Varactors | coupling MIMs `XCVP1`, `XCVP2` and their twins | upper slice in one deep n-well with its p-well on `vctrl`, lower slice below it | gate resistors |
| Bank | bit 3 to bit 0 top plates | switches `XSi` and pull-downs `XDiP`, `XDiN` in one p-tap ring | dividers `XHi` in the resistor columns |
| Compensation | `XCCP`, `XCCN` | `XMCP`, `XMCN` (lvt, channels on `s_runb`) | `XRCP`, `XRCN` |

Each DC block sits under its own side's bus with its top plate on that side's node, so no bus runs over the other node. Its bottom plate reaches the far half's gates through a lead that crosses under the pair at right angles. Every tank-side MIM has its top plate (met4) on the tank node and its bottom plate (met3) on the inner node, so the larger parasitic of the bottom plate sits on the inner node.

The lower half holds the bias network. The decode and bias-select gates sit on the axis, pfets above and nfets below, with metal 3 tracks between them. Under them are the small MIMs (`XCSS`, `XCEN`, `XCSR`, `XCSRB` on the left, `XCB0` to `XCB3` on the right). The outer columns hold the tap decoupling, `XCDH` and `XCDL` as four 30 um MIMs each (the kit generator's largest), and the compensation gate level (`XCG`, with `XRG1` and `XRG2` beside it). The varactor ladder `XRL1` to `XRL4` runs in two rows along the foot, joined end to end. `XRL1`, `XRL2` and `XRL3` run left to right along the upper row, and `XRL4` runs back along the lower row from the end of `XRL3`, because at 113 um it alone takes most of the cell's width.

## Wells and taps

Every nfet except the upper varactor slice sits in the substrate on `vss`, with p-tap rings around the pair, the bank, the compensation and every logic group, joined by a metal 1 `vss` spine on each side. The pfets of the decode and select gates share one n-well on `vdd`. The upper varactor slice (`XVP1`, `XVN1`) has its body on `vctrl`, so it sits in a p-well isolated by deep n-well, with a p+ tap ring on `vctrl` inside and the n-well ring on `vdd`. There is one ground net, `vss`, and no second substrate tap.

## Ports

The control lines enter at the foot of the cell near the axis and branch as mirror images, so they load both tank nodes alike. Every port is a label on metal in the top cell.

| Port | Layer | Edge |
|---|---|---|
| `tank_p`, `tank_n` | met5 | top, one over each column |
| `vss` | met4 | top, on the axis, where the pair's source strap meets the ring |
| `vctrl`, `vvar` | met3 | foot, on and beside the axis |
| `vb_start`, `vb_run`, `sel_start`, `en`, `b0` to `b3` | met2 | foot |
| `vdd` | met1 | foot |

A met1 `vss` ring on a p-tap runs all round, with a `vdd` ring outside it on the left, bottom and right, and metal 4 straps over both.

## Ladder width

The ladder resistors are res_high_po 1.41 um wide, one of the widths of the kit's resistor generator (0.35, 0.69, 1.41, 2.85 and 5.73 um in the kit's Magic generator, `sky130_fd_pr__res_high_po_*_defaults`). They were first drawn 1 um wide, which no generator draws. At 27 °C the kit's model gives 230.3 ohm per um of body and 278 ohm of heads at this width, from its 325 ohm/sq over an effective width of 1.409 um and its head term, and the lengths in `analog/vco_core.spice` and `layout/vco_core.py` follow from those two numbers. Magic extracts the resistors as `sky130_fd_pr__res_high_po_1p41`, which the kit defines as the same model at w = 1.41.

| Resistor | Length at 1 um | Length at 1.41 um | Value at 1 um | Value at 1.41 um |
|---|---|---|---|---|
| `XRL1` | 5.06 um | 7.585 um | 2023.3 ohm | 2024.8 ohm |
| `XRL2` | 27.215 um | 38.85 um | 9219.9 ohm | 9225.3 ohm |
| `XRL3` | 21.675 um | 31.035 um | 7420.3 ohm | 7425.5 ohm |
| `XRL4` | 79.83 um | 113.1 um | 26310.7 ohm | 26325.6 ohm |

Values are from ngspice at tt and 27 °C on the drawn lengths (run `layout-ladder-r`, model only). Every resistor moves by the same 0.06%, so the taps keep their shares. In the same run the 5 nm grid of the lengths moves `var_high` by 8 uV and `var_low` by 29 uV at 27 °C, and both by 0.13 mV at 125 °C, since the heads have no temperature coefficient in the model and are a smaller share of each resistor at the wider width.

`signoff run signoff/vco_core.toml` passes on the new ladder, and the fault `bank_switch_gate_open` is still caught by lvs. In that run the wiring is 2235.1 fF (2234.8 fF before), and the tank nodes still carry 196.71 and 196.75 fF. The `vco` bench at tt on the extracted core moves only in the fourth or fifth digit (runs `layout-vco-tt-before` and `layout-vco-tt` of `signoff sim signoff/komtra.toml vco --corner tt_027C_1v80`):

| Figure | 1 um ladder | 1.41 um ladder |
|---|---|---|
| fmin_ghz | 4.26928 | 4.26928 |
| fmax_ghz | 5.12163 | 5.12162 |
| overlap_pct | 76.282 | 76.285 |
| kvco_mhz_per_v | 268.79 | 268.73 |
| kvco_spread_pct | 4.0867 | 4.0874 |
| classc_shift_pct | 0.15093 | 0.1509 |
| fine_range_pct | 5.1789 | 5.1785 |
| amplitude_run_v | 0.61777 | 0.61777 |
| peak_thin_oxide_v | 2.0674 | 2.0675 |
| core_power_mw | 2.2959 | 2.2958 |
| run_bias_margin_mv | 51.661 | 51.661 |

At ss_125C_1v71 the bench on the new ladder (run `layout-vco-ss`) reads the figures of the README's CI run to their printed digits.

## Current density

Sign-off has no electromigration check, so `layout/em_check.py` (`make em`) stands in for it. It reads the GDS with klayout.db, traces the nets from diffusion to metal 5 and follows the pair's high-current paths: each tank pin down its metal 5 bus, through via4 onto the metal 4 collector and down every drain stack, and the sources up their stacks to the metal 4 strap and the `vss` pin. It counts the cuts of the weakest drain and source stack, takes the narrowest width of each metal on the path in any direction, and judges them against the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`, the DCCURRENTDENSITY AVERAGE and ACCURRENTDENSITY RMS lines of each layer section, given for a 90 °C junction). As in the layout review, those figures are halved for 125 °C. Cuts are judged on the average current and metals on the average and the rms. The LEF gives no figure for licon, li1 or peak current, so those are printed and not judged. The check fails when a path is over its limit or cannot be found.

The currents come from copies of the `vco` bench's locked and boost decks at ss_125C_1v71 on the extracted core, with a 0 V source in the pair's drains and at each tank pin (run `layout-em-sshot`, from the decks of run `layout-vco-ss`). Each figure is the largest over 3 ns windows in that mode, a device.

| Mode | Drain average | Drain rms | Drain peak | Tank pin rms | Tank pin peak |
|---|---|---|---|---|---|
| Run | 1.83 mA | 3.45 mA | 8.34 mA | 14.6 mA | 22.5 mA |
| Boost | 3.15 mA | 6.03 mA | 15.0 mA | 17.4 mA | 27.5 mA |

Every item passes with boost's currents. Each drain stack carries two fingers, 0.21 mA on average, and so does each source strip between two fingers.

| Item | Drawn | Limit at 125 °C | Current | Share |
|---|---|---|---|---|
| Source stack, via2 and via3 | 1 cut a strip | 0.24 mA | 0.21 mA | 88% |
| Source stack, via1 | 2 cuts a strip | 0.29 mA | 0.21 mA | 72% |
| Drain and source strips, met1, average | 0.23 um | 0.32 mA | 0.21 mA | 65% |
| Drain stack, via2 and via3 | 3 cuts a strip | 0.72 mA | 0.21 mA | 29% |
| Collector, met4, average | 3.05 um | 10.4 mA | 3.15 mA | 30% |
| Bus onto the collector, via4 | 39 cuts | 48.6 mA | 3.15 mA | 6% |
| Bus, met5, rms | 10 um | 112 mA | 17.4 mA | 16% |
| Source strap, met4, average | 27 um wide, taken at its 8.2 um height | 27.9 mA | 6.30 mA | 23% |

A device has 195 mcon, 75 via1 and 45 via2 and via3 cuts on its drains, against the 17, 21 and 13 that the review asked. The source stacks, with one via2 and one via3 a strip, are the item to watch if the boost current grows. The fast process at 125 °C has not been run for currents.

## Extraction

The cell is extracted for capacitance only (2.23 pF of wiring in all, `vco_core.wiring_fF` of `signoff run signoff/vco_core.toml`). The extracted netlist takes the schematic's port order and net names, and it stands in for the schematic in every bench and in the closed loop.
