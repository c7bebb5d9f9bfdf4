* CML input buffer and CML-to-CMOS converter on the tank
.subckt cml2cmos tank_p tank_n icml_ref en lo vdd vss

* enable inverter
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* reference mirror
XMD icml_ref icml_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA diode, long for matching
XSG tg en icml_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries no DC current
XSO tg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the tail gate when disabled
XCG tg vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, holds tg against the tail's 2f ripple

* input common mode
* vcm is 50 uA into a resistor to ground, so it stays at 1.1 to 1.2 V at every corner. Hung from vdd it
* reached 1.46 V at ff_n40C_1v89, and the gates then swung to 2.1 V at the start swing.
XMB vpm tg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 50 uA
XMPD vpm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches XMPS
XMPS vcm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.24 V or more clear of triode at 1.71 V
XRB vcm vss vss sky130_fd_pr__res_high_po w=1 l=76.7 $ 25 kohm, the width of the bias reference resistor, so I R tracks
XCB vcm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against the 25 kohm source

* AC coupling from the tank
XCCP tank_p gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, sets the input capacitance with the pair's gate
XCCN tank_n gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF
XRGP vcm gp vss sky130_fd_pr__res_high_po w=0.35 l=20.5  $ 20 kohm, corner near 160 MHz
XRGN vcm gn vss sky130_fd_pr__res_high_po w=0.35 l=20.5  $ 20 kohm

* CML pair
XMT tail tg vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 800 uA, 16 units of the diode
XM1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=4 ad=1.305 as=1.9575 pd=10.16 ps=15.24 $ lvt keeps the tail in saturation at vcm
XM2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=4 ad=1.305 as=1.9575 pd=10.16 ps=15.24 $ matches XM1
XRLP vdd op vss sky130_fd_pr__res_high_po w=2 l=5.7  $ 1.1 kohm, about 0.9 V swing
XRLN vdd on vss sky130_fd_pr__res_high_po w=2 l=5.7  $ 1.1 kohm

* AC coupling into the self-biased inverters
XCXP op xip sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ 60 fF, about three times the inverter's gate
XCXN on xin sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ 60 fF

* self-biased inverters
* The xip side drives nothing and only balances the CML loads.
XAPP xop xip vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 nf=4 ad=1.1165 as=1.6747 pd=8.86 ps=13.29 $ matches XANP
XAPN xop xip vss vss sky130_fd_pr__nfet_01v8_lvt w=6.9 l=0.15 nf=4 ad=1.0005 as=1.5008 pd=8.06 ps=12.09 $ matches XANN
XANP xon xin vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 nf=4 ad=1.1165 as=1.6747 pd=8.86 ps=13.29 $ sized at the slow corners
XANN xon xin vss vss sky130_fd_pr__nfet_01v8_lvt w=6.9 l=0.15 nf=4 ad=1.0005 as=1.5008 pd=8.06 ps=12.09 $ lvt gains most with the input near mid-rail
XRFP xop fp vss sky130_fd_pr__res_high_po w=0.35 l=42.5  $ 40 kohm feedback
XRFN xon fn vss sky130_fd_pr__res_high_po w=0.35 l=42.5  $ 40 kohm feedback
XTPN fp en xip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the feedback when disabled
XTPP fp enb xip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTNN fn en xin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTNP fn enb xin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* disabled state
* xip is pulled high and xin low, so lo rests low and no inverter is left at its trip point.
XDP xip en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDN xin enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* lo driver, in phase with tank_p
* The nfet is the stronger side on purpose. A duty cycle below 50% gives the first TSPC stage's
* pfets a longer low phase, which sets its speed at the slow corners.
XCP lo xon vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=0.15 nf=2 ad=0.8265 as=1.653 pd=6.28 ps=12.56 $ weaker side, see above
XCN lo xon vss vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36 $ drives about 25 fF of clock and port

* wiring, 10 um from each tank pin, 8 um on op and on, 15 um on lo
cwtp tank_p vss 1f
cwtn tank_n vss 1f
cwop op vss 1.5f
cwon on vss 1.5f
cwlo lo vss 2f
.ends cml2cmos
