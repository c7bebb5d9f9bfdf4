# A fast drop of the core's current lifts the tank supply

A scratch run of the `vco` bench with the bias cell (tt_027C_1v80, schematic) restarted the core with the tank supply already at its level. The pair drew 8 mA before the swing built and about 5 mA after, a step of 3 mA in about 2 ns, and vtank rose from 0.596 to 0.722 V in 4 ns and took about 50 ns to return. The core would like it held within about 20 mV, because the swing, and with it the oxide stress, follows vtank.

The 40 pF of decoupling alone rises by 150 mV for that charge, and the regulator loop crosses over near 20 MHz, so it answers in about 8 ns. A scratch step test of the bias cell alone with the load falling from 8 to 5 mA in 2 ns gave 111 mV of overshoot and 117 mV of undershoot on the way back.

One attempt is recorded. A 30 um nfet shunt from vtank to vss, its gate idling at vb_run (just under the threshold of the same device) and coupled to vtank through 0.5 pF for about 10 ns, was meant to sink the excess while vtank rose. The same step test gave 105 mV. Idling at 40 to 160 uA, the shunt gains only about twelve times its current for a 90 mV kick on its gate, far short of 3 mA. A shunt wide enough would idle at close to a milliampere, so it was taken out.

In the normal sequence the case does not arise, because the core and the bias share en and the swing builds while vtank is still ramping up with the reference. The `regulator` bench shows that sequence, and the class-C step, which moves the load by about 1.5 mA over tens of ns. A restart of a stopped core with the tank supply already up is not met. The logic makes it after a loss of amp_ok in STEP or LOCKED, because it goes back to BIAS_UP with en held high. The `vco` bench's boost deck starts the core the same way, and scratch reruns of that deck from the CI run of commit 10cb018 on the extracted core (`vco-compensation-gate-stress.md`) lifted vtank from 0.571 to 0.776 V at ff and from 0.608 to 0.704 V at tt, with the compensation gate at 2.30 and 1.99 V. The open item is `amp-restart` in `signoff/pending`. Neither a restart through OFF in the logic nor a regulator that can sink is built.
