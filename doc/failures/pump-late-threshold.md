# Late flag set by pulses only 0.2 ns long

The `late` samplers are clocked by `ref` and `fb` through a chain of the same delay stages as the reset path. After the reset delay was shortened, the chain still had five stages, about 740 ps at tt_027C_1v80, while the up pulse with aligned inputs ends 543 ps after the reference edge (scratch run `dchain`). The flag was therefore set when a pulse outlasted the reset pulse by only about 0.2 ns, and a sweep of the input offset set it at 0.25 ns at all three corners (scratch run `late_sweep`).

The chain now has seven stages. The same sweep sets the flag between 0.4 and 0.5 ns at tt_027C_1v80, between 0.6 and 0.7 ns at ss_125C_1v71 and between 0.3 and 0.4 ns at ff_n40C_1v89, with either input leading.
