# Pump current missing for 100 ns after enable

The first `cp` switched itself off by cutting its nfet reference off the tail gate line and grounding that line, and by pulling the pfet tail gate line to vdd. In a scratch run (`en_old`, tt_027C_1v80, an ideal 20 uA reference, up held on and vctrl held at 0.9 V) the up current was still zero 30 ns after `en` rose and reached 82% of its settled 396 uA only after 180 ns. The dn current reached 70% after 80 ns. Each line carries about 3 pF of tail gate (40 nfet units of 4/2 um, 41 pfet units of 8/1 um and a 0.45 pF MIM), which the 20 uA reference has to slew on its own, and the two lines slew at different rates.

The bias lines now stay biased whenever the reference current flows. While `en` or `ref_ok` is low, two switches send both tail currents to the dump node, which keeps the tails in saturation, and a series switch between each tail and its steering pair opens both pairs. Enabling then moves only the current path. The `pump` bench enables the pump 1.5 ns ahead of a reference edge, with the feedback 1 ns behind or ahead of it, and compares the charge of that first cycle with the same cycle of a pump that was on from the start. At tt_027C_1v80 the first pump read 101% off with the feedback behind and 99% with it ahead (scratch run `oldcp/run2`, the first `cp` in the present bench), and the present one reads 1.2% and 0.1% (scratch run `en-new`).
