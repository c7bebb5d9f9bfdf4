* Single-ended current-steering charge pump, 0.44 mA

.subckt cp up upb dn dnb en ref_ok hold icp_ref vmid vctrl vdd vss

* enable, on = en and ref_ok
XMEPA onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
XMEPB onb ref_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
XMENA onb en ena vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
XMENB ena ref_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
XMOP on onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMON on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* Bias lines. Both stay biased while the pump is disabled, since each carries about 3 pF of
* tail gate that the 20 uA reference would need some 100 ns to slew. Units of an array share
* diffusions in one row, so each unit carries its share of the row's drain and source.
XMREF icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ 0.18 V overdrive, long for output resistance
XCNB icp_ref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF against switching kicks
XMNP pb icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ same unit as the reference
XMPREF pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ 0.18 V overdrive
XCPB vdd pb sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF against switching kicks

* Tails. The pfet tail has 45 units to 44 in the nfet one because its diode
* sits at a higher source-drain voltage than the tail does at mid-rail, which
* costs it about 2.5% of current.
XMTN tn icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=44 mult=44 ad=0.58 as=0.609 pd=4.29 ps=4.5045 $ 0.44 mA, sets the loop bandwidth
XMTP tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=45 mult=45 ad=1.1883 as=1.1883 pd=8.492 ps=8.492 $ 0.44 mA

* Enable. A disabled pump sends both tail currents to the dump node, which keeps the tails
* in saturation, and the series switches open both steering pairs.
XMSUE ue onb tp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 0.15 V drop at 0.4 mA, a wider one moves the balance at the window ends
XMSUD dump on tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries the tail current only while disabled
XMSDE de on tn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 90 mV drop at 0.4 mA, a wider one moves the balance at the window ends
XMSDD dump onb tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the tail current only while disabled

* Steering pairs. At 0.4 mA the up switch drops about 0.39 V and the dn switch
* about 0.23 V at mid-rail. With the enable switches in series, the up current
* falls by about 5% at the top of the full vctrl window and the dn current by
* about 2.5% at its bottom.
XMSUP vctrl upb ue vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ the load the detector's output stage is sized for
XMSUX dump up ue vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches the up switch
XMSDN vctrl dn de vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ the load the detector's output stage is sized for
XMSDX dump dnb de vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches the dn switch

* Dump node for the steered currents. The two currents cancel while both
* switches are off, so only their mismatch reaches vmid through the resistor.
XRDUMP dump vmid vss sky130_fd_pr__res_high_po w=1 l=6 $ 2.3 kohm isolates vmid from the switching
XCDUMP dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the dump near vmid

* hold, vctrl to vmid
XMHI holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMHIN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMHN vctrl hold vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 kohm with the pfet at mid-rail
XMHP vctrl holdb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries the top of the window

* wire loads
cwtn tn vss 3f $ 30 um tail to switches
cwtp tp vss 3f $ 30 um tail to switches
cwue ue vss 1f $ 10 um enable switch to the up pair
cwde de vss 1f $ 10 um enable switch to the dn pair
cwvctrl vctrl vss 10f $ 100 um to the filter
cwdump dump vss 3f $ 30 um
.ends cp
