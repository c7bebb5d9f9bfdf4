* CML input buffer and CML-to-CMOS converter on the tank
.subckt cml2cmos tank_p tank_n icml_ref en lo vdd vss

* enable inverter
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference mirror
XMD icml_ref icml_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG tg en icml_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSO tg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCG tg vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input common mode, 50 uA into 25 kohm
XMB vpm tg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD vpm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPS vcm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRB vcm vss vss sky130_fd_pr__res_high_po w=1 l=76.7 $ to vss, not vdd, so vcm holds 1.1 to 1.2 V at every corner
XCB vcm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* AC coupling from the tank
XCCP tank_p gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN tank_n gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRGP vcm gp vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRGN vcm gn vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* CML pair
XMT tail tg vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XM1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=4 ad=1.305 as=1.9575 pd=10.16 ps=15.24 $ lvt keeps the tail in saturation
XM2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=4 ad=1.305 as=1.9575 pd=10.16 ps=15.24
XRLP vdd op vss sky130_fd_pr__res_high_po w=2 l=5.7
XRLN vdd on vss sky130_fd_pr__res_high_po w=2 l=5.7

* AC coupling into the self-biased inverters
XCXP op xip sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCXN on xin sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* self-biased inverters
XAPP xop xip vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 nf=4 ad=1.1165 as=1.6747 pd=8.86 ps=13.29 $ xip side drives nothing and only balances the CML loads
XAPN xop xip vss vss sky130_fd_pr__nfet_01v8_lvt w=6.9 l=0.15 nf=4 ad=1.0005 as=1.5008 pd=8.06 ps=12.09
XANP xon xin vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 nf=4 ad=1.1165 as=1.6747 pd=8.86 ps=13.29
XANN xon xin vss vss sky130_fd_pr__nfet_01v8_lvt w=6.9 l=0.15 nf=4 ad=1.0005 as=1.5008 pd=8.06 ps=12.09
XRFP xop fp vss sky130_fd_pr__res_high_po w=0.35 l=42.5
XRFN xon fn vss sky130_fd_pr__res_high_po w=0.35 l=42.5
XTPN fp en xip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPP fp enb xip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNN fn en xin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNP fn enb xin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disabled state, lo rests low
XDP xip en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN xin enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lo driver, with the polarity of tank_n
* The nfet is the stronger side on purpose, for a duty cycle under 50% that
* gives the first TSPC stage's pfets a longer low phase.
XCP lo xon vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=0.15 nf=2 ad=0.8265 as=1.653 pd=6.28 ps=12.56
XCN lo xon vss vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36

* wiring, 10 um from each tank pin, 8 um on op and on, 15 um on lo
cwtp tank_p vss 1f
cwtn tank_n vss 1f
cwop op vss 1.5f
cwon on vss 1.5f
cwlo lo vss 2f
.ends cml2cmos
