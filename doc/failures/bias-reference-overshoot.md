# The tank supply overshot at enable

In the first runs of the tank regulator with the real core, the tank supply peaked at 1.12 V at typical, 12% above its level, about 500 ns after en rose, and the tank swung to 1.88 V on one side. The reference current itself overshoots by about 30% at enable at every corner. The reference amplifier slews its output down from vdd through the 1 pF Miller capacitor, and while it slews the capacitor draws the whole 4 uA tail from nr on top of the resistor's current, so XMref reaches its level with about 40% too much drive before the loop can pull it back. A faster amplifier makes the overshoot larger, because it is the tail current over the reference current.

Two changes went in. The Miller capacitor is halved to 0.5 pF, with its zero resistor doubled to 62 kohm, which halves the slew time for the same overshoot. Scratch start-up runs gave the reference current settled to 1% 538 ns after en at typical instead of 754 ns, and 723 ns instead of 1062 ns at ss_125C_1v71 run at -40 C, with no ringing at ff_n40C_1v89 at either temperature. The regulator's reference tap is filtered by 1.2 pF behind its 100 kohm, which cuts the tank supply's overshoot to about 2% while it still settles within about 0.9 us of en at the slow cold crossing. A larger filter removes the overshoot but adds about 250 ns.

The overshoot of the reference current at its other outputs (icp_ref, icml_ref and the gate bias taps) is unchanged.
