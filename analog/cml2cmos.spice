* CML input buffer and CML-to-CMOS converter on the tank
.subckt cml2cmos tank_p tank_n icml_ref en lo vdd vss

* enable inverter, minimum size
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 50 uA reference diode, l=0.5 for mirror accuracy
XMD icml_ref icml_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail gate follows the diode only while enabled, and is grounded otherwise
XSG tg en icml_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSO tg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 50 fF holds tg against the 2f ripple on the tail
XCG tg vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input common mode, 50 uA through 9.6 kohm puts vcm about 0.5 V below vdd
XMB vcm tg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB vdd vcm vss sky130_fd_pr__res_high_po w=0.5 l=13.5
XCB vcm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* AC coupling from the tank, 50 fF into about 15 fF of gate, 20 kohm bias
XCCP tank_p gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN tank_n gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRGP vcm gp vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRGN vcm gn vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* CML pair, 800 uA tail (16 units of the diode), 1 kohm loads for about 0.8 V swing
XMT tail tg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
* lvt pair keeps the tail in saturation with vcm at 1.3 V
XM1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRLP vdd op vss sky130_fd_pr__res_high_po w=2 l=4.9
XRLN vdd on vss sky130_fd_pr__res_high_po w=2 l=4.9

* AC coupling into the self-biased inverters, 60 fF
XCXP op xip sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCXN on xin sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* self-biased inverters, 40 kohm feedback opened when disabled
* the xip side carries no driver and only balances the CML loads
XAPP xop xip vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAPN xop xip vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XANP xon xin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XANN xon xin vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRFP xop fp vss sky130_fd_pr__res_high_po w=0.35 l=42.5
XRFN xon fn vss sky130_fd_pr__res_high_po w=0.35 l=42.5
XTPN fp en xip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPP fp enb xip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTNN fn en xin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTNP fn enb xin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disabled state, xip high and xin low, so lo rests low with no current
XDP xip en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN xin enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* lo driver, in phase with tank_p
* p to n of 1.5 instead of 2 centres the duty cycle at the slow corner
XCP lo xon vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XCN lo xon vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wiring, about 10 um from each tank pin, 8 um on op and on, 15 um on lo
cwtp tank_p vss 1f
cwtn tank_n vss 1f
cwop op vss 1.5f
cwon on vss 1.5f
cwlo lo vss 2f
.ends cml2cmos
