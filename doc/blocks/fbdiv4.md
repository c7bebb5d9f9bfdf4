# Counter clock divider

`fbdiv4` divides the 150 MHz feedback clock by four for the band counter, which times 64 periods of its output (37.5 MHz at lock) with the logic clock. It is two static master-slave toggle flops in ripple, each built like the flop of `refdiv2`. The output of the first flop clocks the second.

```
clk   _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
A     _/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾
q     _/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `clk` | in | CMOS, 150 MHz | `fb` from the last divider stage |
| `q` | out | CMOS, 37.5 MHz | Counter clock, `clk_count` |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

The flops are static, so their state holds while the oscillator or the divider chain is stopped. The logic's count window times out in that case, as the logic bench's case `count_stopped` shows on the model. Every latch device is minimum, except the second flop's slave inverter, which is twice minimum because it drives both its feedback and the output driver. In each clocked feedback inverter the series pair shares one diffusion, so each side carries half of it.

The driver (1/2 um) gives edges of about 100 ps into 35 fF, which stands for 50 um of wire to the counter and the period gate's first flip-flop. The wire between the two flops is estimated at 1 fF (10 um), and the output wire at 5 fF.

## Results

The `clocks` bench runs `fbdiv4` and prints its output frequency (`fbdiv4_mhz`) and its power. Neither is a row, and the README records no figure of them.
