* Detector stand-in with XSPICE vectors and an open output
.subckt pfd ref fb up dn vdd vss
aadc [ref fb] [refd fbd] beh_adc
aup high refd null rst upd beh_dff
adn high fbd null rst dnd beh_dff
arst [upd dnd] rst beh_and
ahigh high beh_one
adac [upd dnd] [up dn] beh_dac
.ends pfd
