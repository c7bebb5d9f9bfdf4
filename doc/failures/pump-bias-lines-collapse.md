# Pump current missing for 100 ns after enable

The first `cp` switched itself off by cutting its nfet reference off the tail gate line and grounding that line, and by pulling the pfet tail gate line to vdd. In a scratch run (`en_old`, tt_027C_1v80, an ideal 20 uA reference, up held on and vctrl held at 0.9 V) the up current was still zero 30 ns after `en` rose and reached 82% of its settled 396 uA only after 180 ns. The dn current reached 70% after 80 ns. Each line carries about 3 pF of tail gate (40 nfet units of 4/2 um, 41 pfet units of 8/1 um and a 0.45 pF MIM), which the 20 uA reference has to slew on its own, and the two lines slew at different rates.

The bias lines now stay biased whenever the reference current flows. While `en` or `ref_ok` is low, two switches send both tail currents to the dump node, which keeps the tails in saturation, and a series switch between each tail and its steering pair opens both pairs. Enabling then moves only the current path. The `pump` bench case that enables the pump 1.5 ns before a reference edge, with the feedback 1 ns behind or ahead of it, gives a first-cycle charge within 0.8% (up) and 1.2% (dn) of the charge three cycles later at tt_027C_1v80 (scratch run `f1`).
