# mult on a kit transistor does not multiply

The first output mirrors were written as `sky130_fd_pr__pfet_01v8 ... mult=2` and `mult=5`. The `bias` bench at tt_027C_1v80 gave icp_ua 9.9 and icml_ua 9.9, one unit each. The kit's subcircuit passes `mult` only into its mismatch terms and never to the device. The mirrors now use `m=2` and `m=5` on the instance, which gave 20.0 and 50.0 uA in the same bench.
