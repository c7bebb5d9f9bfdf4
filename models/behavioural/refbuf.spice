* Behavioural reference buffer, reference always present
.subckt refbuf ref_in ref ref_ok vdd vss
aadc [ref_in] [refd] beh_adc
adac [refd] [ref] beh_dac
bok ref_ok vss v=v(vdd)
.ends refbuf
