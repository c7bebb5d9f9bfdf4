# Pump up and dn currents drifted apart over the vctrl window

The first `cp` built its tails from 10 uA units of nfet 2/1 um and pfet 4/0.5 um. A DC sweep of vctrl with each branch held on (scratch run `sweep`) gave an up current falling from 375 to 359 uA and a dn current rising from 380 to 398 uA between 0.45 and 1.35 V at tt_027C_1v80, so they differed by 6% at mid-rail and 11% at the top of the window at ff_n40C_1v89. Both tails lost current as their own drain voltage fell, and the pfet diode also sat at a higher source-drain voltage than the tail.

The units are now nfet 4/2 um and pfet 8/1 um at the same overdrive, and the pfet tail has 41 units to the nfet tail's 40. The same sweep keeps the two currents within 3.4% of each other over the window at all three corners.
