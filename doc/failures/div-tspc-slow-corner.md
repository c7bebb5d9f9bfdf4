# First divider stage too slow at the slow corner

The first TSPC divide-by-2 used standard-threshold devices (p-latch pfets 1.5 um, all other devices 1 um or less). Driven by a 50 ohm pulse with edges of a quarter period, it dropped edges above 5.5 GHz at ss_125C_1v71 (scratch run `sweep_tspc`). Widening the input p-latch made it worse, since qb then carries more gate.

The first two stages became a cell of their own, `tspc_div2_fast`, with nfet_01v8_lvt throughout and a coordinate search over the widths at ss_125C_1v71 (scratch run `coord`). It reached 8 GHz with the same pulse and 7 GHz behind the real buffer.

The divider testbench then ran once at a crossing outside the three corners, ss process at -40 C and 1.71 V with high resistors and capacitors (scratch run `cross_ss_cold`). The first stage divided by 4 from 5.4 GHz up, against about 5.7 GHz needed. At -40 C the ss pfet gives about 124 uA/um against 404 uA/um for the nfet, and the precharge of n2 reached only 0.75 V in the clock-low phase. `lo` also swung only down to 0.2 V, with a duty cycle of 53%.

Wider precharge or latch pfets alone did not help, because they load `lo` and slow its edges. A random search with a fixed seed over the buffer's converter and the fast cell together, judged on the worst of the slow cases (scratch runs `es1`, `es2` and `es3`, the last adding ss_125C_1v71 with low passives), moved the `lo` driver to a stronger nfet (duty cycle 44 to 48%), raised the CML swing and reshaped the fast cell. The divider testbench then gave top_ghz of 6.2 at ss -40 C, 6.2 at ss_125C_1v71 with low passives, and the full 6.6 GHz of its sweep at ss_125C_1v71, tt_027C_1v80 and ff_n40C_1v89 (schematic).

At ss -40 C and 6 GHz the first stage also needs about 3 ns from its operating point before it divides by 2 cleanly, so the testbench starts counting at 4 ns.
