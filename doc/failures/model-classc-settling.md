# Class-C settling fitted with one time constant

The first fit took the oscillator's response to the class-C step as one exponential over the 60 ns after the step. Beside a closed-loop run at tt_027C_1v80 (scratch run `clean` of the loop, with the model fitted to the same cells) the model's phase step missed the transistors by 117% of the step. In that run the core's gate bias kept falling for hundreds of ns after the step (0.7245 V at 40 ns, 0.688 V at 100 ns, 0.652 V at 990 ns) and vctrl travelled from the 1.029 V preset to 0.61 V, so the oscillator went on speeding up long after the 60 ns that the fit had seen.

The response also starts the wrong way. In the tuning run of the model bench at tt_027C_1v80 the frequency at vmid fell from 4.785 GHz before the step to 4.634 GHz 4 ns after it, and then rose to 4.813 GHz by 52 ns, with a creep of about 0.1 MHz/ns after that. A fit of two exponentials whose slow part could run on to 7 us took the dip and the creep as one slow rise and put the class-C shift at 7.2% (model bench run `sim-tt` of the model, schematic).

The tuning run now rests at vmid for 160 ns after the step, and the settling is fitted as a fast and a slow first-order state mixed by a share. A share above 1 carries the dip as a jump of the fast part. On the same run this gives a shift of 0.71%, a slow time constant of 12 ns and a residual of 0.05% rms (offline refit of the tuning record, schematic).

The model still does not follow the closed-loop deck. There the class-C step comes at 20 ns, while the oscillator is still settling from the operating point (vtank fell from 0.651 V at 10 ns to 0.607 V at 40 ns and 0.596 V at 200 ns), and the deck's frequency rose from 4.78 GHz to 4.83 GHz in the 28 ns after the pump was enabled. Against that deck the refitted model reached a largest gap of 415% of the step, because its frequency after the step settles faster and about 0.6% higher than the deck's. A tuning run that takes its step at 20 ns as the deck does was tried, and gave 240% against the same deck.

With the loop deck enabling the pump only after the class-C step has settled (20 ns plus the
`vco` bench's settle time, 65 to 83 ns) and the model fitted beside the deck on the frozen
cells, the gap came down to 39% of the step at tt_027C_1v80 and 45% at ff_n40C_1v89 (loop runs
`final-loop` of the 0.4 mA pump, schematic). At ss_125C_1v71 the fit beside the deck stopped on
its own residual check (0.52% rms), so that corner gave no figure. The limit is 20%, and the
row stays open.

| Attempt | Model against deck | Largest gap |
|---|---|---|
| 1 | one class-C time constant, deck stepping at 20 ns and closing at 40 ns | 117% |
| 2 | fast and slow class-C states, same deck | 415% |
| 3 | tuning run stepping at 20 ns like the deck | 240% |
| 4 | deck closing after the class-C settle time, frozen cells | 39% tt, 45% ff, no figure at ss; with the pump at 0.44 mA in CI on commit 7feb859, 36.6% tt, 34.6% ss, 42.3% ff |
| 5 | bias-select gates five times wider and the class-C step into a MOS capacitor (see the notes on the bias select and the compensation), so the oscillator settles in 48 to 80 ns after the step instead of creeping on | 29.7% to 42.5% over the three corners, worst at ff (loop run `l1222`, schematic); with the 0.8 us deck in CI on commit 6683477, 33.5% tt, 29.7% ss, 42.5% ff |

Attempt 5 took out the slowest part of the creep: the old 2 and 4 um transmission gates of the
bias select charged `vbias` for 40 ns and more after the step, which the fit could not follow.
With the wider gates the `vco` bench settles in 76, 48 and 80 ns (tt, ss, ff; run `vco-1222b`,
schematic), and the gap fell by about a fifth, but not to the limit. What remains is the
oscillator's own amplitude settling after the step, which the model's two first-order states
approximate; the row stays open.
