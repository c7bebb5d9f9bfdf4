* Behavioural peak detector, amplitude always good
.subckt peakdet tank_p tank_n vref_amp en amp_ok vdd vss
bok amp_ok vss v=v(vdd)
.ends peakdet
