# Class-C compensation made of a switched MIM

The first compensation cell was a bank bit driven by `s_run`: a 7.5 um MIM on each tank node,
switched to ground in run mode. It centred the class-C shift at typical, but the `vco` bench gave
0.49% at tt_027C_1v80, 0.35% at ss_125C_1v71 and 0.99% at ff_n40C_1v89 (CI run of commit
7feb859, schematic), so the fast corner missed the 0.5% budget and the logic bench's fast
parameter set carried vctrl past the full window on a run write while locked.

Scratch runs of the class-C step alone at the locked band (170 ns, schematic) split the
figure. With the cell's switches held off, the pair's own shift was +5.67%, +5.37% and +5.65%
at tt, ss and ff, nearly the same at every corner. The cell took off 5.18%, 5.72% and 4.66%.
The kit moves the MIM's area capacitance by 11% between its low and high corners, and the fast
corner runs with the low one, so a MIM that cancels 5.5% of shift leaves about 0.6% at each
end.

A dummy pair of the same size as the pair, its gate behind a DC block and switched to
`vb_start` in run mode and to `vb_run` in start mode, was tried first. It did nothing (shift
+5.75% at tt with 150 um a side), because its gate swings over the threshold at either bias,
so its average capacitance barely moves with the gate level.

The cell is now a thin-oxide MOS capacitor behind a MIM about three times its size. Its
channel sits on `s_runb`, low in run mode, where the gate at 0.56 vdd keeps it inverted over
the whole swing, and at vdd in start mode, where it never inverts. Its step follows the oxide,
which the kit moves by 3.6%. The lvt device keeps it inverted at ss and -40 C. A gate level of
0.58 vdd took the MOS gate to 1.954 V above vss in run mode at ff_n40C_1v89, just after the step
while the start swing lingers, so the level is 0.56 vdd. The `vco` bench then gave 0.064%,
0.190% and 0.047% at tt, ss and ff (run `vco-1222b` of the bench, schematic) and 0.33% at ss
and -40 C (scratch run `c2-sscold` of the same bench, schematic).
