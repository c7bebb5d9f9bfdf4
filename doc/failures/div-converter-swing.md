# CML-to-CMOS converter lost its swing above 5 GHz

The first converter had three inverting stages after the AC coupling: a self-biased inverter on each side, a weak cross-coupled pair between the two sides, then a 2 um and a 4 um driver (nfet widths, pfets twice as wide). In the scratch run `buf_tb` at tt_027C_1v80 `lo` stayed low at 4.8 GHz. The latch pulled the two self-biased outputs away from their trip points, and each stage ran near a fanout of 2.5 at a half period of about 100 ps, so the swing shrank stage by stage.

Removing the latch and widening the stages made tt divide to 5.5 GHz, but at ss_125C_1v71 `lo` still fell to 1.05 V peak at 6 GHz and its duty cycle to 30% (scratch run `evalbuf`). The converter is now two stages: the self-biased inverter (nfet_01v8_lvt 4 um, pfet 8 um) drives the `lo` driver directly (nfet_01v8_lvt 6 um, pfet 9 um). The lvt nfets gain most where the input sits near mid-rail. The same run then gave a full `lo` swing to 7.5 GHz and a duty cycle within 50 ± 1% at ss_125C_1v71.
