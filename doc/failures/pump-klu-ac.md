# Impedance at vctrl moved by the KLU solver

To save CPU time, the `pump` bench was moved to the KLU solver in all its runs. Its transients gave the default solver's figures to the printed digits: the net charge per cycle at the three lags of the lock point read -12.9499, -2.3726 and 8.2408 fC with both solvers at ff_n40C_1v89, and Kvco at typical read 307.19 MHz/V with both (scratch runs in `build/dev/pump/exp`). The ac run at 150 MHz did not. At ff_n40C_1v89 the impedance at vctrl read 503.8 ohm at the lock point and 533.8 ohm at the high point, against 487.5 and 496.1 ohm with the default solver, so vctrl_shunt_pf read 2.084 pF against 2.146 pF and the spur at the high point moved by 0.7 dB (run `new2_ff_n40C_1v89`). At tt_027C_1v80 the two solvers agreed. The operating points of the two runs were the same to within 1 mV on every node, so the difference lies in the ac solution itself. We did not find its cause. KLU is already known to break `.noise` in this ngspice.

The ac analyses now run with the default solver, in the deck of the up current ahead of its transient, and only the enable, balance and gain transients use KLU. The two short runs of the pump currents keep the default solver anyway. With KLU their operating point needed true gmin stepping, and each run took about 0.5 s longer.
