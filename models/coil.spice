* Centre-tapped differential coil, pi model, Q = 10 at 4.8 GHz (differential, ct at AC ground)
*
* 3.0 nH differential (1.5 nH a half). The pair's swing is set by the triode limit rather
* than by a tail current, so its power follows the tank's loss conductance, which falls as L
* rises at a fixed Q. 3.0 nH is about the most that still tunes to 5.35 GHz with the pair,
* the varactors, the bank's off capacitance and the 40 fF of buffer and detector on each side
* (0.59 pF a side at 5.35 GHz).

.subckt coil tank_p tank_n ct vss

* series branch, each half
L_P tank_p mid_p 1.35n
R_P mid_p ct 3.70
L_N tank_n mid_n 1.35n
R_N mid_n ct 3.70

* oxide capacitance and substrate loss at the ends
C_SUB_P tank_p sub_p 20f
R_SUB_P sub_p vss 498
C_SUB_N tank_n sub_n 20f
R_SUB_N sub_n vss 498

.ends coil
