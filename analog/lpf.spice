* Second-order loop filter

.subckt lpf vctrl vss
XR vctrl mid vss sky130_fd_pr__res_high_po w=1 l=15.1 $ 5.3 kohm
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150 $ 45 pF
* The shunt capacitance is 2.4 pF in all. The oscillator's varactors add 0.2 to
* 0.3 pF over the window (small-signal, the core not oscillating) and the pump
* and wiring about 0.05 pF, so 2.1 pF is placed here.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32.3 l=32.3 $ 2.1 pF
cwmid mid vss 5f $ 50 um between the resistor and C1
.ends lpf
