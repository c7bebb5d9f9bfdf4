# Class-C shift of the extracted core

On the extracted core the class-C step raised the frequency of the locked band by 0.68% at
tt_027C_1v80, 0.32% at ss_125C_1v71 and 0.60% at ff_n40C_1v89 (run `vco-ext1` of the `vco`
bench, 2.06 nH coil), against 0.06%, 0.19% and 0.05% on the schematic and the 0.5% budget. The
compensation MOS capacitor, sized on the schematic, takes off about 5.2% of the pair's 5.5%
step, and the extracted core leaves about 0.6% more to take off.

The compensation devices `XMCP` and `XMCN` went from 50 to 56 um, which gave 0.22%, 0.08% and
0.26% (run `vco-ext2`), and then to 59 um with the larger lower varactor slice and the 1.96 nH
coil. At the slow corner and -40 C the shift is larger than at any corner of CI: 0.73% with
56 um and 0.79% with 59 um (runs `vco-ext2-sscold` and `vco-ext4-sscold`), because the pair's
own step grows when cold while the compensation's does not. A fixed size that centres the three
corners cannot also bring that crossing under 0.5%.
