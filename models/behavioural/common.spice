* Behavioural blocks: shared bridges and gates (development only)
.model beh_adc adc_bridge(in_low=0.9 in_high=0.9)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model beh_dff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p ic=0)
.model beh_and d_and(rise_delay=150p fall_delay=150p)
.model beh_inv d_inverter(rise_delay=1p fall_delay=1p)
