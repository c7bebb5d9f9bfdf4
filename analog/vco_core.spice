* Class-C cross-coupled NMOS LC core: pair, gate bias, varactors and 4-bit bank (coil outside)

.subckt vco_core tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss

* varactor gate taps as shares of the ladder halves, and the ladder current
.param k_high=0.82 k_low=0.78 i_ladder=40u

* cross-coupled pair, thin oxide, 150 um a side
XMP tank_p gp vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
XMN tank_n gn vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3

* gate DC blocks, 1.1 pF
XCBP tank_n gp sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCBN tank_p gn sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* gate bias resistors, 5 kohm each
XRBP vbias gp vss sky130_fd_pr__res_high_po w=0.35 l=4.06
XRBN vbias gn vss sky130_fd_pr__res_high_po w=0.35 l=4.06

* bias select decode
* Gates are sized so that the tank's kick on their outputs stays within a few tens of mV.
XI_ENB enb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI_ENBP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI_SELB selb sel_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI_SELBP selb sel_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start = sel_start and en, run = not sel_start and en (two NOR2)
XN_ST1 s_start selb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN_ST2 s_start enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP_ST1 st_mid selb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP_ST2 s_start enb st_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN_RU1 s_run sel_start vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN_RU2 s_run enb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP_RU1 ru_mid sel_start vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP_RU2 s_run enb ru_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XI_STB s_startb s_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI_STBP s_startb s_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI_RUB s_runb s_run vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI_RUBP s_runb s_run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decode decoupling against the kicks, 0.1 pF a node
XCSR s_run vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCSRB s_runb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, takes the compensation channels' kick
XCEN enb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCSS s_start vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit input decoupling against the bank's off plates
XCB0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCB1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCB2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCB3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bias select transmission gates
XTG_SN vb_start s_start vbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ten times minimum, so vbias follows the step within 6 ns
XTG_SP vb_start s_startb vbias vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XTG_RN vb_run s_run vbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XTG_RP vb_run s_runb vbias vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* en = 0 pulls the gate bias to vss
XM_OFF vbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactors, two slices a side, gates AC-coupled through MIM
* tap ladder, var_high = vvar + k_high (vdd - vvar) and var_low = k_low vvar
* res_high_po w=1.41: 230.3 ohm/um of body plus 278 ohm of heads
XRL1 vdd var_high vss sky130_fd_pr__res_high_po w=1.41 l={((1-k_high)*0.45/i_ladder-278)/230.3}
XRL2 var_high vvar vss sky130_fd_pr__res_high_po w=1.41 l={(k_high*0.45/i_ladder-278)/230.3}
XRL3 vvar var_low vss sky130_fd_pr__res_high_po w=1.41 l={((1-k_low)*1.35/i_ladder-278)/230.3}
XRL4 var_low vss vss sky130_fd_pr__res_high_po w=1.41 l={(k_low*1.35/i_ladder-278)/230.3}

* tap decoupling, 7.5 pF a tap in 30 um MIMs, the largest that the kit's generator draws
XCDH1 var_high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDH2 var_high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDH3 var_high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDH4 var_high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDL1 var_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDL2 var_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDL3 var_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDL4 var_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* upper slice, body on vctrl in an isolated p-well
XVP1 vctrl var_p1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XVN1 vctrl var_n1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XCVP1 tank_p var_p1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ small beside the slice, against gate stress at the window's low end
XCVN1 tank_n var_n1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XRVP1 var_high var_p1 vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XRVN1 var_high var_n1 vss sky130_fd_pr__res_high_po w=0.35 l=3.05

* lower slice, body on vss, since on vctrl it would accumulate and cancel the upper slice
XVP2 vctrl var_p2 vctrl vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ 9 fingers, sized on the extracted core for a flat Kvco
XVN2 vctrl var_n2 vctrl vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XCVP2 tank_p var_p2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCVN2 tank_n var_n2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRVP2 var_low var_p2 vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XRVN2 var_low var_n2 vss sky130_fd_pr__res_high_po w=0.35 l=3.05

* switched bank, bit i: MIM a side, a differential switch and a pull-down on each plate
* The pull-downs take an on bit's plates to vss at once, since a switch that turns on with
* its plates at vdd/2 stops the core in run mode. Bits 0 and 1 are a little over binary.
XBI0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI0P bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0P tank_p x0_p sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74
XC0N tank_n x0_n sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74
XS0 x0_p b0 x0_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD0P x0_p b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the switch, against the tank's second harmonic
XD0N x0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XH0PT bb0 x0_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XH0PB x0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XH0NT bb0 x0_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XH0NB x0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

XBI1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI1P bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1P tank_p x1_p sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XC1N tank_n x1_n sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XS1 x1_p b1 x1_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XD1P x1_p b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD1N x1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1PT bb1 x1_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XH1PB x1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XH1NT bb1 x1_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XH1NB x1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

XBI2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI2P bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2P tank_p x2_p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
XC2N tank_n x2_n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
XS2 x2_p b2 x2_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XD2P x2_p b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XD2N x2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XH2PT bb2 x2_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XH2PB x2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XH2NT bb2 x2_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XH2NB x2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

XBI3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI3P bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3P tank_p x3_p sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC3N tank_n x3_n sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XS3 x3_p b3 x3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XD3P x3_p b3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XD3N x3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XH3PT bb3 x3_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XH3PB x3_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XH3NT bb3 x3_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XH3NB x3_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* class-C compensation, inverted in run mode only
XCCP tank_p gc_p sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCCN tank_n gc_n sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XMCP s_runb gc_p s_runb vss sky130_fd_pr__nfet_01v8_lvt w=67 l=0.5 nf=8 ad=9.715 as=12.144 pd=69.32 ps=86.65 $ 67 um sets the run-mode step on the extracted core, lvt to invert at -40 C
XMCN s_runb gc_n s_runb vss sky130_fd_pr__nfet_01v8_lvt w=67 l=0.5 nf=8 ad=9.715 as=12.144 pd=69.32 ps=86.65
XRCP vg_comp gc_p vss sky130_fd_pr__res_high_po w=0.35 l=9.44
XRCN vg_comp gc_n vss sky130_fd_pr__res_high_po w=0.35 l=9.44

* gate level 0.56 vdd
* In start mode the gate passes 1.95 V above vss (open item boost-stress).
XRG1 vdd vg_comp vss sky130_fd_pr__res_high_po w=0.35 l=10.52
XRG2 vg_comp vss vss sky130_fd_pr__res_high_po w=0.35 l=13.75
XCG vg_comp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends vco_core
