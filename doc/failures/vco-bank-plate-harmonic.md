# The plates of an on bank bit dipped below vss

With the thin pair on a 0.6 V tank supply, the largest terminal-pair voltage at ff_n40C_1v89 was
an on bank switch from its gate (the bit at 1.89 V) to its plate, 1.97 V (scratch staircase in
code 15, schematic). The plates of an on bit swung by 60 mV in run and 90 mV in boost about vss.
Doubling every switch changed this by only 10 mV. The tank's waveform is flat at the bottom and
peaked at the top, so it carries a large common-mode second harmonic. The differential switch
does not see it, and only the quarter-size pull-downs held the plates against it.

The pull-downs are now half the size of their switch, which brought the on plates to within
about 40 mV of vss and the figure to 1.94 V. The compensation cell's pull-downs are the same
size as its switch. The same harmonic kicked the decode node s_run 90 mV below vss through the
off compensation cell, and the select edges kicked enb by 65 mV, so s_run, s_start and enb now
carry a 0.1 pF MIM each. In the `vco` bench, whose bit sources have 1 kohm, the off MSB's plates
also pulled b3 about 60 mV below vss at ff_n40C_1v89 (run-mode figure 1.952 V), so the four bit
inputs carry the same MIM, which brought the figure to 1.947 V.
