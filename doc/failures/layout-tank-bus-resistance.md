# Tank bus resistance of the drawn core

The layout review asks for at most 0.2 ohm a side from each tank pin to the far end of its bus. The drawn buses are 0.36 ohm a side, and the extraction is capacitance only, so no sign-off run sees them.

## Estimate from the drawing

Each bus is 10 um of metal 5 from the pin label at the top of the cell (y = 15.125 um) down to the compensation MIM at the foot of the column (y = -105.46 um). Sheet and cut resistances are the kit's Magic extraction figures (metal 5 at 29 mohm/sq, metal 4 at 47 mohm/sq, via4 0.38 ohm, via3 and via2 3.41 ohm, via1 4.5 ohm, mcon 9.3 ohm a cut).

| Piece | Drawing | Resistance |
|---|---|---|
| Metal 5 bus, pin to far end | 120.6 um by 10 um, 12.06 squares | 0.350 ohm |
| Via4 onto the far MIM (`XCCP`, `XCCN`) | 30 cuts | 0.013 ohm |
| Pin to far end | | 0.363 ohm |

The pair's own path leaves the bus near the pin and is longer in resistance than the bus. It runs 17.6 um of metal 5 to the DC block (0.051 ohm), through 39 via4 cuts (0.010 ohm), along the 3.05 um metal 4 collector to the pair (0.087 ohm) and along the row of drains (0.069 ohm for a uniform tap), and down 15 drain stacks of 3 via3, 3 via2, 5 via1 and 13 mcon each (0.259 ohm). That is about 0.48 ohm before licon and the diffusion. The bank's small plates have few via4 cuts (one on bit 0, 0.38 ohm), but they carry little current.

## Run with the bus in series

A copy of the `vco` bench's bands deck at tt (run `layout-vco-tt`, extracted core with the 1.41 um ladder) was run with 0.363 ohm in series with each tank pin, between the coil and the core (run `layout-tankbus`, `build/dev/layout-tankbus/bands.spice`, ngspice alone). The buffer and the detector stay on the coil side. Every band is started at the start bias, stepped to the run bias and moved over the vctrl window, as in the bench.

| Figure | Bench deck | With 0.363 ohm a side |
|---|---|---|
| Bands running | 16 | 16 |
| Lowest frequency (code 15, low end) | 4.26928 GHz | 4.27433 GHz |
| Highest frequency (code 0, high end) | 5.12162 GHz | 5.13181 GHz |
| Run amplitude over the bands | 0.592 to 0.638 V | 0.578 to 0.627 V |
| Start, first band to 50% and 90% of its swing | 0.699 and 0.813 ns | 0.699 and 0.817 ns |
| Start-mode swing at 20 ns | 0.777 V | 0.765 V |
| Core power from `vtank`, code 0 low end | 2.208 mW | 2.318 mW |

At tt the bus costs about 2% of the run amplitude and 0.11 mW, most of it the loss of the tank current in the two buses. The tuning ends rise by 0.12% and 0.20%. We have not traced that rise. The start is unchanged. Nothing here stops the core at tt.

## Still open

The bus stays at 0.36 ohm against the 0.2 ohm asked. The review's worry is the slow corner, where 0.5 ohm in each lead together with the gate resistance stopped the schematic core after the class-C step, and this run is at tt only. The next step is the same deck at ss_125C_1v71 with the bus at the pin and the pair's 0.48 ohm drain path on its own branch. If that costs too much amplitude, the bus can be widened to 20 um of metal 5, which halves its part, or the pin moved to the middle of the column.
