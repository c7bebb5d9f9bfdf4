# Loop bandwidth under 4 MHz on the extracted core

With the drawn core in the loop, the `model` bench read loop_bandwidth at 3.68 MHz at
tt_027C_1v80 and 3.57 MHz at ff_n40C_1v89, against 4 MHz (scratch run `ext-r1`, extracted core,
2.06 nH coil). The worst point was the low end of the inner window, where the fitted Kvco was
223 MHz/V at tt and 211 MHz/V at ff, against 297 and 285 MHz/V at the high end. On the schematic
the same points were about 300 MHz/V.

The extraction adds about 185 fF of fixed capacitance to each tank node, so the varactors' share
of the tank falls and Kvco with it. The loss is largest at the low end of the window, where only
the lower slice tunes. A larger pump current cannot serve both ends: a pump 20% stronger lifted
the low ends to 4.3 to 4.5 MHz but took ss_125C_1v71 to 6.0 MHz at the inner window's high end
and its phase margin to 54.3 degrees (the model's loop response with the fitted blocks of the
same run, the pump current scaled).

The lower slice grew from 7 to 9 fingers of 5 um a side. A scratch run of the locked band's
vctrl staircase on the extracted netlist with two fingers added to each lower-slice device gave
Kvco from 265 to 287 MHz/V over the window at tt (227 to 288 before), 244 to 273 MHz/V at ff and
289 to 301 MHz/V at ss. The drawn core then has the two fingers, and the `vco` bench reads a
Kvco spread of 1.8% at tt and 5.5% at ff over the inner window (run `vco-ext4`, extracted core).
