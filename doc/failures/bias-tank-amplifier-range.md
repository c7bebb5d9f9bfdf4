# The regulator amplifier ran out of range at the 0.6 V level

At a 1.0 V tank level the regulator amplifier was an nfet pair with lvt pfet loads. At 0.6 V that pair has no room for its tail, so a pfet pair with nfet loads took its place. A scratch DC run with a 4 mA load then held vtank within 6 mV at four corners but gave 0.619 V against a 0.588 V reference at ff_n40C_1v89 run at 125 C and 1.71 V. The pass device (480 um) needed its gate at 0.85 V there, and the output side's input device, whose source sits at only 1.07 V, was left with 0.22 V across it and almost no gain.

The gate of the pass device has to span about 0.45 V (ss -40 C, largest load) to 1.3 V (ff 125 C, bleeder only), which neither single pair covers. The amplifier is now the nfet pair again, with both inputs lifted by matched lvt pfet followers, so its output reaches up to the pass device's cut-off. Its floor at ss -40 C is about 0.55 V, so the pass device grew to 2000 um of 0.2 um pfet_01v8, which carries 6 mA there with its gate at that floor. The same DC run at 6 mA then gave vtank 0.4 to 0.6% under its reference at four corners, and 2.9% under it at ss -40 C, where the gate sits at the floor.
