* Behavioural bias levels
.subckt bias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd vss
bstart vb_start vss v=0.86
brun vb_run vss v=0.66
bvar vvar vss v=1.35
btank vtank vss v=0.6
bmid vmid vss v=v(vdd)/2
bamp vref_amp vss v=0.4*v(vdd)
blo vwin_lo vss v=v(vdd)/2-(0.35+0.15*(v(wide)>v(vdd)/2))*(v(vdd)-0.9)
bhi vwin_hi vss v=v(vdd)/2+(0.35+0.15*(v(wide)>v(vdd)/2))*(v(vdd)-0.9)
bicp vdd icp_ref i=20u
biml vdd icml_ref i=50u
.ends bias
