* Tank amplitude detector and comparator with hysteresis

.subckt peakdet tank_p tank_n vref_amp en amp_ok vdd vss

* enable inverter
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current reference, about 5 uA
Xrefsw reftop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrref reftop nbias vss sky130_fd_pr__res_high_po w=0.35 l=260
Xrefdio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
Xrefoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos bias
Xpbsink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpboff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold divider
Xdivsw divtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrdiva divtop taphi vss sky130_fd_pr__res_high_po w=0.35 l=174.4
Xrdivb taphi taplo vss sky130_fd_pr__res_high_po w=0.35 l=6.55
Xrdivc taplo vss vss sky130_fd_pr__res_high_po w=0.35 l=142.05

* ac coupling and gate bias from vref_amp
Xccp tank_p gatep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xccn tank_n gaten sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcdp gatep vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcdn gaten vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcref vref_amp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, so vtank's rise at enable cannot lift vref_amp to the threshold
Xrgp vref_amp gatep vss sky130_fd_pr__res_high_po w=0.35 l=54
Xrgn vref_amp gaten vss sky130_fd_pr__res_high_po w=0.35 l=54

* rectifying followers onto the hold node
Xdetsw ddet enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no follower current into the emptied hold node while disabled
Xdetp ddet gatep hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdetn ddet gaten hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xholdsink hold nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xholdoff hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties hold, so no stale charge raises amp_ok after enable

* replica followers on the selected tap
Xrepsw drep enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrepa drep repg rep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrepb drep repg rep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrepc rep vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xrepsink rep nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrepoff rep enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis, the high tap while amp_ok is low
Xtghn taphi okb repg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtghp taphi ok repg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgln taplo ok repg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtglp taplo okb repg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator, pmos pair, c1 rises with the amplitude
Xtail ctail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xinr cdio hold ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xind c1 rep ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xldio cdio cdio vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlout c1 cdio vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
Xcs c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xcsload c2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* c2 high means no amplitude, so the load turning on ahead of the first stage at enable cannot raise amp_ok.
Xcsoff c2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1off c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, low while en is low
Xnorpa norm c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xnorpb ok enb norm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xnorna ok c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnornb ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xokbp okb ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xokbn okb ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbufp amp_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xbufn amp_ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
cwtp tank_p vss 2f
cwtn tank_n vss 2f
cwgp gatep vss 1f
cwgn gaten vss 1f
cwhold hold vss 2f
cwrep rep vss 2f
cwok amp_ok vss 5f

.ends peakdet
