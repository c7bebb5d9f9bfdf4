# Peak detector hold nodes too close to ground

The first peak detector used nfet_01v8 followers (W = 1 um, L = 0.3 um) with their gates at vref_amp (0.72 V) and on the replica tap. The followers needed about 0.6 V of gate-source voltage, so the hold and replica nodes sat between 0.10 and 0.25 V and their current sinks were in triode. In scratch runs `pd1` and `pd2` at tt_027C_1v80 the detector gain was only 0.55 V/V and amp_ok rose between 0.25 and 0.30 V and fell between 0.10 and 0.15 V.

The followers are now nfet_01v8_lvt with W = 2 um and L = 0.15 um, and the sinks are 1 um wide units at L = 1 um. The hold nodes sit near 0.3 to 0.45 V over the amplitude range, clear of the sinks, at every corner. vref_amp stays at 0.40 of vdd.
