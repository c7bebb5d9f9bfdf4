# Model hung where the pump reads vctrl back

The first phase-step run of the model with the design set never finished. It stopped advancing at 50.16 ns of simulated time with vctrl at 1.72 V, inside the last 0.2 V below the supply where the pump's current falls with its headroom (scratch run `ps` of the model). At that point the pump's current depends on vctrl. The filter recomputed vctrl on every change of the current, and a second update in the same time step changed vctrl by one rounding step, so the pump changed its current again and the two processes retriggered each other without time moving.

The filter now leaves vctrl untouched when it is asked to advance by zero time. The same run then completed in 1.6 s.

The run reached 1.72 V only because the detector started in its other steady state, reading the feedback's lead as a lag. The phase-step testbench now starts the reference three cycles before the close, after the feedback is running, as the transistor loop deck does, and the first offset after the close reads -400 ps as set.
