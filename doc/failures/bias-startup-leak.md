# The start-up node floated with en low

The first start-up circuit of the PTAT core had a weak pfet pull-up on node st, switched off with en low, and nothing to hold st down. At ff_n40C_1v89 the `bias` bench gave off_current_ua of 6.6. st floated to 0.9 V, so the start-up nfet conducted from the core's pfet gate, which the off switch holds at vdd, into the diode node, which the other off switch holds at vss. An nfet now pulls st to vss with en low, and the same run gave 0.1 nA.
