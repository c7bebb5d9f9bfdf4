* Tank two-port whose transconductor limits as 2 mA tanh(v / 0.1 V), with no reverse path
* Small-signal gm Rp = 2 as in the linear case, so |G| at f0 halves at the amplitude
* where the describing function of the tanh halves.

.subckt tanh_twoport in out ref
Rin in ref 200
Bm ref out I = 2m * tanh(v(in, ref) / 0.1)
Rt out ref 200
Ct out ref 4p
Lt out ref 6.332574e-9
.ends

X1 p1 p2 vg tanh_twoport
Rfloat vg bias 1meg
Vfloat bias 0 0.9
