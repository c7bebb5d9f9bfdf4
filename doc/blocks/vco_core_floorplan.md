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

The lower half holds the bias network. The decode and bias-select gates sit on the axis, pfets above and nfets below, with metal 3 tracks between them. Under them are the small MIMs (`XCSS`, `XCEN`, `XCSR`, `XCSRB` on the left, `XCB0` to `XCB3` on the right). The outer columns hold the tap decoupling, `XCDH` and `XCDL` as four 30 um MIMs each (the kit generator's largest), and the compensation gate level (`XCG`, with `XRG1` and `XRG2` beside it). The varactor ladder `XRL1` to `XRL4` runs in two rows along the foot, joined end to end.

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

## Extraction

The cell is extracted for capacitance only (2.23 pF of wiring in all, `vco_core.wiring_fF` of `signoff run signoff/vco_core.toml`). The extracted netlist takes the schematic's port order and net names, and it stands in for the schematic in every bench and in the closed loop.
