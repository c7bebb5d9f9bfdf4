* Second-order loop filter

.subckt lpf vctrl vss
XR vctrl mid vss sky130_fd_pr__res_high_po w=1 l=15.1 $ 5.3 kohm, sets the crossover with Icp and Kvco
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150 $ 45 pF, zero at 0.67 MHz
* The shunt capacitance is 2.4 pF in all. The running oscillator's vctrl pin adds
* 0.46 to 0.65 pF over the inner window at 150 MHz (0.54 pF at 0.92 V, pump bench at
* typical, schematic), and the pump and the wiring about 0.03 pF, so 1.83 pF is placed
* here. The window monitor takes vctrl through 100 kohm and 1 pF, which adds up to 1 pF
* more below about 2 MHz (0.3 pF at 3 MHz).
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30.1 l=30.1 $ 1.83 pF, the pole at 13 MHz with the loads
cwmid mid vss 5f $ 50 um between the resistor and C1
.ends lpf
