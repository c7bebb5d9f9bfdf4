# Gate bias that crept after the class-C step

The class-C step of the first thin-oxide core took 65 to 83 ns to settle to 0.1% at the three
corners and 128 ns at ss and -40 C, and the closed loop saw the core speed up for hundreds of
ns after it. The slow part was put down to `vb_run` recovering in the bias cell.

Saving the pair's gate bias node (`vbias`, behind the select gates) in a scratch step at ss and
-40 C showed otherwise. `vb_run` held within 10 mV of 0.757 V, but `vbias` went from 1.016 V
to 0.918 V at 10 ns after the step, 0.833 V at 40 ns and 0.76 V only at 140 ns. The select
transmission gates were 2 um and 4 um wide. With `vb_run` near mid-supply at the cold slow
corner both halves have little overdrive, and the gate pair's two DC blocks take about 40 ns
through them.

The select gates are now five times wider (10 um nfet, 20 um pfet). In the same scratch step
`vbias` comes within 20 mV of `vb_run` 10 ns after the step and within 3 mV by 30 ns, and the `vco` bench's settle time fell to 48 to 78 ns at
the three corners (scratch runs `c1` of the bench, schematic).
