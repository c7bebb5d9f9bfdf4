# Peak detector drew current while disabled

The hold nodes are pulled to ground while en is low so that no stale charge reaches the comparator after enable. With the tank swinging, the followers then conducted from vdd straight into that pull-down, and the first monitors run at tt_027C_1v80 measured 89 uA with en low and a 0.45 V swing. A pmos switch now sits in the drains of the followers, and a matching one in the drains of the replica.

A later change raised the first comparator stage (c1) to vdd while disabled. The diode node of the nmos mirror then floated up and its output device conducted against the pull-up, which gave 35 uA with en low in the monitors runs at tt_027C_1v80 and 43 uA at ff_n40C_1v89. The diode node is now pulled to ground while disabled as well.
