* Behavioural buffer: sign of the tank voltage
.subckt cml2cmos tank_p tank_n icml_ref en lo vdd vss
rref icml_ref vss 10k
bdiff diff vss v=0.9+v(tank_p)-v(tank_n)
aadc [diff] [dig] beh_adc
adac [dig] [lo] beh_dac
.ends cml2cmos
