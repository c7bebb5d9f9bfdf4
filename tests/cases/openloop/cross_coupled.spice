* Cross-coupled NMOS core with the instance names of vco_core, on level-1 devices
* Ports match vco_core. Only vb_start biases the pair, the other control pins are unused.

.model toy_nmos nmos level=1 vto=0.8 kp=100u lambda=0.05 tox=11.4n

.subckt toy_fet d g s b
M1 d g s b toy_nmos w=150u l=0.5u
.ends

.subckt toy_block a b
C1 a b 2p
.ends

.subckt vco_core tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss
XMP tank_p gp vss vss toy_fet
XMN tank_n gn vss vss toy_fet
XCBP tank_n gp toy_block
XCBN tank_p gn toy_block
RBP gp vb_start 10k
RBN gn vb_start 10k
CTP tank_p vss 1.85p
CTN tank_n vss 1.85p
.ends

.subckt toy_coil tank_p tank_n ct vss
LP tank_p midp 0.55n
RP midp ct 1.66
LN tank_n midn 0.55n
RN midn ct 1.66
.ends
