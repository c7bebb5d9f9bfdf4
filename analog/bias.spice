* Switched bias network

.subckt bias en vb_start vb_run vvar icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd vss

* Tap ratios of vdd. Each tap sits between two resistors whose lengths follow from these
* ratios, so a level moves by editing its ratio, as long as the order within its string holds.
.param k_run=0.53 k_start=0.7222 k_var=0.75
.param k_lo=0.325 k_amp=0.40 k_mid=0.50 k_hi=0.675
.param r_osc=108k r_cmp=400k

* res_high_po_0p35: 995 ohm/um of body plus 964 ohm of heads and end length
.param rpu=995 rhead=964

* enable inverter
XMinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives switch gates only
XMinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* Oscillator string, 16.7 uA and about 20 kohm at each tap. Its top resistor is 270 ohm short
* to make up for the switch. With en low the string drains every tap to vss.
XMsw_osc top_osc enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 270 ohm on; l=0.5 keeps the off leakage at ff 125 C near 20 nA
XRo4 top_osc vvar vss sky130_fd_pr__res_high_po_0p35 l={((1-k_var)*r_osc-rhead-270)/rpu} $ 27 kohm
XRo3 vvar vb_start vss sky130_fd_pr__res_high_po_0p35 l={((k_var-k_start)*r_osc-rhead)/rpu} $ 3 kohm
XRo2 vb_start vb_run vss sky130_fd_pr__res_high_po_0p35 l={((k_start-k_run)*r_osc-rhead)/rpu} $ 48 kohm
XRo1 vb_run vss vss sky130_fd_pr__res_high_po_0p35 l={(k_run*r_osc-rhead)/rpu} $ 30 kohm

* comparator string, 4.5 uA, gate loads only
XMsw_cmp top_cmp enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.1 kohm on
XRc5 top_cmp vwin_hi vss sky130_fd_pr__res_high_po_0p35 l={((1-k_hi)*r_cmp-rhead-1100)/rpu} $ 130 kohm
XRc4 vwin_hi vhalf vss sky130_fd_pr__res_high_po_0p35 l={((k_hi-k_mid)*r_cmp-rhead)/rpu} $ 70 kohm
XRc3 vhalf vref_amp vss sky130_fd_pr__res_high_po_0p35 l={((k_mid-k_amp)*r_cmp-rhead)/rpu} $ 40 kohm
XRc2 vref_amp vwin_lo vss sky130_fd_pr__res_high_po_0p35 l={((k_amp-k_lo)*r_cmp-rhead)/rpu} $ 30 kohm
XRc1 vwin_lo vss vss sky130_fd_pr__res_high_po_0p35 l={(k_lo*r_cmp-rhead)/rpu} $ 130 kohm

* tap decoupling
XCvs vb_start vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against the class-C step
XCvr vb_run vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCvv vvar vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCwl vwin_lo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against comparator kickback
XCwh vwin_hi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XCwa vref_amp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* tail bias, about 4 uA
XMbsw top_b enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at 4 uA
XRb top_b nb vss sky130_fd_pr__res_high_po_0p35 l=250 $ 250 kohm
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of every tail

* vmid buffer
* The OTA drives an lvt source follower. A replica follower and pfet diode set the gate of a
* pfet follower, so the output idles near 18 uA and still sinks hard when C1 starts high.
XMin3 db vhalf tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for gain and offset
XMin4 gf vmid tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMld3 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt holds db near gf, 4 mV offset
XMld4 gf db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtail2 tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
XCf gf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 53 degrees or more with C1, the filter or no load
XMfol vdd gf vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for headroom at 1.71 V
XMfr vdd gf xr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica, a quarter of XMfol
XMpr gp gp xr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica, a quarter of XMpo
XMls gp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA replica current
XMpo vss gp vmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks C1 from 1.35 V
XMgoff gf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state
XMmoff vmid enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state

* PTAT core, about 0.8 uA: delta Vgs of a 1:8 pair in weak inversion across rp
XMp1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, large for matching
XMp2 pp pa ps vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight units of XMp1
XMp3 pa pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion for matching
XMp4 pp pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRp1 ps ps1 vss sky130_fd_pr__res_high_po w=1 l=94 $ 93 kohm in all
XRp2 ps1 ps2 vss sky130_fd_pr__res_high_po w=1 l=94
XRp3 ps2 vss vss sky130_fd_pr__res_high_po w=1 l=94
XMpoff pp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state
XMpaoff pa enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state

* start-up: st stays high until pa conducts, and XMst3 turns off by itself as pa rises
XMst1 st1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series
XMst0 st enb st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst2 st pa vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt beats the pull-up at -40 C
XMst3 pp st pa vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injects into the core
XMstoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ st low when off, else XMst3 leaks 6 uA

* CTAT level: two stacked diodes at twice the core current
XMp5 vc pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of the core
XMd1 vc vc vd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, small gate for speed
XMd2 vd vd vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Reference current, 10 uA. The OTA holds nr at vc, and a mirror of the core pulls a PTAT
* share out of nr on top, so the current times any res_high_po resistor of the same width
* is nearly free of supply and temperature.
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
XMin1 da nr tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for offset
XMin2 pg vc tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMld1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves room for vc up to 1.25 V
XMld2 pg da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state
XCc pg ncz sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller
XRz ncz nr vss sky130_fd_pr__res_high_po_0p35 l=30 $ 31 kohm moves the Miller zero to the left half-plane
XMref nr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom above nr
XRref1 nr nr1 vss sky130_fd_pr__res_high_po w=1 l=183 $ w=1 like the loop filter's R, 179 kohm in all
XRref2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=183
XRref3 nr2 vss vss sky130_fd_pr__res_high_po w=1 l=183
XMp6 pn pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five units, sets the PTAT share
XMpn pn pn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion for matching
XMptat nr pn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpnoff pn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state

* output mirrors, 2 and 5 units of 10 uA
XMcp icp_ref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XMcml icml_ref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA

* wire loads
cwvmid vmid vss 40f $ 400 um to the pump
cwicp icp_ref vss 40f $ 400 um to the pump
cwicml icml_ref vss 60f $ 600 um to the buffer
cwstart vb_start vss 30f $ 300 um to the core
cwrun vb_run vss 30f $ 300 um to the core
cwvar vvar vss 30f $ 300 um to the core
cwamp vref_amp vss 30f $ 300 um to the peak detector
cwlo vwin_lo vss 20f $ 200 um to the window monitor
cwhi vwin_hi vss 20f $ 200 um to the window monitor
.ends bias
