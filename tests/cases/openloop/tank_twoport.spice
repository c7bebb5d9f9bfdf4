* Tank two-port with a transconductor and a bridging capacitor, referenced to a floating node
* Closed on itself it has G = gm Rp / (1 + jQ(f/f0 - f0/f)) with Rp = Rin || Rt = 100 ohm,
* gm Rp = 2, f0 = 1 GHz and Q = 2 pi f0 Ct Rp = 2.513, whatever the value of Cf.

.subckt tank_twoport in out ref
Rin in ref 200
Gm ref out in ref 20m
Rt out ref 200
Ct out ref 4p
Lt out ref 6.332574e-9
Cf in out 1p
.ends

X1 p1 p2 vg tank_twoport
Rfloat vg bias 1meg
Vfloat bias 0 0.9
