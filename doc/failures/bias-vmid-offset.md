# vmid sat 8 mV low

With pfet_01v8 loads in the vmid OTA, the `bias` bench gave vmid_v of 0.892 V at tt_027C_1v80, 8 mV under vdd/2, and the same offset at the other corners. The diode side of the load sat at 0.67 V, because the pfet threshold is near 1 V at 2 uA, while the output side sat at 1.53 V to drive the follower gate. The input pair then ran at drain voltages 0.9 V apart. Longer devices did not help.

The loads are now pfet_01v8_lvt (8/2), which lifts the diode side to 1.2 V. The offset fell to about 3 mV at all three corners (vmid_v 0.8969, 0.8523 and 0.9421 V in the final cell).
