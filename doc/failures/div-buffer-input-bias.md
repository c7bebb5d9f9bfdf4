# Buffer input common mode followed vdd

The buffer's input pair took its gate bias from `vcm`, one 50 uA unit pulling down through 9.5 kohm from vdd. With the tank now at `vtank` and the divider testbench driving the buffer at the start swing of 0.8 V single-ended peak, the coupling put 0.82 of the swing on the gates, and at ff_n40C_1v89 `vcm` sat at 1.46 V and the gates reached 2.12 V against ground (schematic). That is past the 1.95 V that every 1.8 V device on the tank must respect. At ss_125C_1v71 the same `vcm` was 1.13 V, and the tail had only 35 mV above its saturation voltage in the operating point.

The testbench itself hid part of this. It fed `icml_ref` from an ideal 50 uA, while the `bias` cell gives 42.6 uA at ss_125C_1v71 and 59.6 uA at ff_n40C_1v89 on its own testbench, since its current is set by a res_high_po. On the same buffer (a first cut of the fix below, with 24 kohm), top_ghz at ss_125C_1v71 read 6.85 GHz with the ideal source and 6.65 GHz with a stand-in that follows the resistor corner.

`vcm` is now the 50 uA unit mirrored by a pfet pair into 25 kohm of res_high_po (w = 1 um, the width of the bias reference) to ground, so the product of the bias current and this resistor holds `vcm` at 1.12 to 1.18 V over the three corners and both crossings. The testbench feeds `icml_ref` from a fixed voltage across a res_high_po of the same width. The gates then stay within 1.93 V of every other terminal at the start swing, and the tail margin is 104 mV or more (divider testbench, schematic).
