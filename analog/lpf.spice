* Second-order loop filter

.subckt lpf vctrl vss
XR vctrl mid vss sky130_fd_pr__res_high_po w=1 l=15.1 $ 5.3 kohm, sets the crossover with Icp and Kvco
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150 $ 45 pF, zero at 0.67 MHz
* The shunt capacitance is 2.4 pF in all. The running oscillator's vctrl pin adds
* about 1.1 pF on the extracted core with the pump and the wiring (the model's filter fit
* at typical), against 0.57 pF on the schematic, so 1.28 pF is placed here. The fit reads
* 2.48 pF in all at typical (model bench, CI run of commit 10cb018, extracted core). The window
* monitor takes vctrl through 100 kohm and 1 pF, which adds up to 1 pF more below about
* 2 MHz (0.3 pF at 3 MHz).
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2 $ 1.28 pF, the pole near 13 MHz with the loads
cwmid mid vss 5f $ 50 um between the resistor and C1
.ends lpf
