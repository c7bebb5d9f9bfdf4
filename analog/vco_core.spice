* Class-C cross-coupled NMOS LC core: pair, gate bias, varactors and 4-bit bank (coil outside)

.subckt vco_core tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss

* varactor gate taps as shares of the ladder halves, and the ladder current
.param k_high=0.82 k_low=0.78 i_ladder=40u

* cross-coupled pair
* Thin oxide, 150 um a side. With vtank at 0.6 V its terminals stay well inside 1.95 V in both
* modes, and this width keeps every band running at ss 125 C with the run bias more than 40 mV
* under threshold. A g5v0d10v5 pair would need about 250 um and a 3 pF DC block for the same,
* which leaves no tank capacitance for the top band.
XMP tank_p gp vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 $ see above
XMN tank_n gn vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 $ matches XMP

* gate DC blocks, 1.1 pF
XCBP tank_n gp sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ several times the gate, so most of the swing reaches it
XCBN tank_p gn sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ matches XCBP

* gate bias resistors, 5 kohm each, light on the tank and quick for the class-C step
XRBP vbias gp vss sky130_fd_pr__res_high_po w=0.35 l=4.06 $ see above
XRBN vbias gn vss sky130_fd_pr__res_high_po w=0.35 l=4.06 $ matches XRBP

* bias select decode
* The decode outputs drive the select gates and the compensation's channels, which the tank
* kicks at its second harmonic. Gates are sized so that this kick stays within a few tens of mV.
XI_ENB enb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, holds enb against the select edges
XI_ENBP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XI_ENB
XI_SELB selb sel_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate loads only
XI_SELBP selb sel_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* start = sel_start and en, run = not sel_start and en (two NOR2)
XN_ST1 s_start selb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum against kicks
XN_ST2 s_start enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XN_ST1
XP_ST1 st_mid selb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair at twice the width
XP_ST2 s_start enb st_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XP_ST1
XN_RU1 s_run sel_start vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the select gates and the s_runb inverter
XN_RU2 s_run enb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XN_RU1
XP_RU1 ru_mid sel_start vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stacked pair at twice the width
XP_RU2 s_run enb ru_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XP_RU1
XI_STB s_startb s_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate loads only
XI_STBP s_startb s_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XI_RUB s_runb s_run vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds s_runb against the compensation's channels
XI_RUBP s_runb s_run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XI_RUB

* The compensation's channels kick s_runb with the tank's second harmonic, and the select edges
* kick enb, s_start and s_run. A small MIM on each holds them within a few tens of mV of the rail.
XCSR s_run vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCSRB s_runb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, takes the compensation channels' kick
XCEN enb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCSS s_start vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF

* The bank's off plates kick the bit inputs in the same way, and the logic drives them through
* about 1 kohm, so each bit input carries the same MIM.
XCB0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCB1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCB2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCB3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF

* bias select transmission gates
* At the class-C step the gates and DC blocks hand about 0.5 pC from vb_start to vb_run, and
* the reverse at every return to the start bias. The bias cell must absorb it, or the run bias
* rises above threshold for as long as vb_run takes to recover.
XTG_SN vb_start s_start vbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ten times minimum, so vbias follows the step within the gates' own 6 ns
XTG_SP vb_start s_startb vbias vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ twice the nfet for mobility
XTG_RN vb_run s_run vbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches XTG_SN
XTG_RP vb_run s_runb vbias vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XTG_SP

* en = 0 pulls the gate bias to vss
XM_OFF vbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, small

* varactors, two slices a side, gates AC-coupled through MIM
* A res_high_po ladder from vdd to vss through vvar gives the slices' gate biases, var_high at
* vvar + k_high (vdd - vvar) and var_low at k_low vvar. Both halves carry the same current at
* any vdd, so the ladder draws nothing from vvar. The upper slice has its source, drain and body
* on vctrl in an isolated p-well. The lower slice keeps its body on vss, because with its body on
* vctrl it would reach accumulation in the upper half of the window and cancel the upper slice.
* res_high_po w=1: 325 ohm/um of body plus 380 ohm of heads
XRL1 vdd var_high vss sky130_fd_pr__res_high_po w=1 l={((1-k_high)*0.45/i_ladder-380)/325} $ top share of the upper half
XRL2 var_high vvar vss sky130_fd_pr__res_high_po w=1 l={(k_high*0.45/i_ladder-380)/325} $ rest of the upper half
XRL3 vvar var_low vss sky130_fd_pr__res_high_po w=1 l={((1-k_low)*1.35/i_ladder-380)/325} $ top share of the lower half
XRL4 var_low vss vss sky130_fd_pr__res_high_po w=1 l={(k_low*1.35/i_ladder-380)/325} $ rest of the lower half

* tap decoupling
* Both gates of a slice pull on their tap at every vctrl step. Without these MIMs the ladder's
* resistance adds to the gate resistors and brings the gates' corner down to a few MHz, inside
* the loop's crossover.
* Each tap's 7.5 pF is four 30 um MIMs, the largest that the kit's generator draws.
XCDH1 var_high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ tap corner below the gates' own
XCDH2 var_high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCDH1
XCDH3 var_high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCDH1
XCDH4 var_high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCDH1
XCDL1 var_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches XCDH1
XCDL2 var_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCDL1
XCDL3 var_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCDL1
XCDL4 var_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCDL1

* upper slice
XVP1 vctrl var_p1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ upper half of the window, l=0.5 for a gentle C-V
XVN1 vctrl var_n1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ matches XVP1
* The coupling MIM is kept small beside the slice, so that less of the swing reaches its gate at
* the window's low end, where the gate-to-vctrl voltage is highest.
XCVP1 tank_p var_p1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about twice the slice at full inversion
XCVN1 tank_n var_n1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ matches XCVP1
XRVP1 var_high var_p1 vss sky130_fd_pr__res_high_po w=0.35 l=3.05 $ 4 kohm, gate corner above 30 MHz
XRVN1 var_high var_n1 vss sky130_fd_pr__res_high_po w=0.35 l=3.05 $ matches XRVP1

* lower slice
XVP2 vctrl var_p2 vctrl vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ lower half of the window, sized on the extracted core for a flat Kvco
XVN2 vctrl var_n2 vctrl vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ matches XVP2
XCVP2 tank_p var_p2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ several times the slice
XCVN2 tank_n var_n2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matches XCVP2
XRVP2 var_low var_p2 vss sky130_fd_pr__res_high_po w=0.35 l=3.05 $ as XRVP1
XRVN2 var_low var_n2 vss sky130_fd_pr__res_high_po w=0.35 l=3.05 $ matches XRVP2

* switched bank, bit i: MIM a side, a differential nfet_01v8 switch between the bottom plates
* and a pull-down on each plate. An off bit's plates sit at vdd/2 from a res_high_po divider to
* the inverted bit, so the swing they carry stays clear of the junctions and of the gate. The
* pull-downs take an on bit's plates to vss at once, because a switch that turns on with its
* plates still at vdd/2 loads the tank hard enough to stop the core in run mode. They also carry
* the tank's common-mode second harmonic, which the differential switch does not see, so they
* are 0.5 of the switch to keep the plates of an on bit within a few tens of mV of vss.
* The plates are binary in effective capacitance. The small bits are drawn a little over binary
* to make up for the fixed parasitics of their plates.
XBI0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider loads only
XBI0P bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XC0P tank_p x0_p sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74 $ bit 0, 1 LSB
XC0N tank_n x0_n sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74 $ matches XC0P
XS0 x0_p b0 x0_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ scales with its plates
XD0P x0_p b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the switch
XD0N x0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the switch
XH0PT bb0 x0_p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, light on the tank
XH0PB x0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches the top half
XH0NT bb0 x0_n vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, light on the tank
XH0NB x0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches the top half

XBI1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider loads only
XBI1P bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XC1P tank_p x1_p sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 $ bit 1, 2 LSB
XC1N tank_n x1_n sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 $ matches XC1P
XS1 x1_p b1 x1_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ scales with its plates
XD1P x1_p b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the switch
XD1N x1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the switch
XH1PT bb1 x1_p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, light on the tank
XH1PB x1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches the top half
XH1NT bb1 x1_n vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, light on the tank
XH1NB x1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches the top half

XBI2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider loads only
XBI2P bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XC2P tank_p x2_p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 $ bit 2, 4 LSB
XC2N tank_n x2_n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 $ matches XC2P
XS2 x2_p b2 x2_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ scales with its plates
XD2P x2_p b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half the switch
XD2N x2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half the switch
XH2PT bb2 x2_p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, light on the tank
XH2PB x2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches the top half
XH2NT bb2 x2_n vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, light on the tank
XH2NB x2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches the top half

XBI3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider loads only
XBI3P bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XC3P tank_p x3_p sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44 $ bit 3, 8 LSB
XC3N tank_n x3_n sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44 $ matches XC3P
XS3 x3_p b3 x3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ scales with its plates
XD3P x3_p b3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half the switch
XD3N x3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half the switch
XH3PT bb3 x3_p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, light on the tank
XH3PB x3_p vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches the top half
XH3NT bb3 x3_n vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, light on the tank
XH3NB x3_n vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches the top half

* class-C compensation
* In run mode the pair's gate capacitance falls and the frequency rises by about 5.5%. A thin-oxide
* MOS capacitor on each side, behind a MIM, is inverted in run mode (channel on s_runb, low) and
* held out of inversion in start mode (channel at vdd), so it adds the difference back. Its oxide
* follows the pair's over corners where a switched MIM moves by 11%.
XCCP tank_p gc_p sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ about twice the MOS, so its corner hardly shows
XCCN tank_n gc_n sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ matches XCCP
XMCP s_runb gc_p s_runb vss sky130_fd_pr__nfet_01v8_lvt w=67 l=0.5 nf=8 ad=9.715 as=12.144 pd=69.32 ps=86.65 $ sets the run-mode step on the extracted core, l=0.5 as the varactors, lvt to invert fully at -40 C
XMCN s_runb gc_n s_runb vss sky130_fd_pr__nfet_01v8_lvt w=67 l=0.5 nf=8 ad=9.715 as=12.144 pd=69.32 ps=86.65 $ matches XMCP
XRCP vg_comp gc_p vss sky130_fd_pr__res_high_po w=0.35 l=9.44 $ 10 kohm, settles within the class-C step
XRCN vg_comp gc_n vss sky130_fd_pr__res_high_po w=0.35 l=9.44 $ matches XRCP

* Gate level 0.56 vdd, inverted over the run swing and within 1.95 V of vss in run mode.
* At the larger start swing the gate still reaches 2.0 to 2.46 V above vss (open item boost-stress).
XRG1 vdd vg_comp vss sky130_fd_pr__res_high_po w=0.35 l=10.52 $ 11 kohm, with XRG2 sets the 0.56 vdd level
XRG2 vg_comp vss vss sky130_fd_pr__res_high_po w=0.35 l=13.75 $ 14 kohm, 72 uA, so the level recovers within the step
XCG vg_comp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds the gate level at the step

.ends vco_core
