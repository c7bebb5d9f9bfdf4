# The tank reference crept at the slow cold crossing

The start and run levels of the tank supply are two taps, and a pair of select gates passes one of them to the regulator amplifier. With standard-threshold gates, the `bias` bench at ss_125C_1v71 run at -40 C failed with the tank supply still moving at the end of its 2.2 us record. The tap was settled, but the regulator's reference followed it with a time constant of several hundred ns. At 1.71 V and -40 C a gate pair passing 1.0 V has about 0.7 V on its nfet and 1.0 V on its pfet, both close to their thresholds there, so the 1 pF behind the gates charged through a resistance in the megohm range.

The select gates are now nfet_01v8_lvt and pfet_01v8_lvt. In a scratch start-up run at the same crossing the reference then settled with the tap.
