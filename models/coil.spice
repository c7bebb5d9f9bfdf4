* Centre-tapped differential coil, pi model, Q = 10 at 4.8 GHz (differential, ct at AC ground)
*
* 1.96 nH differential (0.98 nH a half). The centre tap sits on vtank, which sets the swing, and
* the pair's current follows the tank's loss conductance, which falls as L rises at a fixed Q.
* The coil was 2.29 nH against the schematic core with estimated wire loads. The extracted core
* carries more fixed capacitance on each tank node and topped out at 4.84 GHz with it, and with
* 2.06 nH the slow corner at -40 C still reached only 4.94 GHz, so the coil is 1.96 nH to put
* 4.8 GHz near the middle of the range at every corner and crossing (runs in
* doc/failures/vco-extracted-top-band.md). Series R of 2.73 ohm a half
* and 20 fF with 498 ohm to vss at each end give Q near 10.

.subckt coil tank_p tank_n ct vss

* series branch, each half
L_P tank_p mid_p 0.98n
R_P mid_p ct 2.73
L_N tank_n mid_n 0.98n
R_N mid_n ct 2.73

* oxide capacitance and substrate loss at the ends
C_SUB_P tank_p sub_p 20f
R_SUB_P sub_p vss 498
C_SUB_N tank_n sub_n 20f
R_SUB_N sub_n vss 498

.ends coil
