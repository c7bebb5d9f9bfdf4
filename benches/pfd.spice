Komtra detector bench: late flag with the feedback leading, lagging and aligned, and the reset pulse
.param lag=0
.param period={1/150e6}

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias in run mode
Vbias_en bias_en 0 {vdd}
Vsel sel_start 0 0
Vwide wide 0 {vdd}
Xbias bias_en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp
+ vwin_lo vwin_hi vdd vss bias
* buffer's input diode
XMcml icml_ref icml_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Camp vref_amp vss 5f

* pump output held at mid-rail
Vctrl vctrl 0 {vdd/2}

* clocks through 50 ohm and an inverter of the previous stage
Vref refsrc 0 pulse({vdd} 0 1n 50p 50p {period/2-50p} {period})
Vfb fbsrc 0 pulse({vdd} 0 {1n+lag} 50p 50p {period/2-50p} {period})
Rref refsrc refin 50
Rfb fbsrc fbin 50
XMrp ref refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrn ref refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfp fb fbin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfn fb fbin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector with the pump as its load
Xpfd ref fb up upb dn dnb late vdd vss pfd
Xcp up upb dn dnb vdd vdd vss icp_ref vmid vctrl vdd vss cp
* logic flip-flop input
Clate late vss 5f
* detector starts idle
.ic v(xpfd.qu)=0 v(xpfd.qd)=0

* eight reference cycles for each feedback offset
.control
set wr_singlescale
set wr_vecnames
alterparam lag=-1n
reset
tran 10p 53.33333333n 0 10p
wrdata lead.txt v(up) v(dn) v(late)
alterparam lag=1n
reset
tran 10p 53.33333333n 0 10p
wrdata lag.txt v(up) v(dn) v(late)
alterparam lag=0
reset
tran 10p 53.33333333n 0 10p
wrdata aligned.txt v(up) v(dn) v(late)
.endc
.end
