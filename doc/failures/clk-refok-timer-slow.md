# ref_ok timer too slow at the slow corner

The first cut of `refbuf` timed a lost reference with 0.8 pF (a 20 by 20 um cap_mim_m3_1) charged by about 1.75 uA from the res_high_po mirror. The `clocks` bench on the schematic gave ref_ok_fall_us of 0.56 at ff_n40C_1v89, 0.76 at tt_027C_1v80 and 1.04 at ss_125C_1v71, so the slow corner broke the 1 us bound. The spread of 1.85 comes from the resistor corner and its temperature coefficient, the diode's source-gate voltage and the MIM corner, which all move the same way at ss_125C_1v71.

The capacitors were cut to 0.5 pF (16 by 16 um), which centres the spread inside 0.3 to 0.7 us. The same bench then gave 0.36, 0.49 and 0.68 us at the three corners.

A later run of the same bench at a crossing outside the three corners (ss process at -40 C and 1.71 V, with high resistors and capacitors) gave 0.73 us. The capacitors were cut once more to 15.5 by 15.5 um (0.48 pF). The schematic then gives 0.34, 0.46 and 0.63 us at ff_n40C_1v89, tt_027C_1v80 and ss_125C_1v71, and 0.34 to 0.68 us over six crossings of process, temperature, supply and passives.
