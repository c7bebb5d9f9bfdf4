# First divider stage too slow at the slow corner

The first TSPC divide-by-2 used standard-threshold devices (p-latch pfets 1.5 um, all other devices 1 um or less). Driven by a 50 ohm pulse with edges of a quarter period, it dropped edges above 5.5 GHz at ss_125C_1v71 (scratch run `sweep_tspc`). Widening the input p-latch made it worse, since qb then carries more gate.

The first two stages became a cell of their own, `tspc_div2_fast`, with nfet_01v8_lvt throughout and a coordinate search over the widths at ss_125C_1v71 (scratch run `coord`). It reached 8 GHz with the same pulse and 7 GHz behind the real buffer.
