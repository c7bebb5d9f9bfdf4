* Behavioural tri-state detector with a 150 ps reset delay
.subckt pfd ref fb up upb dn dnb late vdd vss
aadc [ref fb] [refd fbd] beh_adc
ahigh high beh_one
.model beh_one d_pullup(load=0)
aup high refd null rst upd upbd beh_dff
adn high fbd null rst dnd dnbd beh_dff
arst [upd dnd] rst beh_and
adac [upd upbd dnd dnbd] [up upb dn dnb] beh_dac
blate late vss v=0
.ends pfd
