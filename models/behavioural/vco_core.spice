* Behavioural oscillator core: square tank drive, linear tuning about vmid
.subckt vco_core tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss
+ fcentre=4.8e9 kvco=300e6 vcentre=0.9
aosc vctrl osc beh_osc
.model beh_osc d_osc(cntl_array=[0 1.8] freq_array=[{fcentre-kvco*vcentre} {fcentre+kvco*(1.8-vcentre)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
adac [osc] [sq] beh_dac
bp drive_p vss v=v(vdd)+0.5*(2*v(sq)/1.8-1)
bn drive_n vss v=v(vdd)-0.5*(2*v(sq)/1.8-1)
rp drive_p tank_p 5
rn drive_n tank_n 5
.ends vco_core
