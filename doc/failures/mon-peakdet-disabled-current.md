# Peak detector drew current while disabled

The hold nodes are pulled to ground while en is low so that no stale charge reaches the comparator after enable. With the tank swinging, the followers then conducted from vdd straight into that pull-down, and the first monitors run at tt_027C_1v80 measured 89 uA with en low and a 0.45 V swing. A pmos switch now sits in the drains of the followers, and a matching one in the drains of the replica.

A first attempt at the enable glitch (see the note on amp_ok after enable) held the first-stage output c1 at vdd while disabled. With both comparator gates at ground, current then ran from that pull-up back through the input pair into the nmos mirror diode, 35 uA at tt_027C_1v80 and 43 uA at ff_n40C_1v89 in the monitors runs, and 28 uA even with the diode node pulled low (scratch run `off1`). c1 is held at ground again and the glitch was fixed in the second stage instead. The disabled current is now 0.3 to 29 nA over the three corners.
