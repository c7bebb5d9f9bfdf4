# Charge per cycle wrong with a coarse time step

To shorten the `pump` bench, the largest time step of its detector and pump runs was raised from 10 ps to 50 ps. With the feedback stepped from 20 ps ahead to 20 ps behind the reference in 10 ps steps, the net charge per cycle read -17.6, -8.9, -4.1, 8.6 and 10.2 fC at 50 ps (scratch run `tm5e-11`, tt_027C_1v80), against -10.5, -6.4, -2.5, 1.4 and 5.5 fC at 10 ps (scratch run `tm1e-11`). At 20 ps the readings still scattered by about 0.3 fC, which is close to 1 ps of balance. The solver takes long steps between the pulses and lands on the end of a reset pulse, which is timed inside the detector and sets no breakpoint, with too coarse a step.

The bench keeps a largest step of 10 ps in every balance run. The enable runs take up to 20 ps,
because the enable error compares two runs with the same pulses (see `pump-gain-coarse-step.md`
for the oscillator's runs).
