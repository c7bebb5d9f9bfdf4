# The pair without a tail had no amplitude control

The first core was the pair (120 um a side), gate DC blocks and bias resistors, the varactors and the bank, with nothing else setting the swing. The `vco` bench at tt_027C_1v80 (run `signoff sim build/dev/vco/dev.toml vco --corner tt_027C_1v80`, schematic) gave amplitude_run_v 1.62, amplitude_boost_v 1.73, core_power_mw 11.3, kvco_mhz_per_v 64, overlap_pct -30 and peak_thin_oxide_v 2.98.

With the sources on vss and no tail, nothing ties the pair's current to the swing. We computed the describing function of the pair from its DC characteristic and it agreed with the transients to about 10%. With the gates below threshold, the fundamental transconductance rises with amplitude, so the small-amplitude point is unstable and the swing grows until the conducting device's drain falls below its gate by a threshold (1.2 to 1.8 V a side). With the gates above threshold it compresses only weakly before triode. A swing of 0.4 to 0.7 V was possible only with less than about 2 dB of excess gain, which no corner spread or start margin allows. The 1.6 V swing smeared the varactor's C-V over most of its range, and the off bank switches saw nearly 3 V between their plates.

A diode-connected pfet_01v8 each way across the tank (4/0.15 um, nwell on its source) now clips the swing. With the final core the same bench gives 0.62 V in run and 0.84 V in boost at tt_027C_1v80, 322 MHz/V and 1.94 V of stress. The limiter is an addition to the architecture's list of core parts. The pair had to grow to 150 um, because the limited swing gives less class-C transconductance, and the run bias had to rise (see vco-run-bias-slow-corner).
