* Behavioural window monitor
.subckt vmon vctrl vwin_lo vwin_hi en vc_lo vc_hi vdd vss
blo vc_lo vss v=(v(vctrl)<v(vwin_lo) ? v(vdd) : 0)
bhi vc_hi vss v=(v(vctrl)>v(vwin_hi) ? v(vdd) : 0)
.ends vmon
