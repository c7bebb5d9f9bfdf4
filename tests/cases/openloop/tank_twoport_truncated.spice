* Tank two-port cut short inside its subcircuit, as a truncated netlist

.subckt tank_twoport in out ref
Rin in ref 200
Gm ref out in ref 20m
Rt out ref 200
Ct out ref 4p
Lt out r