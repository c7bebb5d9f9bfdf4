* Second-order loop filter

.subckt lpf vctrl vss
XR vctrl mid vss sky130_fd_pr__res_high_po w=1 l=16.4 $ 5.71 kohm, sets the crossover with Icp and Kvco
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150 $ 45 pF, zero at 0.62 MHz
* The shunt capacitance is 1.85 pF in all. The running oscillator's vctrl pin adds
* about 1.2 pF on the extracted core, so only 0.66 pF is placed here.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
cwmid mid vss 5f
.ends lpf
