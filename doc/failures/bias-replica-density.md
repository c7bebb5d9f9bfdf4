# The run bias spread with the replica's current density

When the pair moved to thin-oxide nfet_01v8 of 0.15 um length, the replica followed it, and the question was at what current density to run it. A scratch sweep of a diode-connected nfet_01v8 (two 5 um fingers) against the kit model's own threshold at its operating point gave these gate voltages, in mV from the threshold:

| Current density (uA/um) | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.71 V | Spread |
|---|---|---|---|---|---|---|
| 0.2 | -145 | -130 | -172 | -121 | -177 | 56 |
| 1 | -73 | -35 | -117 | -61 | -89 | 82 |
| 4 | -2 | +54 | -62 | -1 | -2 | 116 |

In strong inversion the gap follows the device's overall strength, weakest at ss and hot and strongest at ff and cold, so a replica near threshold with a fixed lift gives a run bias that moves by more than 0.1 V against the threshold. The core holds run mode between about 20 and 80 mV under the threshold, which that spread cannot fit.

The replica now runs at 0.2 uA/um in weak inversion, where the temperature terms nearly cancel and the spread is mostly process. A fixed lift of 92 mV puts vb_run 28 mV under the threshold at ss -40 C and 81 mV under it at ff 125 C and 1.71 V, so the weak corners, where the core is closest to stopping, get the smallest margin. The figures at every corner are in the `bias` bench (run_bias_margin_mv).
