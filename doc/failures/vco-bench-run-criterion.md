# The vco bench called a healthy band stopped

The first version of the band sweep with the `bias` cell started each band at the start bias for
6 ns and judged it running if its swing at the end of a 24 ns run window had fallen by no more
than 2% over the last 10 ns. At tt_027C_1v80 it reported code 0 stopped (run in
build/dev/vco_core/sim-tt). The waveform showed code 0 still running at 0.71 V and falling
slowly. It was the first band after rest. As the swing built, the pair's current fell by about
3 mA within a few ns and vtank rose from 0.60 to 0.72 V, and at the class-C step the charge on
the pair's gates pushed vb_run from 0.656 to 0.739 V. The swing then followed vtank and vb_run
down for over 50 ns, which the criterion could not tell from a core that is dying.

The first band now starts for 20 ns before its step, so vtank has settled before the run window,
and runs for 80 ns after it, so vb_run has mostly recovered. The later bands, which start from a
running core for 6 ns, move the gates far less and keep a 24 ns run. With this the bench gave 16
running bands at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89. The slow recovery of vb_run itself
is a property of the bias cell, and the bench prints it as classc_settle_ns with the drift left at
the end of the record.
