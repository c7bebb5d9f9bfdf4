* TSPC divide-by-2 for the first two stages, at the lo rate
.subckt tspc_div2_fast clk q vdd vss
* Sizes are from a seeded search at the slow corners, behind the real buffer and its short clock-high phase.

* input p-latch, transparent while clk is low
XP1 a qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.261 as=0.522 pd=2.09 ps=4.18
XP2 n1 clk a vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.203 pd=3.38 ps=1.69
XN1 n1 qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* precharged stage, evaluates while clk is high
XP3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XN2 n2 n1 b vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.174 pd=2.98 ps=1.49
XN3 b clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.15 ad=0.3335 as=0.667 pd=2.59 ps=5.18

* output n-latch, qb holds while clk is low
XP4 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4 qb clk c vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XN5 c n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.15 l=0.15 ad=0.3117 as=0.6235 pd=2.44 ps=4.88

* output inverter
XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ weak side, so the next stage sees a short high phase
XN6 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28

* wiring, about 4 um on n1 and n2 and 6 um on qb
cwn1 n1 vss 0.5f
cwn2 n2 vss 0.5f
cwqb qb vss 0.8f
.ends tspc_div2_fast
