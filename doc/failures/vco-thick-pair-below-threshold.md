# The g5v0d10v5 pair could not run below threshold

With the limiter gone and the coil's centre tap on an ideal 0.9 V supply, the core kept its
g5v0d10v5 pair (l=0.5, 10 um fingers) and its 0.75 pF DC blocks. Each band was started at the
start bias and stepped to a run bias 40 mV below the pair's threshold (scratch transients of the
core and coil with 40 fF of load a side, vctrl 0.45 V, tt_027C_1v80, schematic). Three widths
were tried:

| Pair | Code 0 in run | Code 15 in run |
|---|---|---|
| 150 um, nf=15 | 0.85 V | stopped after about 80 ns |
| 300 um, nf=30 | 0.77 V | stopped |
| 450 um, nf=45 | 0.78 V | stopped |

With no tail the swing is held by the pair's triode region, so each device must deliver its
current pulse with only 0.1 to 0.2 V on its drain, from a gate that rises only the coupled
swing above a bias below threshold. A describing function of the kit's DC characteristic agreed
with the transients on which cases held and on the swing of code 0 (0.85 V). It gave a largest
loop gain of 0.86 for the 150 um pair in code 15 at tt, and about 0.5 at ss_125C_1v71. Widening the pair with the same DC blocks lowered the gate
coupling (about 0.55 at 450 um), so the gain hardly grew, and every 10 um finger added about
17 fF a side, which moved code 0 from 4.89 to 3.89 GHz at 450 um. The describing function put
the width needed at ss_125C_1v71 near 250 um with a gate coupling of 0.92 (a DC block of about
3 pF), which leaves no tank capacitance for the top band.

The pair is now thin oxide (nfet_01v8, l=0.15, 30 fingers of 5 um). At the same gate charge it
gives about three times the current at a low drain voltage, and with vtank at 0.6 V no terminal
pair of it passes 1.8 V in run. In the same scratch runs it held code 15 at ss_125C_1v71 with the
run bias 80 mV below its threshold. The replica in `bias` follows the same device.
