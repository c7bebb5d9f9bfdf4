# Pump testbench started with the detector in the wrong state

With the fault patch of `tests/faults/pump.patch` applied, the `pump` bench searched for zero charge near a 1.4 ns lag. In mismatch sample 2 at tt_027C_1v80 (scratch run `fault_mismatch`) the try at 1428 ps gave -2185 fC per cycle and the search stopped with an error. The operating point had left the dn flip-flop set, so the first reference edge only reset the detector and every later feedback edge began a dn pulse that lasted until the next reference edge. A tri-state detector cannot tell a lag of L from a lead of one period less L, so it kept that reading for the whole run.

The same start state also hid a slow error in the clean design. In mismatch sample 5 the operating point had a pump branch on, and the pump's bias lines then took several reference cycles to recover. The net charge per cycle at zero lag read -48.8, -19.4, -6.4, -1.2 and 0.3 fC over the first five cycles and only came back to -7.0 fC after fifteen (scratch run `s5`), so the bench reported 1.1 ps and -58.0 dBc for that sample.

The testbench decks now start the detector idle with `.ic` on both flip-flop outputs. The charge is then -7.8 fC from the first cycle on in sample 5, and the deck for fault sample 2 gives -1.6 fC at 1428 ps (scratch run `ictest`). The mismatch run at tt_027C_1v80 was repeated with the fix (run `r4_mismatch`).
