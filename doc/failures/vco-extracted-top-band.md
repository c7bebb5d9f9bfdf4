# Extracted core below the top of the tuning range

The first drawn core passed DRC and LVS, but the `vco` bench on its extracted netlist (capacitance
only) reached 4.839 GHz at tt_027C_1v80, 4.850 GHz at ss_125C_1v71 and 4.863 GHz at ff_n40C_1v89
against the 4.92 GHz of tuning_high. The lock band moved to code 0 with vctrl at 1.17 V
(scratch run `ext1`, `signoff sim signoff/komtra.toml vco openloop`, extracted layout).

The schematic carried 12 fF of estimated wire load on each tank node and reached 5.24 GHz. The
extraction puts about 200 fF on `tank_p` instead: 49 fF to vss, 47 fF to the pair's far gate
(`gn`), 27 fF to the compensation gate, 23 to 26 fF to each varactor gate and 21 fF to the bank's
bottom plates. Most of it is the fringe of the MIMs' top plates and the metal 4 over them, which
the schematic's MIM model does not hold.

The fix re-centres the range with the coil, which stays a model outside the cell: 2.06 nH in
place of 2.29 nH, with the series resistance scaled to keep Q near 10. The start gain margin on
the extracted core read 10.35 dB at worst before the change (ff, code 15), and a smaller coil at
the same Q lowers the tank's parallel resistance by about 5%, about 0.45 dB.

With the 2.06 nH coil, `signoff run signoff/vco_core.toml` (code 0 in run mode on the extracted
core, the bias, buffer, first divider and detector as schematics) read 5.109 GHz at
tt_027C_1v80, 5.117 GHz at ss_125C_1v71 and 5.134 GHz at ff_n40C_1v89. The slow corner at
-40 C reached only 4.938 GHz (run `vco-ext2-sscold`), and the larger lower varactor slice of
`loop-bandwidth-extracted-kvco.md` costs about 0.7% more, so the coil is now 1.96 nH.
