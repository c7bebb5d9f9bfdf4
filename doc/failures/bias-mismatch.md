# Mismatch of the reference current

The first PTAT reference ran its pfet mirrors and its nfet output mirror in weak inversion. Ten fixed-seed mismatch samples of the `bias` bench at tt_027C_1v80 gave a standard deviation of icp_ua of 1.06 uA (5.3%), and 0.88 uA (4.4%) once the core pair was enlarged. A per-sample breakdown of the second set in a scratch deck showed the PTAT current through its weak-inversion mirrors spread from 3.0 to 4.2 uA, and the 1:2 output mirror from 1.92 to 2.04.

The pair of the core went from 10/0.5 to 20/1 um, and the PTAT current reaches nr through a 4/4 nfet mirror in strong inversion. The core pfets are now lvt of 1/4 um, also in strong inversion, and the output mirrors lvt of 4/2 um. The same ten samples of the final cell give 0.36 uA (1.8%), and 2.0% for icp_r_v.

Larger mirrors slowed the start. With 2/8 pfets in the core the currents took over 2 us to settle, and 1/4 pfets with twice the core current (0.8 uA) brought the slowest output back to 0.62 us at ss_125C_1v71.
