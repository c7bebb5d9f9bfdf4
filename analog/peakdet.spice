* Tank amplitude detector and comparator with hysteresis

.subckt peakdet tank_p tank_n vref_amp en amp_ok vdd vss

* enable inverter
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* current reference
Xrefsw reftop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kohm on, under 1% of the resistor
Xrref reftop nbias vss sky130_fd_pr__res_high_po w=0.35 l=260 $ 240 kohm, about 5 uA
Xrefdio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five times the 1 um sinks
Xrefoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the mirrors off

* pmos bias
Xpbsink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 1 uA
Xpbdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
Xpboff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the mirrors off

* threshold divider
Xdivsw divtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm on against 300 kohm
Xrdiva divtop taphi vss sky130_fd_pr__res_high_po w=0.35 l=174.4 $ sets the rising threshold
Xrdivb taphi taplo vss sky130_fd_pr__res_high_po w=0.35 l=6.55 $ sets the hysteresis
Xrdivc taplo vss vss sky130_fd_pr__res_high_po w=0.35 l=142.05 $ 300 kohm in all

* ac coupling and gate bias from vref_amp
* The coupling capacitor and the shunt MIM put 0.75 of the tank swing on the follower gate. At the start-bias
* swing (up to 0.8 V) the followers then stay within 1.75 V across any two terminals, and the ratio of the
* two MIMs holds over the capacitor corners.
Xccp tank_p gatep sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF
Xccn tank_n gaten sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcdp gatep vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, with about 4 fF of gate and wire
Xcdn gaten vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* The tank pins rise together with vtank at enable, and the coupling capacitors then push their
* charge through the gate resistors into vref_amp. This 1 pF keeps the lift of vref_amp well under
* the threshold, so amp_ok cannot rise without a swing.
Xcref vref_amp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
Xrgp vref_amp gatep vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kohm, 2 ns against the coupling capacitor
Xrgn vref_amp gaten vss sky130_fd_pr__res_high_po w=0.35 l=54

* rectifying followers onto the hold node
* The drain switch stops the followers from pulling current through the emptied hold node while disabled.
Xdetsw ddet enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for a small drop at the peak current
Xdetp ddet gatep hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt keeps the hold node clear of the sink
Xdetn ddet gaten hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, about 8 V/us decay and 1 mV ripple at 1 uA
Xholdsink hold nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
* Both hold nodes are emptied while disabled, so amp_ok cannot rise on a stale charge after enable.
Xholdoff hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* replica followers on the selected tap
Xrepsw drep enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the drain switch
Xrepa drep repg rep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the followers
Xrepb drep repg rep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrepc rep vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches the hold capacitor
Xrepsink rep nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
Xrepoff rep enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* hysteresis, the high tap while amp_ok is low
Xtghn taphi okb repg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries no dc current
Xtghp taphi ok repg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgln taplo ok repg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtglp taplo okb repg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator, pmos pair, c1 rises with the amplitude
Xtail ctail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units, 4 uA for a short delay
Xinr cdio hold ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ weak inversion for gain
Xind c1 rep ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xldio cdio cdio vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to keep c1 fast
Xlout c1 cdio vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the diode

* second stage
Xcs c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ twice the load device at twice its current
Xcsload c2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units, 4 uA
* c2 high means no amplitude, so the load turning on ahead of the first stage at enable cannot raise amp_ok.
Xcsoff c2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
Xc1off c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the second stage off while disabled

* output, low while en is low
Xnorpa norm c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ stacked pmos at twice width
Xnorpb ok enb norm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xnorna ok c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnornb ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xokbp okb ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xokbn okb ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbufp amp_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the logic input and its wire
Xbufn amp_ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cwtp tank_p vss 2f $ 20 um from the tank
cwtn tank_n vss 2f $ 20 um from the tank
cwgp gatep vss 1f $ 10 um
cwgn gaten vss 1f $ 10 um
cwhold hold vss 2f $ 20 um
cwrep rep vss 2f $ 20 um
cwok amp_ok vss 5f $ 50 um toward the logic

.ends peakdet
