* Single-ended current-steering charge pump, 0.4 mA

.subckt cp up upb dn dnb en ref_ok hold icp_ref vmid vctrl vdd vss

* enable, on = en and ref_ok
XMEPA onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand
XMEPB onb ref_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand
XMENA onb en ena vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand
XMENB ena ref_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand
XMOP on onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMON on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* nfet reference, 20 uA into two 10 uA units
XMREF icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.18 V overdrive, long for output resistance
XMPASS icp_ref on nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line only, no dc current
XMNOFF nb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the tail off
XCNB nb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF against switching kicks

* pfet reference, a 20 uA copy into two pfet units
XMNP pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the reference
XMPREF pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.18 V overdrive
XMPOFF pb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds the tail off
XCPB vdd pb sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF against switching kicks

* Tails. The pfet tail has 41 units to 40 in the nfet one because its diode
* sits at a higher source-drain voltage than the tail does at mid-rail, which
* costs it about 2.5% of current.
XMTN tn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 mA
XMTP tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=41 mult=41 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.4 mA

* Steering pairs. The switch sources sit on the tail drains near the rail, so
* they see almost the full supply as gate drive anywhere in the vctrl window.
XMSUP vctrl upb tp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 mV drop at 0.4 mA
XMSUX dump up tp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the up switch
XMSDN vctrl dn tn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 mV drop at 0.4 mA
XMSDX dump dnb tn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the dn switch

* Dump node for the steered currents. The two currents cancel while both
* switches are off, so only their mismatch reaches vmid through the resistor.
XRDUMP dump vmid vss sky130_fd_pr__res_high_po w=1 l=6 $ 2.3 kohm isolates vmid from the switching
XCDUMP dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the dump near vmid

* hold, vctrl to vmid
XMHI holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMHIN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMHN vctrl hold vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 kohm with the pfet at mid-rail
XMHP vctrl holdb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the top of the window

* wire loads
cwtn tn vss 3f $ 30 um tail to switches
cwtp tp vss 3f $ 30 um tail to switches
cwvctrl vctrl vss 10f $ 100 um to the filter
cwdump dump vss 3f $ 30 um
.ends cp
