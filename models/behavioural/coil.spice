* Behavioural coil stand-in: a plain centre-tapped 1 nH with Q of 10
.subckt coil tank_p tank_n ct vss
lp tank_p ct 0.5n
ln tank_n ct 0.5n
rp tank_p ct 3k
rn tank_n ct 3k
.ends coil
