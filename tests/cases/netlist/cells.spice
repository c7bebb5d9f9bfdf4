* Two cells and a top level, in the forms the reader has to take apart

.param lmin=0.15

.subckt inverter a y vdd vss params: wn=1 wp=2
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lmin} $ pull-down
XP y a vdd vdd sky130_fd_pr__pfet_01v8
* the pull-up's size follows on its own line
+ w = {wp * 2} l={lmin}
+ nf=1
Cload y vss 2f ; wiring
.ends inverter

.subckt buffer in out vdd vss
X1 in mid vdd vss inverter wn=0.5 wp=1
X2 mid out vdd vss inverter
R1 out vss 1meg
.ends buffer

Vdd vdd 0 1.8
Vin in 0 pwl(0 0 1n 1.8)
Xbuf in out vdd 0 buffer
