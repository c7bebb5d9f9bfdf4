# Cold-start assertion fired on known outputs

The first cold start of the model with the logic logged an `unknown_output` assertion on every logic clock after reset, although every output of `komtra_ctrl` printed as 0 or 1 at 1 us (scratch runs `cold` and `x` of the model). Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known. A two-line test with all bits set shows the same.

The testbench now reduces the outputs with `^` and compares the result with `1'bx`, which is unknown exactly when some bit is. The cold start with the design set then ran with no assertion and settled 12.2 us after the mode write.
