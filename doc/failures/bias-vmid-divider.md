# vmid from a plain divider cost too much power

The first `bias` drove vmid from two 5 kohm res_high_po resistors between a pfet switch and an nfet switch, a Thevenin resistance of about 2.5 kohm. The `bias` bench on the schematic gave power_mw of 0.51 at tt_027C_1v80 and 0.67 at ff_n40C_1v89, and settle_us of 0.99 at ss_125C_1v71, where the resistors, C1 and the switch are all high. That divider already drew 180 uA, and one fast enough for the slow corner would draw more.

vmid is now a closed-loop buffer: an OTA drives an lvt nfet source follower from the mid tap of the comparator string. The same bench then gave 0.25, 0.19 and 0.32 mW and settle_us of 0.74 at ss_125C_1v71. Smaller tap decoupling capacitors, which let the mid tap rise sooner, later brought that to 0.47 us.

The first buffer sank with a plain 25 uA current source. A scratch run with the hold switch closed 1.5 us after en, with C1 starting at 1.35 V, showed vmid pulled up to 1.3 V and slewing down at about 0.5 V/us. A pfet source follower on the same output, its gate set by a replica nfet follower and pfet diode, now sinks as hard as the nfet sources, with 18 uA at rest. In that run vmid is kicked up by 0.14 V for a few tens of nanoseconds and is back within 20 mV after 0.1 us, and the filter node then follows R·C1.
