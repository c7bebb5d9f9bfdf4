* Reference buffer and missing-edge detector
.subckt refbuf ref_in ref ref_ok vdd vss

* squarer
XMI1N refb ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 fF on the pin
XMI1P refb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 5 fF on the pin
XMI2N ref refb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 100 ps edges into 60 fF on ref
XMI2P ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 100 ps edges into 60 fF on ref
cwref ref vss 30f  $ 150 um to the detector and the /2
cwrefb refb vss 3f  $ 20 um inside the cell

* timer current
XRB pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=150  $ 150 kohm, about 7 uA through the diode
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel for a steady mirror ratio
XMPA tlow pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:4, about 1.75 uA
XMPH thigh pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:4, about 1.75 uA

* timing capacitors
* tlow is reset while ref is high, so it times a reference stuck low. thigh is the mirror
* image for a reference stuck high. One level-reset capacitor alone would never time out
* with ref held at its reset level.
XCL tlow vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  $ 0.48 pF, about 0.45 us to the trigger
XCH thigh vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  $ 0.48 pF, about 0.45 us to the trigger
XMRL tlow ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 0.48 pF from vdd in one half period
XMRH thigh refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 0.48 pF from vdd in one half period

* Schmitt triggers on the ramps
* N3 and P3 feed back from the output and set the hysteresis
XMSLN1 smnl tlow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow ramp
XMSLN2 low_ok tlow smnl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow ramp
XMSLN3 smnl low_ok vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow ramp
XMSLP1 smpl tlow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, slow ramp
XMSLP2 low_ok tlow smpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, slow ramp
XMSLP3 smpl low_ok vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, slow ramp
XMSHN1 smnh thigh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow ramp
XMSHN2 high_ok thigh smnh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow ramp
XMSHN3 smnh high_ok vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow ramp
XMSHP1 smph thigh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, slow ramp
XMSHP2 high_ok thigh smph vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, slow ramp
XMSHP3 smph high_ok vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, slow ramp

* ref_ok is low_ok and high_ok
XMAN1 okb low_ok nand vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ small gate, drives one inverter
XMAN2 nand high_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ small gate, drives one inverter
XMAP1 okb low_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate, drives one inverter
XMAP2 okb high_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate, drives one inverter
* ref_ok driver, pump switch-off and lock clear
XMON ref_ok okb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 30 fF of wire and gates
XMOP ref_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 30 fF of wire and gates
cwok ref_ok vss 20f  $ 200 um to the pump and the logic
.ends refbuf
