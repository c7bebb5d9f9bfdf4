# Pump testbench started with the detector in the wrong state

With the fault patch of `tests/faults/pump.patch` applied, the `pump` bench searched for zero charge near a 1.4 ns lag. In mismatch sample 2 at tt_027C_1v80 (scratch run `fault_mismatch`) the try at 1428 ps gave -2185 fC per cycle and the search stopped with an error. The operating point had left the dn flip-flop set, so the first reference edge only reset the detector and every later feedback edge began a dn pulse that lasted until the next reference edge. A tri-state detector cannot tell a lag of L from a lead of one period less L, so it kept that reading for the whole run.

The testbench decks now start the detector idle with `.ic` on both flip-flop outputs. The same deck for sample 2 then gave -1.6 fC per cycle at 1428 ps (scratch run `ictest`).
