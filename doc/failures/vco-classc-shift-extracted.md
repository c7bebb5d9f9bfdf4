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

With the PTAT tank supply the shift was, by width of `XMCP`/`XMCN` (the `vco` bench prints
its size, not its sign):

| width | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C | run |
|---|---|---|---|---|---|
| 59 um | 0.28% | 0.34% | 0.58% | 1.04% | `vco-ext5`, `vco-ext5-sscold` |
| 63 um | 0.04% | 0.56% | 0.41% | not run | `vco-ext7` |
| 67 um | 0.15% | 0.76% | 0.13% | 0.52% | `vco-ext6`, `vco-ext6-sscold` |

At tt the size falls from 0.28% to 0.04% and rises to 0.15%, which suggests that the shift
changes sign between 63 and 67 um there, while at the slow corner at 125 C it grows with the
width. No width tried holds all four under 0.5%. The core keeps 67 um, which holds tt and ff inside 0.5% and
brings the cold crossing from 1.04% to 0.52%. The logic copes with the shift that the model
fits from it (run `model-ext6`): the `logic` bench passes all 33 cases (run `logic-r3`, and the
CI run of commit 10cb018). The shift at ss_125C_1v71 and at the cold crossing stays over the
0.5% budget, in the pending list.
