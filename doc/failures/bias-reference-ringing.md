# The reference loop rang at the fast corner

With lvt output mirrors, the current reference rang at about 15 MHz after en at ff_n40C_1v89 in the `bias` bench's transient, and a small current step into nr in a scratch deck decayed over more than ten cycles. A scratch AC run with the loop broken at the OTA input (a large inductor in the feedback and the test signal through a large capacitor) gave a phase margin of 10 degrees at ff_n40C_1v89, 21 at tt_027C_1v80 and 35 at ss_125C_1v71. The Miller capacitor's right half-plane zero, estimated near 24 MHz from the mirror's transconductance, sat just above the 12 MHz crossover.

A 31 kohm res_high_po resistor in series with the 1 pF Miller capacitor moved that zero to the left half-plane. The same AC run gave 85 degrees at all three corners, and the step response settles without ringing.

The vmid buffer was checked the same way with the bench load (1 kohm and 45 pF), with the loop filter behind the hold switch and with no load. Its phase margin is between 53 and 68 degrees.
