# Closed loop: device bypass moved the operating point

The closed-loop deck was first run with `.options klu bypass=1`, which cut its CPU
time by about a quarter in a 20 ns trial at typical. With bypass on, the operating
point of the whole deck only converged through gmin stepping, and it settled on a
wrong solution: vb_start at 0.90 V instead of 1.05 V, vmid at 0.82 V and vvar at
1.27 V. The oscillator then never started and the probe run found no feedback clock.
The bias block alone, and the whole deck without bypass, give the right levels.

Fix: the deck keeps KLU and drops device bypass.
