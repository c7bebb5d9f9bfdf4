# amp_ok pulsed high after enable

Two separate causes gave a false amp_ok at enable with no amplitude present.

The hold node kept the charge left from the operating point (0.69 V) and decayed at only 3.6 V/us, so amp_ok stayed high for about 130 ns after en rose (scratch run `pd2`, tt_027C_1v80). Both hold nodes are now emptied while en is low.

The pmos bias node then took about 70 ns to come down from vdd. In that design a high second-stage output (c2) meant amplitude present, and the second-stage load turned on before the first stage had lifted its output, so c2 rose and amp_ok pulsed high for 12 ns at 100 ns (scratch run `lag`, tt_027C_1v80). The comparator inputs were swapped so that a high c2 now means no amplitude, c2 is held high while disabled, and amp_ok is the NOR of c2 and the inverted enable. A slow bias start can then only hold amp_ok low.
