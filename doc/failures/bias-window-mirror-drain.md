# Window taps drifted with the mirror's drain voltage

The first window taps that follow vdd - 0.9 were a 10 uA mirror unit of the reference feeding 45 kohm to vss (0.45 V) and a 10 uA sink under 45 kohm from vdd (vdd - 0.45 V), with 210 kohm between the two for the inner window. A scratch DC run at every corner and crossing put the full window's low tap 17.6 mV above the form at ss_125C_1v71 run at -40 C, and 12.7 mV below it at ff_n40C_1v89 run at 125 C and 1.71 V. Against the 20 mV that the taps and the window comparators share, that leaves too little for the comparators' own 4.6 mV.

Most of it was the mirror, not the reference. XMref works with nr between 0.89 and 1.24 V on its drain, so at ss and -40 C it has only 0.47 V across it, while the window's copies had 1.3 V. At that crossing the copy carried 4.5% more than XMref.

Each window source and sink now has a res_high_po resistor in series that puts its drain about 1.0 V from vss for the pfet copies and near the nw diode for the nfet sinks, so copy and reference see similar voltages at typical. The same scratch run then gave a worst tap error of 9.3 mV (ff_n40C_1v89 at 125 C and 1.71 V) and 7.4 mV at the slow cold crossing. The rest is mostly the reference's own I times R, which moves by about -1.5 to +2% over the corners.
