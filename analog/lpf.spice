* Second-order loop filter

.subckt lpf vctrl vss
XR vctrl mid vss sky130_fd_pr__res_high_po w=1 l=15.1 $ 5.3 kohm, sets the crossover with Icp and Kvco
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150 $ 45 pF, zero at 0.67 MHz
* The shunt capacitance is 2.4 pF in all. The running oscillator's vctrl pin adds
* about 1.1 pF on the extracted core, so only 1.28 pF is placed here.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
cwmid mid vss 5f
.ends lpf
