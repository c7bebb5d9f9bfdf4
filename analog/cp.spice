* Single-ended current-steering charge pump, 0.44 mA

.subckt cp up upb dn dnb en ref_ok hold icp_ref vmid vctrl vdd vss

* enable, on = en and ref_ok
XMEPA onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEPB onb ref_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENA onb en ena vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENB ena ref_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP on onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias lines, kept biased while disabled
XMREF icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ ad and as are a unit's share of the array's row
XCNB icp_ref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMNP pb icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
XMPREF pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
XCPB vdd pb sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Tails. The pfet tail has 45 units to 44 in the nfet one because its diode
* sits at a higher source-drain voltage than the tail does at mid-rail, which
* costs it about 2.5% of current.
XMTN tn icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=44 mult=44 ad=0.58 as=0.609 pd=4.29 ps=4.5045 $ 0.44 mA, sets the loop bandwidth
XMTP tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=45 mult=45 ad=1.1883 as=1.1883 pd=8.492 ps=8.492 $ 0.44 mA

* Enable. A disabled pump sends both tail currents to the dump node, which keeps the tails
* in saturation, and the series switches open both steering pairs.
XMSUE ue onb tp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ no wider, or the balance moves at the window ends
XMSUD dump on tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMSDE de on tn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ no wider, or the balance moves at the window ends
XMSDD dump onb tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering pairs. The up pair is three times the width the detector was sized for, so the
* pfet tail keeps its headroom at the top of the window at slow-cold.
XMSUP vctrl upb ue vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
XMSUX dump up ue vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
XMSDN vctrl dn de vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMSDX dump dnb de vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* dump node
XRDUMP dump vmid vss sky130_fd_pr__res_high_po w=1 l=6
XCDUMP dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* hold, vctrl to vmid
XMHI holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN vctrl hold vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHP vctrl holdb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* estimated wire loads
cwtn tn vss 3f
cwtp tp vss 3f
cwue ue vss 1f
cwde de vss 1f
cwvctrl vctrl vss 10f
cwdump dump vss 3f
.ends cp
