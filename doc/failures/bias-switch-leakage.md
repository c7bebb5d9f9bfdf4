# String switches leaked at the fast hot crossing

The divider strings were switched by pfets of 0.15 um length. The `bias` bench at ff_n40C_1v89 run at 125 C gave off_current_ua of 2.13 and left vb_start at 0.12 V and vb_run at 0.05 V with en low. Nearly all of it was subthreshold leakage of the 16 um oscillator-string switch (1.65 uA).

The switches are now 0.5 um long and wider for the same on-resistance (40 um and 10 um). A scratch deck at the same point then gave 24 nA of supply current with en low, and both taps at vss. The final cell, with the PTAT reference added, draws 0.12 uA there in the bench.
