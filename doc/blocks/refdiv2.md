# Logic clock divider

`refdiv2` divides the squared reference by two and drives the 75 MHz logic clock. It is one static master-slave toggle flop. The master is open while `clk` is low and samples the flop's own inverted output, and the slave is open while `clk` is high, so the output toggles at each rising edge of `clk`.

```
clk   _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
q     _/‾‾‾\___/‾‾‾\___/‾‾‾\___
```

Each latch is a transmission gate, an inverter and a clocked feedback inverter. Two local inverters make the clock's two phases, so the input sees one small gate.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `clk` | in | CMOS, 150 MHz | `ref` from `refbuf` |
| `q` | out | CMOS, 75 MHz | Logic clock, `clk_logic` |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

The flop is static rather than TSPC like the feedback divider. When the reference is lost, a dynamic stage would leak down and could give the logic clock a stray edge, while static latches hold their state. The latches are minimum devices, which run at 150 MHz with margin, except the slave's inverter, which is twice minimum because it also drives the output driver. In each clocked feedback inverter the series pair shares one diffusion, so each side carries half of it.

The driver (1.5/3 um) gives edges of about 100 ps into 60 fF, which stands for 100 um of wire to the root of the logic clock tree and the tree's first gates. The wire itself is estimated at 10 fF.

## Results

The `clocks` bench runs `refdiv2` with the reference buffer and prints its output frequency (`refdiv2_mhz`) and its power. Neither is a row, and the README records no figure of them.
