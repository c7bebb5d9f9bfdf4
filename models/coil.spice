* Centre-tapped differential coil, pi model, Q = 10 at 4.8 GHz (differential, ct at AC ground)
*
* 2.29 nH differential (1.145 nH a half). The centre tap sits on vtank, which sets the swing, and
* the pair's current follows the tank's loss conductance, which falls as L rises at a fixed Q.
* 2.29 nH is about the most that still reaches 5.35 GHz at typical with the thin pair, the
* varactors, the bank's off capacitance, the run-mode compensation cell and the real buffer and
* peak detector on the tank. Series R of 3.19 ohm a half and 20 fF with 498 ohm to vss at each
* end give Q = 10.0.

.subckt coil tank_p tank_n ct vss

* series branch, each half
L_P tank_p mid_p 1.145n
R_P mid_p ct 3.19
L_N tank_n mid_n 1.145n
R_N mid_n ct 3.19

* oxide capacitance and substrate loss at the ends
C_SUB_P tank_p sub_p 20f
R_SUB_P sub_p vss 498
C_SUB_N tank_n sub_n 20f
R_SUB_N sub_n vss 498

.ends coil
