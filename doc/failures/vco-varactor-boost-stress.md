# The upper varactor slice passed 1.95 V in boost at the fast corner

After the varactor taps were restaggered for Kvco (upper tap at vvar + 0.92 (vdd - vvar), lower
tap at 0.78 vvar, 40 um slices with 0.75 pF coupling MIMs), Kvco at code 8 was 289 MHz/V with
8.7% spread at tt_027C_1v80, but the upper slice's gate reached 2.04 V above vctrl at
ff_n40C_1v89 with vctrl at the window's low end (scratch staircase with the start bias held,
1.99 V after the class-C step). The gate sits on the tap plus about 0.9 of the tank swing, and at
the low window end the slice is in inversion, so nothing there reduces the coupled swing.

The upper slice now has a smaller coupling MIM beside a wider slice (16 by 16 um against 56 um
of varactor), so less of the swing reaches its gate, and its tap came down to
vvar + 0.85 (vdd - vvar). In the same staircase the slice then stayed under the bank switches'
own figure, and Kvco at code 8 was 297 MHz/V with 3.5% spread at tt_027C_1v80. The final core
scales both slices up by about 15% for Kvco (64 and 35 um, 17 and 16 um MIMs) and has its upper
tap at vvar + 0.82 (vdd - vvar).

In the `vco` bench the slice still passes 1.95 V in boost (2.05 V at tt_027C_1v80, 2.31 V at
ff_n40C_1v89), but only while vtank overshoots to 0.72 to 0.77 V at enable and the swing reaches
1.0 to 1.13 V. That overshoot is the regulator's and is not removed in the core.
