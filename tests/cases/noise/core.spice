* Small oscillator core for the noise groups: a pair, its gate bias, one varactor and one bank bit
.subckt vco_core tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss
XMP tank_p gp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
XMN tank_n gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
XCBP tank_n gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBN tank_p gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRBP vbias gp vss sky130_fd_pr__res_high_po w=0.35 l=4
XRBN vbias gn vss sky130_fd_pr__res_high_po w=0.35 l=4
XTG vb_run s_run vbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XRL1 vdd var_high vss sky130_fd_pr__res_high_po w=1 l=10
XRL2 var_high vvar vss sky130_fd_pr__res_high_po w=1 l=10
XV vctrl var_p vctrl vctrl sky130_fd_pr__nfet_01v8 w=10 l=0.5
XCV tank_p var_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRV var_high var_p vss sky130_fd_pr__res_high_po w=0.35 l=3
XC0 tank_p x0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS0 x0 b0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XH0 bb0 x0 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBI0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI s_run sel_start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw tank_p vss 1f
.ends vco_core
