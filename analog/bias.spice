* Switched bias network with the tank regulator and the pair replica

.subckt bias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd vss

* levels
.param vtank_flat=0.40
.param run_lift=0.092 start_lift=0.30
.param k_var=0.75 k_amp=0.40 k_mid=0.50
.param r_osc=108k r_cmp=400k
.param iref=10u

* res_high_po_0p35: 995 ohm/um of body plus 964 ohm of heads and end length
.param rpu=995 rhead=964

* res_high_po w=1: 325 ohm/um of body plus 379 ohm of heads and end length
.param rpu1=325 rhead1=379

* run-mode filters of the replica gates and the tank reference
.param r_replica=4meg r_tank=2meg

* enable and select inverters
XMinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMselp selb sel_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMseln selb sel_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwidep wideb wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwiden wideb wide vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* varactor divider, drains vvar to vss with en low
XMsw_osc top_osc enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ l=0.5 keeps the off leakage at ff 125 C near 20 nA
XRo2 top_osc vvar vss sky130_fd_pr__res_high_po_0p35 l={((1-k_var)*r_osc-rhead-270)/rpu} $ 270 ohm short for the switch
XRo1 vvar vss vss sky130_fd_pr__res_high_po_0p35 l={(k_var*r_osc-rhead)/rpu}

* comparator string, vmid and the amplitude threshold
XMsw_cmp top_cmp enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRc3 top_cmp vhalf vss sky130_fd_pr__res_high_po_0p35 l={((1-k_mid)*r_cmp-rhead-1100)/rpu} $ 1.1 kohm short for the switch
XRc2 vhalf vref_amp vss sky130_fd_pr__res_high_po_0p35 l={((k_mid-k_amp)*r_cmp-rhead)/rpu}
XRc1 vref_amp vss vss sky130_fd_pr__res_high_po_0p35 l={(k_amp*r_cmp-rhead)/rpu}

* window taps, both windows follow vdd - 0.9
* Each mirror copy has a series resistor that puts its drain near its reference's at typical,
* because a copy with 1.3 V across it carries 4% more current at ss -40 C.
XMwlf lo_full_drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRwlfd lo_full_drain lo_full vss sky130_fd_pr__res_high_po w=1 l={(54k-rhead1)/rpu1}
XRwlf lo_full vss vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref-rhead1)/rpu1}
XRwhf vdd hi_full vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref-rhead1)/rpu1}
XRwhfd hi_full hi_full_drain vss sky130_fd_pr__res_high_po w=1 l={(52k-rhead1)/rpu1}
XMwhf hi_full_drain nw vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwli lo_in_drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRwlid lo_in_drain lo_in vss sky130_fd_pr__res_high_po w=1 l={(40k-rhead1)/rpu1}
XRwli lo_in vss vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref-rhead1)/rpu1}
XRwmi lo_in hi_in vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref*14/3-rhead1)/rpu1}
XMsw_win top_win enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRwhi top_win hi_in vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref-270-rhead1)/rpu1}
XRwhid hi_in hi_in_drain vss sky130_fd_pr__res_high_po w=1 l={(38k-rhead1)/rpu1}
XMwhi hi_in_drain nw vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnwp nw_drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRnwd nw_drain nw vss sky130_fd_pr__res_high_po w=1 l={(16k-rhead1)/rpu1}
XMnw nw nw vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnwoff nw enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* window select gates
XTlfn vwin_lo wide lo_full vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTlfp vwin_lo wideb lo_full vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTlin vwin_lo wideb lo_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTlip vwin_lo wide lo_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XThfn vwin_hi wide hi_full vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XThfp vwin_hi wideb hi_full vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XThin vwin_hi wideb hi_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XThip vwin_hi wide hi_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair replica, 160 fingers of the pair's unit at 0.2 uA/um
XMrr1 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one instance a unit, so that each draws its own mismatch
XMrr2 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr3 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr4 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr5 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr6 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr7 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr8 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr9 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr10 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr11 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrr12 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRrr1 vb_run vrep vss sky130_fd_pr__res_high_po w=1 l={(run_lift/(4*iref)-rhead1)/rpu1} $ three in parallel, so that the heads stay a small share of the lift
XRrr2 vb_run vrep vss sky130_fd_pr__res_high_po w=1 l={(run_lift/(4*iref)-rhead1)/rpu1}
XRrr3 vb_run vrep vss sky130_fd_pr__res_high_po w=1 l={(run_lift/(4*iref)-rhead1)/rpu1}
XMss1 vb_start pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMss2 vb_start pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMss3 vb_start pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMss4 vb_start pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRrs vb_start vrep vss sky130_fd_pr__res_high_po w=1 l={(start_lift/(4*iref)-rhead1)/rpu1}
XMrep vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98
XMrsoff vb_start enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrroff vb_run enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica gate filter, 4 Mohm, bypassed in start mode
* The MIM is kept small because the reference amplifier slews it from vdd at enable, at about 0.25 us a pF.
XRpr1 pg pg1 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr2 pg1 pg2 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr3 pg2 pg3 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr4 pg3 pg4 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr5 pg4 pg5 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr6 pg5 pg6 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr7 pg6 pg7 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr8 pg7 pg8 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr9 pg8 pg9 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr10 pg9 pg10 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr11 pg10 pg11 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr12 pg11 pg12 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr13 pg12 pg13 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr14 pg13 pg14 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr15 pg14 pg15 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XRpr16 pg15 pg_replica vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu}
XCpr pg_replica vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ to vdd, so the gates follow a supply step
XTprn pg sel_start pg_replica vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, conducts at ss -40 C and 1.71 V
XTprp pg selb pg_replica vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum length of the lvt pfet

* tank supply reference, the 10 uA unit and a PTAT share into 40 kohm
XMtr vt_run_drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRtrd vt_run_drain vt_run vss sky130_fd_pr__res_high_po w=1 l={(40k-rhead1)/rpu1}
XRtr vt_run vss vss sky130_fd_pr__res_high_po w=1 l={(vtank_flat/iref-rhead1)/rpu1}
* The PTAT share comes from pn through a 3:4 mirror, because more units on pp slowed the PTAT core's settling.
XMpt pt_d pn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMptd pt_d pt_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMptm vt_run pt_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank reference filter, 2 Mohm and 3 pF, bypassed in start mode
* The 3 pF behind the tap's 40 kohm cancels the reference current's overshoot at enable,
* so a new tap resistance needs the start-up overshoot checked again.
XRtf1 vt_run vt_run1 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf2 vt_run1 vt_run2 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf3 vt_run2 vt_run3 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf4 vt_run3 vt_run4 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf5 vt_run4 vt_run5 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf6 vt_run5 vt_run6 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf7 vt_run6 vt_run7 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf8 vt_run7 vt_ref vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XCtref vt_ref vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XTtbn vt_ref sel_start vt_run vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTtbp vt_ref selb vt_run vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tank regulator amplifier, 20 uA, inputs lifted by lvt pfet followers
XMfs1 tank_up pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf1 vss vtank tank_up tank_up sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ body on its source
XMfs2 ref_up pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf2 vss vt_ref ref_up ref_up sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMat tt nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMa1 ta tank_up tt vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMa2 tg ref_up tt vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMal1 ta ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMal2 tg ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCtc tg tcz sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRtz tcz vtank vss sky130_fd_pr__res_high_po w=1 l={(2k-rhead1)/rpu1}
XMtoff tg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device and 40 pF of tank decoupling
XMpass vtank tg vdd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.2 nf=200 ad=290 as=292.9 pd=2058 ps=2078.58 $ l=0.2 keeps the off leakage at ff 125 C near 30 nA
XRbleed vtank vss vss sky130_fd_pr__res_high_po w=1 l={(10k-rhead1)/rpu1}
XMtdis vtank enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCt1 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt2 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt3 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt4 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt5 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt6 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt7 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt8 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* tap decoupling
* vb_start gets 8 pF against vb_run's 33 pF, so that it still rises ahead of vtank at enable.
XCvs vb_start vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCvr1 vb_run vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCvr2 vb_run vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCvr3 vb_run vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCvr4 vb_run vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCvv vvar vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCwl vwin_lo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCwh vwin_hi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCwa vref_amp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail bias, about 4 uA
XMbsw top_b enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRb top_b nb vss sky130_fd_pr__res_high_po_0p35 l=250
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vmid buffer, OTA into an nfet follower, with a pfet follower to sink
XMin3 db vhalf tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin4 gf vmid tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMld3 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMld4 gf db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtail2 tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCf gf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMfol vdd gf vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfr vdd gf xr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpr gp gp xr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMls gp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo vss gp vmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMgoff gf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmoff vmid enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT core, 1:8 pair in weak inversion, about 0.8 uA
XMp1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp2 pp pa ps vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp3 pa pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 pp pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRp1 ps ps1 vss sky130_fd_pr__res_high_po w=1 l=94
XRp2 ps1 ps2 vss sky130_fd_pr__res_high_po w=1 l=94
XRp3 ps2 vss vss sky130_fd_pr__res_high_po w=1 l=94
XMpoff pp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpaoff pa enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up, released as pa conducts
XMst1 st1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst0 st enb st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst2 st pa vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMst3 pp st pa vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ else XMst3 leaks 6 uA with en low

* CTAT level, two stacked diodes at twice the core current
XMp5 vc pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1 vc vc vd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd2 vd vd vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference current, 10 uA, nr held at vc with a PTAT share pulled out
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin1 da nr tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin2 pg vc tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMld1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMld2 pg da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCc pg ncz sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRz ncz nr vss sky130_fd_pr__res_high_po_0p35 l=61
XMref nr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRref1 nr nr1 vss sky130_fd_pr__res_high_po w=1 l=183 $ w=1 as the loop filter's R, so that Icp R tracks
XRref2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=183
XRref3 nr2 vss vss sky130_fd_pr__res_high_po w=1 l=183
XMp6 pn pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpn pn pn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMptat nr pn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpnoff pn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirrors, 20 and 50 uA
XMcp icp_ref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ m on the instance, the kit's mult does not multiply
XMcml icml_ref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwvmid vmid vss 40f
cwicp icp_ref vss 40f
cwicml icml_ref vss 60f
cwstart vb_start vss 30f
cwrun vb_run vss 30f
cwvar vvar vss 30f
cwtank vtank vss 50f
cwamp vref_amp vss 30f
cwlo vwin_lo vss 20f
cwhi vwin_hi vss 20f
.ends bias
