* Tri-state phase-frequency detector with reset delay and late flag

* inverter, minimum by default
.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pfd_inv

* nand2, series nfets doubled to match the inverter
* The series pair shares one strip at x, so each side carries half of it.
.subckt pfd_nand2 a b y vdd vss wn=0.84 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a x vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.145} pd={2*(wn+0.29)} ps={wn+0.29}
XMNB x b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.145} as={wn*0.29} pd={wn+0.29} ps={2*(wn+0.29)}
.ends pfd_nand2

* nor2, series pfets doubled, sharing x as in the nand2
.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
XMPA x a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.145} as={wp*0.29} pd={wp+0.29} ps={2*(wp+0.29)}
XMPB y b x vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.145} pd={2*(wp+0.29)} ps={wp+0.29}
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pfd_nor2

* transmission gate, on when en is high
.subckt pfd_tg a b en enb vdd vss wn=0.42 wp=0.84
XMN a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_tg

* rising-edge flip-flop with asynchronous reset
* The master resets through its nand too, or with d tied high q would set again as rst falls.
.subckt pfd_dff d clk rst rstb q vdd vss
Xclkb clk clkb vdd vss pfd_inv
* master, open while clk is low
Xt1 d a clkb clk vdd vss pfd_tg
Xm1 a rstb b vdd vss pfd_nand2
Xm2 b c vdd vss pfd_inv
Xt2 c a clk clkb vdd vss pfd_tg
* slave, open while clk is high
Xt3 b s clk clkb vdd vss pfd_tg
Xs1 s rst q vdd vss pfd_nor2 wn=0.84 wp=3.36
Xs2 q f vdd vss pfd_inv
Xt4 f s clkb clk vdd vss pfd_tg
.ends pfd_dff

* delay stage, long channels for a slow and even edge
.subckt pfd_delay a y vdd vss
Xi1 a m vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3
Xi2 m y vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3
.ends pfd_delay

* complementary outputs of one channel, two stages from n1 on each side
.subckt pfd_outs q pos neg vdd vss
Xa q n1 vdd vss pfd_inv wn=0.84 wp=1.68
Xb n1 n2 vdd vss pfd_inv wn=0.84 wp=1.68
Xc n2 neg vdd vss pfd_inv wn=1.5 wp=3
Xt n1 n3 vdd vss vdd vss pfd_tg wn=0.5 wp=1 $ narrow, so pos and neg cross within a few ps
Xd n3 pos vdd vss pfd_inv wn=1.5 wp=3
.ends pfd_outs

.subckt pfd ref fb up upb dn dnb late vdd vss

* core flip-flops, d tied high
Xfu vdd ref rst rstb qu vdd vss pfd_dff
Xfd vdd fb rst rstb qd vdd vss pfd_dff

* reset path with its delay
Xrn qu qd rn vdd vss pfd_nand2
Xr1 rn r1 vdd vss pfd_delay
Xr2 r1 rst vdd vss pfd_inv wn=0.84 wp=1.68
Xr3 rst rstb vdd vss pfd_inv wn=0.84 wp=1.68

* outputs to the pump
Xou qu up upb vdd vss pfd_outs
Xod qd dn dnb vdd vss pfd_outs

* late flag, sampled seven delay stages after each input edge
Xlr1 ref lr1 vdd vss pfd_delay
Xlr2 lr1 lr2 vdd vss pfd_delay
Xlr3 lr2 lr3 vdd vss pfd_delay
Xlr4 lr3 lr4 vdd vss pfd_delay
Xlr5 lr4 lr5 vdd vss pfd_delay
Xlr6 lr5 lr6 vdd vss pfd_delay
Xlr7 lr6 lr7 vdd vss pfd_delay
Xlf1 fb lf1 vdd vss pfd_delay
Xlf2 lf1 lf2 vdd vss pfd_delay
Xlf3 lf2 lf3 vdd vss pfd_delay
Xlf4 lf3 lf4 vdd vss pfd_delay
Xlf5 lf4 lf5 vdd vss pfd_delay
Xlf6 lf5 lf6 vdd vss pfd_delay
Xlf7 lf6 lf7 vdd vss pfd_delay
* samplers, reset held off
Xsu qu lr7 vss vdd su vdd vss pfd_dff
Xsd qd lf7 vss vdd sd vdd vss pfd_dff
Xln su sd ln vdd vss pfd_nor2
Xlo ln late vdd vss pfd_inv

* estimated wire loads
cwqu qu vss 2f
cwqd qd vss 2f
cwrst rst vss 3f
cwrstb rstb vss 3f
cwup up vss 5f
cwupb upb vss 5f
cwdn dn vss 5f
cwdnb dnb vss 5f
.ends pfd
