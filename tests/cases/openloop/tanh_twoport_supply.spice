* Tanh two-port whose transconductance scales with a supply that sags under a load of 0.5 v(in)^2
* The supply answers through 100 ohm and 0.5 nF, 50 ns, which is longer than a run.

.subckt tanh_supply_twoport in out ref sup
Rin in ref 200
Bm ref out I = 2m * tanh(v(in, ref) / 0.1) * v(sup)
Rt out ref 200
Ct out ref 4p
Lt out ref 6.332574e-9
.ends

X1 p1 p2 vg sup tanh_supply_twoport
Rfloat vg bias 1meg
Vfloat bias 0 0.9

* supply and its load, sensed on the way out of sup
Vsup sup_src 0 1
Rsup sup_src sup 100
Csup sup 0 0.5n
Vsense sup_load sup 0
Bload sup_load 0 I = 0.5 * v(p1, vg) * v(p1, vg)
