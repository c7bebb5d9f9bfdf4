# Peak detector

`peakdet` tells the logic whether the tank oscillates. Each tank node is AC-coupled onto the gate of an lvt nfet follower, biased from `vref_amp` at 0.40 vdd. The two followers share their source node `hold`, which carries 0.1 pF and a 1 uA sink, so `hold` rides on the positive peaks of either side. A matched pair of replica followers, their gates on a tap of the detector's own divider, gives the comparison level `rep` with the same gate-source drop. A comparator with a pmos input pair compares `hold` with `rep`, and `amp_ok` rises when the amplitude passes the threshold. The replica's tap follows `amp_ok` for hysteresis, the higher tap while `amp_ok` is low and the lower one once it is high.

| `en` | Tank amplitude | `amp_ok` |
|---|---|---|
| 0 | any | 0 |
| 1 | rising past the upper threshold | rises |
| 1 | between the thresholds | holds |
| 1 | falling past the lower threshold | falls |

The logic reads `amp_ok` after BIAS_UP, and in STEP and LOCKED it treats eight logic cycles of `amp_ok` low as a lost oscillation.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `tank_p`, `tank_n` | in | `vtank` ± the amplitude | Tank nodes |
| `vref_amp` | in | 0.40 vdd | Gate bias of the followers, from `bias` |
| `en` | in | CMOS | Enable. `amp_ok` is low while it is low |
| `amp_ok` | out | CMOS | Amplitude present |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

A 240 kohm res_high_po into a five-finger diode sets about 5 uA, so each 1/1 um sink carries 1 uA. The switch in series with the resistor is about 2 kohm, under 1% of it.

The coupling capacitor (53 fF) and the shunt MIM (14 fF, with about 4 fF of gate and wire) put 0.75 of the tank swing on each follower's gate. At the start-bias swing of up to 0.8 V the followers then stay within 1.75 V across any two terminals, and the ratio of two MIMs holds over the capacitor's corners. The 50 kohm gate resistors load that network only lightly at the LO frequency. The followers are nfet_01v8_lvt of 2/0.15 um, which keeps `hold` and `rep` near 0.3 to 0.45 V, clear of their sinks. The first detector used nfet_01v8 followers, whose hold nodes sat at 0.10 to 0.25 V with the sinks in triode (scratch runs `pd1` and `pd2`, `../failures/mon-peakdet-headroom.md`).

`vref_amp` carries 1 pF inside the detector. At enable both tank pins rise with `vtank`, and the coupling capacitors push that step through the gate resistors into `vref_amp`, which the bias divider drives from about 96 kohm. Without the 1 pF the followers rose with it while the replica did not, and `amp_ok` went high with no swing at all (`../failures/mon-peakdet-vtank-enable.md`).

The hold and replica capacitors are 0.1 pF, which decays at about 8 V/us with 1 uA and leaves about 1 mV of ripple. With 0.2 pF the falling threshold read low after the start-bias swing, because `hold` had not come down in time (`../failures/mon-peakdet-hold-decay.md`).

Three parts hold the disabled state, and each fixes a fault we saw:

- Both `hold` and `rep` are emptied while `en` is low, so `amp_ok` cannot rise on a stale charge after enable (`../failures/mon-peakdet-enable-glitch.md`).
- A pfet switch in the followers' drains, and a matching one in the replica's, keeps the followers from pulling current into the emptied nodes. Without it the followers conducted from vdd straight into the pull-downs while the tank swung (`../failures/mon-peakdet-disabled-current.md`).
- The comparator's sense is inverted, so a high `c2` means no amplitude and `amp_ok` is the NOR of `c2` and the inverted enable. `c2` is held high and `c1` low while disabled. A second-stage load that turns on ahead of the first stage at enable can then only hold `amp_ok` low.

The comparator's pair (4/0.5 um, two fingers) runs in weak inversion for gain on a 4 uA tail for a short delay. Its mirror and second stage are small devices at l = 0.5 um to keep `c1` fast. With 1 um devices the lag was about 90 ns on a 0.4 V/us ramp (scratch run `lag`), and it is now 30 to 40 ns (`../failures/mon-peakdet-comparator-lag.md`). The output inverter drives the logic input and about 50 um of wire.

The wire loads are estimates at 0.1 fF a micron: 20 um from each tank node, 10 um on each follower gate, 20 um on `hold` and on `rep` and 50 um toward the logic.

## Results

The `monitors` bench ramps the amplitude through both thresholds and checks `amp_ok` in run and start mode. Its four rows are amp_ok_held_run and amp_ok_held_start (`amp_ok` stays high at the smallest run amplitude and at the start amplitude), amp_ok_clear_stopped (it clears once the tank has stopped) and amp_ok_clear_quiet (it stays low while the bias, `vtank` and the detector come up with no swing). In the CI run of commit 10cb018 (schematic) all four read 1 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89. The crossing runs outside CI (schematic) found `amp_ok` tripping at 0.222 V at the slow corner and -40 °C and at 0.259 V at the fast corner, 125 °C and 1.71 V.

The static thresholds at tt_027C_1v80 are 0.237 V rising and 0.167 V falling (scratch run `stat`). The bench reads them on a ramp, so its figures include the comparator's lag.
