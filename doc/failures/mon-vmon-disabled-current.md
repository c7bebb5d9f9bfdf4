# Window monitor drew current while disabled

The first window monitor held the second-stage outputs at their rails while en was low but left the second-stage gates floating on the dead first stages. The second-stage devices conducted against those pull-downs and pull-ups, and scratch run `vm1` at tt_027C_1v80 measured 11 uA with en low. The second-stage gates are now held off as well (h1 at vdd, l1 at ground), and the disabled current is under 10 nA at every corner.
