# Icp times R followed the supply

The first reference current was a fraction of vdd forced across a res_high_po resistor, as the plan suggested. Two faults showed up in the `bias` bench.

The reference resistor was 0.35 um wide and the bench's filter resistor 0.69 um. At the crossing ff_n40C_1v89 run at 125 C and 1.71 V, icp_r_v came out 7.2% below typical, because the width bias of the kit moves narrow resistors further than wide ones. With the reference made of w=1 res_high_po like the loop filter's R, the corners gave -5.1% at ss_125C_1v71 and +5.1% at ff_n40C_1v89, which is the ±5% supply tolerance itself plus the mirror.

The reference voltage is now built from the devices instead of from vdd. Two stacked nfet diodes give a voltage that falls with temperature, and a 1:8 weak-inversion pair across a resistor gives a current that rises with it. The OTA forces the diode voltage across the w=1 reference resistor and a mirror of the PTAT current is added, in the ratio that cancels the slopes. The bench then gave icp_r_v within -1.5% to +2.2% of typical over the three corners and eight crossings of process, -40 and 125 C, and 1.71 and 1.89 V.
