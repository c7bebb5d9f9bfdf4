# Reference buffer

`refbuf` squares the reference pin with two inverters and drives `ref` to the detector and the logic clock's divider. Beside it, a missing-edge detector drops `ref_ok` when the reference stops at either level. `ref_ok` turns the pump off at once and clears `lock` without the logic clock, which stops with the reference.

The detector times each level of `ref` on its own ramp. A mirror charges two 0.48 pF MIMs with about 1.75 uA each. `tlow` is emptied while `ref` is high, so it only ramps while `ref` stays low, and `thigh` is emptied while `ref` is low. A running reference empties each ramp every period, long before it reaches its Schmitt trigger. One ramp alone could never time out with `ref` held at its own reset level, which is why there are two.

```
ref      _/‾\_/‾\_/‾\_______________________________/‾\_/‾\_
tlow     ____________/‾‾‾‾‾‾‾ ramps while ref is low ‾‾|____
ref_ok   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________/‾‾‾‾‾
                     |<--- about 0.45 us --->|
```

| `ref` | `ref_ok` |
|---|---|
| Running at 150 MHz | 1 |
| Stuck low for longer than the timeout | 0, from `tlow` |
| Stuck high for longer than the timeout | 0, from `thigh` |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `ref_in` | in | CMOS, 150 MHz | Reference pin |
| `ref` | out | CMOS, 150 MHz | Squared reference to `pfd` and `refdiv2` |
| `ref_ok` | out | CMOS | Reference present, to `cp` and the logic |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

The input inverter (nfet 1 um, pfet 2 um, l = 0.15 um) puts about 5 fF on the pin, worked by hand from the gate area and overlap in the kit's model and not simulated. The second inverter (3/6 um) gives edges of about 100 ps into the 60 fF on `ref`, which includes 150 um of wire to the detector and the divider.

The timer current comes from 150 kohm of res_high_po into a pfet diode (about 7 uA) and two 1:4 copies, all at l = 2 um for a steady ratio. The capacitors set the timeout. The first cut used 0.8 pF and timed out past the 1 us limit at ss_125C_1v71, because the resistor, the diode and the MIM all move the same way at that corner (`../failures/clk-refok-timer-slow.md`). 0.48 pF (15.5 by 15.5 um) centres the spread inside 0.3 to 0.7 us. The reset nfets (1 um) empty a ramp from vdd within half a period.

The Schmitt triggers are minimum devices with their pfets at twice the nfet width, since the ramp is slow. N3 and P3 feed back from the output and set the hysteresis. The `ref_ok` driver (1/2 um) drives about 30 fF, mostly 200 um of wire to the pump and the logic.

## Results

From the `clocks` bench in the CI run of commit 10cb018 (schematic):

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| ref_ok_timeout | <= 1.0 us | 0.46 | 0.63 | 0.34 |

The crossing runs of the `clocks` bench outside CI (schematic) dropped `ref_ok` 0.683 us after the last edge at the slow corner and -40 °C and 0.345 us after it at the fast corner, 125 °C and 1.71 V. The `noise` bench of the CI run puts an estimated 12 fs of jitter on the reference buffer.
