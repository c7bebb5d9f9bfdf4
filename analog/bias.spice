* Switched bias network with the tank regulator and the pair replica

.subckt bias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd vss

* Levels. The replica lifts and the flat part of the tank supply are the reference current times
* a w=1 res_high_po resistor, so they hold over supply, temperature and resistor process. The
* tank supply adds a mirror of the PTAT core across the same resistor.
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
XMinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives switch gates only
XMinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMselp selb sel_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives switch gates only
XMseln selb sel_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMwidep wideb wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives switch gates only
XMwiden wideb wide vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* varactor divider, 16.7 uA and about 20 kohm at the tap. Its top resistor is 270 ohm short to
* make up for the switch. With en low the divider drains vvar to vss.
XMsw_osc top_osc enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 270 ohm on; l=0.5 keeps the off leakage at ff 125 C near 20 nA
XRo2 top_osc vvar vss sky130_fd_pr__res_high_po_0p35 l={((1-k_var)*r_osc-rhead-270)/rpu} $ 27 kohm
XRo1 vvar vss vss sky130_fd_pr__res_high_po_0p35 l={(k_var*r_osc-rhead)/rpu} $ 81 kohm

* comparator string, 4.5 uA, gate loads only
XMsw_cmp top_cmp enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.1 kohm on
XRc3 top_cmp vhalf vss sky130_fd_pr__res_high_po_0p35 l={((1-k_mid)*r_cmp-rhead-1100)/rpu} $ 200 kohm
XRc2 vhalf vref_amp vss sky130_fd_pr__res_high_po_0p35 l={((k_mid-k_amp)*r_cmp-rhead)/rpu} $ 40 kohm
XRc1 vref_amp vss vss sky130_fd_pr__res_high_po_0p35 l={(k_amp*r_cmp-rhead)/rpu} $ 160 kohm

* Window taps. A 10 uA source into 45 kohm gives 0.45 V, and a 10 uA sink under 45 kohm from
* vdd gives vdd - 0.45 V, the full window. The inner string adds 210 kohm between the two, which
* moves its taps to vmid -/+ 0.35 (vdd - 0.9). No current flows in the select gates.
* XMref runs with about 0.5 to 0.9 V across it, and at ss -40 C a mirror unit with 1.3 V across
* it gives 4% more current. Each window source and sink therefore has a series resistor that
* puts its drain near the voltage of its own diode or of nr at typical.
XMwlf lo_full_drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
XRwlfd lo_full_drain lo_full vss sky130_fd_pr__res_high_po w=1 l={(54k-rhead1)/rpu1} $ 54 kohm, drain near nr
XRwlf lo_full vss vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref-rhead1)/rpu1} $ 45 kohm
XRwhf vdd hi_full vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref-rhead1)/rpu1} $ 45 kohm
XRwhfd hi_full hi_full_drain vss sky130_fd_pr__res_high_po w=1 l={(52k-rhead1)/rpu1} $ 52 kohm, drain near nw
XMwhf hi_full_drain nw vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XMnw
XMwli lo_in_drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
XRwlid lo_in_drain lo_in vss sky130_fd_pr__res_high_po w=1 l={(40k-rhead1)/rpu1} $ 40 kohm, drain near nr
XRwli lo_in vss vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref-rhead1)/rpu1} $ 45 kohm
XRwmi lo_in hi_in vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref*14/3-rhead1)/rpu1} $ 210 kohm
XMsw_win top_win enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 270 ohm on, breaks the inner string when off
XRwhi top_win hi_in vss sky130_fd_pr__res_high_po w=1 l={(0.45/iref-270-rhead1)/rpu1} $ 45 kohm less the switch
XRwhid hi_in hi_in_drain vss sky130_fd_pr__res_high_po w=1 l={(38k-rhead1)/rpu1} $ 38 kohm, drain near nw
XMwhi hi_in_drain nw vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XMnw
XMnwp nw_drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
XRnwd nw_drain nw vss sky130_fd_pr__res_high_po w=1 l={(16k-rhead1)/rpu1} $ 16 kohm, drain near nr
XMnw nw nw vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion for matching
XMnwoff nw enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state

* window select gates
XTlfn vwin_lo wide lo_full vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate loads only
XTlfp vwin_lo wideb lo_full vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTlin vwin_lo wideb lo_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTlip vwin_lo wide lo_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XThfn vwin_hi wide hi_full vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XThfp vwin_hi wideb hi_full vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XThin vwin_hi wideb hi_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XThip vwin_hi wide hi_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pair replica, 160 fingers of the pair's own 5 um unit at 0.2 uA/um, in weak inversion. There
* its gate sits 120 to 180 mV under the kit's threshold, and the spread over corners is the
* smallest of any fixed current density (56 mV, against 116 mV at 4 uA/um). Two branches lift
* the gate voltage by fixed drops, which puts vb_run 28 to 81 mV under the threshold (the weak
* corners closest) and vb_start 125 to 183 mV over it. The run branch is twelve units, so that
* vb_run recovers from the class-C step through about 1 kohm, and the start branch four (7.9 kohm).
XMrr1 vb_run pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twelve units, 120 uA, one instance a unit so that each draws its own mismatch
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
XRrr1 vb_run vrep vss sky130_fd_pr__res_high_po w=1 l={(run_lift/(4*iref)-rhead1)/rpu1} $ three 2.3 kohm in parallel, so that the heads stay a small share of the lift
XRrr2 vb_run vrep vss sky130_fd_pr__res_high_po w=1 l={(run_lift/(4*iref)-rhead1)/rpu1}
XRrr3 vb_run vrep vss sky130_fd_pr__res_high_po w=1 l={(run_lift/(4*iref)-rhead1)/rpu1}
XMss1 vb_start pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 40 uA
XMss2 vb_start pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMss3 vb_start pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMss4 vb_start pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRrs vb_start vrep vss sky130_fd_pr__res_high_po w=1 l={(start_lift/(4*iref)-rhead1)/rpu1} $ 7.5 kohm
XMrep vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98 $ 160 fingers of the pair's unit
XMrsoff vb_start enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state
XMrroff vb_run enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state

* Replica gate filter. In run mode the replica mirrors see pg through 4 Mohm, which with their
* own gates and 0.2 pF puts the corner near 40 kHz. In start mode the pair shorts the resistor,
* so that both taps follow pg at enable and are settled at the class-C step. The MIM is small
* and the resistor large because the reference amplifier slews the whole capacitance from vdd
* at enable with its 4 uA tail, at about 0.25 us per pF.
XRpr1 pg pg1 vss sky130_fd_pr__res_high_po_0p35 l={(r_replica/16-rhead)/rpu} $ sixteen segments, 4 Mohm in all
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
XCpr pg_replica vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF to vdd, so the gates follow a supply step
* Both bypass pairs are minimum lvt devices. lvt keeps them conducting at ss -40 C and 1.71 V,
* and their charge at the class-C step moves vb_run and vtank by less than 0.2 mV (step_vb_run_mv
* and step_vtank_mv of the bias bench, runs x-bias-sscold and x-bias-ffhot).
XTprn pg sel_start pg_replica vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, bypass in start mode
XTprp pg selb pg_replica vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum length of the lvt pfet

* Tank supply reference: one 10 uA unit and a PTAT share from the core into one resistor, so
* that vtank rises by about 0.6 mV/K. A stiff 0.6 V tap let code 15 die in run mode at 125 C,
* and 0.675 V there holds it, while 0.6 V at 27 C keeps the run swing and stress in budget.
XMtr vt_run_drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XRtrd vt_run_drain vt_run vss sky130_fd_pr__res_high_po w=1 l={(40k-rhead1)/rpu1} $ 40 kohm
XRtr vt_run vss vss sky130_fd_pr__res_high_po w=1 l={(vtank_flat/iref-rhead1)/rpu1} $ 40 kohm
* The PTAT share is taken from pn and turned round by a 3:4 pfet mirror. Seven more units on pp
* itself slowed the core's settling at ss 125 C past 1.8 us (doc/failures/vco-run-hold-hot-tank.md).
XMpt pt_d pn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XMpn, five core units
XMptd pt_d pt_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units
XMptm vt_run pt_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, about 5 uA at 27 C

* Tank reference filter. In run mode vt_ref follows the tap through 2 Mohm and 3 pF, a corner
* near 27 kHz. In start mode the pair bypasses the resistor, and the 3 pF behind the tap's
* 40 kohm keeps the 120 ns lag that about cancels the 30% overshoot of the reference current
* at enable. A new tap resistance needs the start-up overshoot checked again.
XRtf1 vt_run vt_run1 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu} $ eight segments, 2 Mohm in all
XRtf2 vt_run1 vt_run2 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf3 vt_run2 vt_run3 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf4 vt_run3 vt_run4 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf5 vt_run4 vt_run5 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf6 vt_run5 vt_run6 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf7 vt_run6 vt_run7 vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XRtf8 vt_run7 vt_ref vss sky130_fd_pr__res_high_po_0p35 l={(r_tank/8-rhead)/rpu}
XCtref vt_ref vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF
XTtbn vt_ref sel_start vt_run vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, bypass in start mode
XTtbp vt_ref selb vt_run vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum length of the lvt pfet

* tank regulator amplifier, 20 uA
* Both inputs go through matched lvt pfet followers, which lift the 0.6 V level by about 0.6 V
* into the range of an nfet pair. That keeps the pfet loads, and with them an output range up to
* the pass device's cut-off.
XMfs1 tank_up pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
XMf1 vss vtank tank_up tank_up sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ body on the source; wide, so the lift stays small
XMfs2 ref_up pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
XMf2 vss vt_ref ref_up ref_up sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMat tt nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five units of XMnb
XMa1 ta tank_up tt vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ l=1 for offset at a short delay
XMa2 tg ref_up tt vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMal1 ta ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the gate room to fall
XMal2 tg ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCtc tg tcz sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller, splits the gate and tank poles
XRtz tcz vtank vss sky130_fd_pr__res_high_po w=1 l={(2k-rhead1)/rpu1} $ 2 kohm zero
XMtoff tg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off state, pass device off

* pass device and tank decoupling
XMpass vtank tg vdd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.2 nf=200 ad=290 as=292.9 pd=2058 ps=2078.58 $ 6 mA at ss -40 C with the gate at the amplifier's 0.55 V floor; l=0.2 keeps the off leakage at ff 125 C near 30 nA
XRbleed vtank vss vss sky130_fd_pr__res_high_po w=1 l={(10k-rhead1)/rpu1} $ 10 kohm, holds the level with the core stopped
XMtdis vtank enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drains the decoupling when off
XCt1 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF each, 40 pF in all for the 9.6 GHz pulses
XCt2 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt3 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt4 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt5 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt6 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt7 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCt8 vtank vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* tap decoupling
* The core's gates and DC blocks, about 2.4 pF, move by about 0.2 V at each bias change and
* share their charge with the tap they are switched to. 33 pF keeps vb_run's kick near 15 mV.
* vb_start has only 8 pF, so that at enable it still rises ahead of vtank and the core's swing
* builds while vtank is ramping. With 16 pF the swing built on a settled vtank, and the drop of
* the core's current at that moment lifted vtank by 31 mV at ss -40 C.
XCvs vb_start vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF
XCvr1 vb_run vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF each, 33 pF in all
XCvr2 vb_run vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCvr3 vb_run vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCvr4 vb_run vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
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
XCc pg ncz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF Miller, half the slew time of 1 pF at enable
XRz ncz nr vss sky130_fd_pr__res_high_po_0p35 l=61 $ 62 kohm keeps the Miller zero in the left half-plane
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
cwtank vtank vss 50f $ 250 um of wide metal to the centre tap
cwamp vref_amp vss 30f $ 300 um to the peak detector
cwlo vwin_lo vss 20f $ 200 um to the window monitor
cwhi vwin_hi vss 20f $ 200 um to the window monitor
.ends bias
