# The tank supply overshot at enable

In the first runs of the tank regulator with the real core, the tank supply peaked 12% above its level about 500 ns after en rose, and at a 1.0 V level the tank swung to 1.88 V on one side. The reference current itself overshoots by about 30% at enable at every corner. The reference amplifier slews its output down from vdd through its Miller capacitor, and while it slews the capacitor draws the whole 4 uA tail from nr on top of the resistor's current, so XMref reaches its level with about 40% too much drive before the loop can pull it back. A faster amplifier makes the overshoot larger, because it is the tail current over the reference current.

Two changes went in. The Miller capacitor is halved to 0.5 pF, with its zero resistor doubled to 62 kohm, which halves the slew time for the same overshoot. Scratch start-up runs gave the reference current settled to 1% 538 ns after en at typical instead of 754 ns, and 723 ns instead of 1062 ns at ss_125C_1v71 run at -40 C, with no ringing at ff_n40C_1v89 at either temperature. The loop's phase margin has not been measured again by the broken-loop AC run that gave 85 degrees with 1 pF, so only the start-up transients stand for it. The regulator's reference tap is filtered by its own resistor and a MIM capacitor. At the 0.6 V level (60 kohm) scratch start-up runs with a 4 mA load gave these results:

| Filter | tt 27 C | ss -40 C | ff -40 C |
|---|---|---|---|
| 1.2 pF | 10.8% over, settled in 674 ns | 6.6%, 865 ns | 14.1%, 524 ns |
| 2.0 pF | none, 515 ns | 0.1%, 667 ns | 1.6%, 468 ns |
| 2.7 pF | none, 926 ns | none, 1133 ns | none, 636 ns |

The filter is 2 pF, where its lag about cancels the overshoot. It is tied to the 60 kohm of the 0.6 V level, so a new level needs the filter checked again. The overshoot of the reference current at its other outputs (icp_ref, icml_ref and the gate bias taps) is unchanged.
