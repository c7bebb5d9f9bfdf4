* Second-order loop filter

.subckt lpf vctrl vss
XR vctrl mid vss sky130_fd_pr__res_high_po w=1 l=15.1 $ 5.3 kohm, sets the crossover with Icp and Kvco
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150 $ 45 pF, zero at 0.67 MHz
* The shunt capacitance is 2.4 pF in all. The running oscillator's vctrl pin adds
* 0.42 to 0.53 pF over the inner window (0.47 pF at the lock point, pump bench at
* typical, schematic), and the pump, the window monitor and the wiring about 0.03 pF,
* so 1.9 pF is placed here.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30.7 l=30.7 $ 1.9 pF, the pole at 13 MHz with the loads
cwmid mid vss 5f $ 50 um between the resistor and C1
.ends lpf
