# Kit transistors ignore mult, and nf broke the operating point

The first peak detector and window monitor set current ratios with `mult=` on kit transistors (a reference diode of `mult=5` against single sinks, tails of `mult=2`). The kit's `sky130_fd_pr__nfet_01v8` and `pfet_01v8` subcircuits use `mult` only in their mismatch terms and never pass it to the device, so every ratio came out 1:1. In the scratch operating point `op1` at tt_027C_1v80 the replica sink of the peak detector ran at 2.9 uA in triode instead of 1 uA, with its gate at 0.91 V.

Rewriting the ratios with `nf=` then made the operating point fail outright (every node NaN, `op1` and `pd2` at tt_027C_1v80). Both blocks then set every ratio by drawn width alone, one device per instance, with no `mult`, `m` or `nf` on any kit transistor. The netlists of commit e4b1ca0 brought `nf` back on the multi-finger devices, now with the junction areas of shared diffusions given for each device (`ad`, `as`, `pd`, `ps`), and their operating points converge in every bench since. The cause of the NaN operating point in `op1` and `pd2` was not traced further.
