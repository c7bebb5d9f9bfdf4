* Class-C cross-coupled NMOS LC core: pair, gate bias, varactors and 4-bit bank (coil outside)

.subckt vco_core tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss

* cross-coupled pair
* 150 um a side holds run mode at the limited swing in the lowest band at the slow corner
XMP tank_p gp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
XMN tank_n gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7

* amplitude limiter, a diode-connected pfet each way across the tank, nwell on its source
* The pair has no tail to set its current, so without these the swing grows until the pair
* reaches triode (1.5 V a side at typical) in both modes. 4 um sets about 0.6 V a side at
* typical in run mode.
XLP tank_n tank_n tank_p tank_p sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN tank_p tank_p tank_n tank_n sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate DC blocks, 0.75 pF, about 5x the gate capacitance
XCBP tank_n gp sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCBN tank_p gn sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* gate bias resistors, 10 kohm each, so the class-C step settles within about 100 ns
XRBP vbias gp vss sky130_fd_pr__res_high_po w=0.35 l=10
XRBN vbias gn vss sky130_fd_pr__res_high_po w=0.35 l=10

* bias select decode, minimum sizes since every node is static
XI_ENB enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI_ENBP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI_SELB selb sel_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI_SELBP selb sel_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start = sel_start and en, run = not sel_start and en (two NOR2)
XN_ST1 s_start selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_ST2 s_start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP_ST1 st_mid selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP_ST2 s_start enb st_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_RU1 s_run sel_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_RU2 s_run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP_RU1 ru_mid sel_start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP_RU2 s_run enb ru_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI_STB s_startb s_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI_STBP s_startb s_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI_RUB s_runb s_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI_RUBP s_runb s_run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias select transmission gates, thin oxide, in the high-impedance path (a few kohm, small
* beside the 10 kohm gate resistors)
XTG_SN vb_start s_start vbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTG_SP vb_start s_startb vbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTG_RN vb_run s_run vbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTG_RP vb_run s_runb vbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* en = 0 pulls the gate bias to vss
XM_OFF vbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactors, two slices a side, gates AC-coupled through MIM
* A res_high_po ladder from vdd to vss through vvar gives the slices' gate biases: var_high at
* vvar + 0.85 (vdd - vvar) and var_low at 0.815 vvar. Both halves carry 5 uA at any vdd, so the
* ladder draws nothing from vvar. The upper slice has its source, drain and body on vctrl in an
* isolated p-well. The lower slice keeps its body on vss, because with its body on vctrl it
* would reach accumulation in the upper half of the window and cancel the upper slice there.
* The two C-V steps fall either side of vmid, so the sum tunes evenly over the inner window.
* The 20 kohm gate resistors put the gates' own time constant near 20 ns. Above about 8 MHz
* the gates follow vctrl by Cvar/(Cv + Cvar), about 0.2, and Kvco falls by that share, so
* this corner has to stay above the loop bandwidth.
XRL1 vdd var_high vss sky130_fd_pr__res_high_po w=0.35 l=13.6
XRL2 var_high vvar vss sky130_fd_pr__res_high_po w=0.35 l=81.4
XRL3 vvar var_low vss sky130_fd_pr__res_high_po w=0.35 l=52.89
XRL4 var_low vss vss sky130_fd_pr__res_high_po w=0.35 l=236.1

XVP1 vctrl var_p1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XVN1 vctrl var_n1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XCVP1 tank_p var_p1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCVN1 tank_n var_n1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XRVP1 var_high var_p1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRVN1 var_high var_n1 vss sky130_fd_pr__res_high_po w=0.35 l=21

XVP2 vctrl var_p2 vctrl vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XVN2 vctrl var_n2 vctrl vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XCVP2 tank_p var_p2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCVN2 tank_n var_n2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRVP2 var_low var_p2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRVN2 var_low var_n2 vss sky130_fd_pr__res_high_po w=0.35 l=21

* switched bank, bit i: MIM a side, a differential nfet_01v8 switch between the bottom plates
* and a quarter-size pull-down on each plate. An off bit's plates sit at vdd/2 from a res_high_po
* divider to the inverted bit, so the swing they carry stays clear of the junctions and of the
* gate. The pull-downs take an on bit's plates to vss at once, because a switch that turns on
* with its plates still at vdd/2 loads the tank hard enough to stop the core in run mode.
* The plates are binary in effective capacitance: the small bits are drawn a little over
* binary to make up for the fixed parasitics of their plates. Switches scale with their
* plates, which gives a Q near 40 for the MSB when on.
XBI0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI0P bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0P tank_p x0_p sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
XC0N tank_n x0_n sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
XS0 x0_p b0 x0_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD0P x0_p b0 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XD0N x0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XH0PT bb0 x0_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XH0PB x0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XH0NT bb0 x0_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XH0NB x0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

XBI1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI1P bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1P tank_p x1_p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XC1N tank_n x1_n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XS1 x1_p b1 x1_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XD1P x1_p b1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XD1N x1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XH1PT bb1 x1_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XH1PB x1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XH1NT bb1 x1_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XH1NB x1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

XBI2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI2P bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2P tank_p x2_p sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XC2N tank_n x2_n sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XS2 x2_p b2 x2_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XD2P x2_p b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XD2N x2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XH2PT bb2 x2_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XH2PB x2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XH2NT bb2 x2_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XH2NB x2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

XBI3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI3P bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3P tank_p x3_p sky130_fd_pr__cap_mim_m3_1 w=9.58 l=9.58
XC3N tank_n x3_n sky130_fd_pr__cap_mim_m3_1 w=9.58 l=9.58
XS3 x3_p b3 x3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XD3P x3_p b3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XD3N x3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XH3PT bb3 x3_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XH3PB x3_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XH3NT bb3 x3_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XH3NB x3_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* class-C compensation: in run mode the pair's gate capacitance falls and the frequency rises,
* so a bank-style cell driven by s_run adds about 1.3 LSB back
XCCP tank_p xc_p sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCCN tank_n xc_n sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XSC xc_p s_run xc_n vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
XDCP xc_p s_run vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XDCN xc_n s_run vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XHCPT s_runb xc_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XHCPB xc_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XHCNT s_runb xc_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XHCNB xc_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* estimated wire loads
* tank buses, 150 um of metal 5 a side
cw_tp tank_p vss 12f
cw_tn tank_n vss 12f
* pair gates, 50 um each
cw_gp gp vss 4f
cw_gn gn vss 4f
* varactor gates, 20 um each
cw_vp1 var_p1 vss 2f
cw_vn1 var_n1 vss 2f
cw_vp2 var_p2 vss 2f
cw_vn2 var_n2 vss 2f

.ends vco_core
