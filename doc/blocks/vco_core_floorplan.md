# Oscillator core floorplan

The core is drawn as one cell, `vco_core`, from `layout/vco_core.py` (klayout.db). The coil stays a pi model outside the cell, so the cell meets it at two tank ports on the top metal. Everything else in `analog/vco_core.spice` is drawn inside the cell, device for device.

## Arrangement

The cell is mirrored about a vertical axis. Every device on the `tank_p` side has its twin on the `tank_n` side at the mirrored place, with the same wiring, so that the two tank nodes see the same capacitance.

| Band (top to bottom) | Left of the axis | On the axis | Right of the axis |
|---|---|---|---|
| Tank ports | `tank_p` on met5 | | `tank_n` on met5 |
| Pair | DC block `XCBP`, gate resistor `XRBP` | `XMP` left and `XMN` right as mirror images, sources on a `vss` strap on the axis | DC block `XCBN`, gate resistor `XRBN` |
| Varactors | `XCVP1`, `XCVP2`, gate resistors | upper slice `XVP1/XVN1` in one deep n-well, lower slice `XVP2/XVN2` | `XCVN1`, `XCVN2`, gate resistors |
| Bank | bit 0 to 3 top plates (`XCiP`), pull-downs `XDiP`, divider `XHiPT/XHiPB` | switches `XSi`, bit inverters `XBIi` | `XCiN`, `XDiN`, `XHiNT/XHiNB` |
| Compensation | `XCCP`, `XMCP`, `XRCP` | | `XCCN`, `XMCN`, `XRCN` |
| Bias network | `XCDH`, ladder `XRL1..4` | decode gates, select gates, `XM_OFF`, `XRG1/XRG2`, `XCG` and the small MIMs | `XCDL` |

The pair sits next to the tank ports, because its drains carry the largest current, and the bank sits below the varactors. The two tank buses run down the cell on met5, one on each side of the axis, and reach each MIM's top plate on met4 through via4. Every tank-side MIM has its top plate (met4) on the tank node and its bottom plate (met3) on the inner node, so the larger parasitic of the bottom plate sits on the inner node.

The cross-coupling (`tank_n` to `XCBP` on the left, `tank_p` to `XCBN` on the right) crosses the axis once, in a symmetric crossing on met4 and met5, so both paths have the same length and the same layer change.

## Wells and taps

Every nfet except the upper varactor slice sits in the substrate on `vss`, with p-taps around each group. The pfets of the decode and select gates share one n-well on `vdd`. The upper varactor slice (`XVP1`, `XVN1`) has its body on `vctrl`, so it sits in a p-well isolated by deep n-well, with the n-well ring tied to `vdd`. There is one ground net, `vss`, and no second substrate tap.

## Ports

The control lines enter at the bottom on the axis and branch as mirror images, so they load both tank nodes alike.

Every port is a label on metal in the top cell.

| Port | Layer | Edge |
|---|---|---|
| `tank_p`, `tank_n` | met5 | top |
| `vctrl`, `vvar` | met3 | bottom, on the axis |
| `vb_start`, `vb_run`, `sel_start`, `en` | met2 | bottom |
| `b0`, `b1`, `b2`, `b3` | met2 | bottom, on the axis |
| `vdd`, `vss` | met1 rings, met4 straps | every edge |

## Extraction

The cell is extracted for capacitance only. The extracted netlist takes the schematic's port order and net names, and it replaces the schematic with its estimated wire loads in every bench and in the closed loop.
