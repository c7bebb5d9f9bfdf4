# The start tap's headroom moved the run bias

The first replica bias used one diode-connected finger of the pair for both taps. A 20 uA source fed vb_start, a resistor ran from vb_start down to the replica's gate, and a 10 uA sink pulled a second resistor below the gate to make vb_run, so the replica carried the difference. At typical vb_start sits at 1.39 V, and the source, a unit of the reference mirror, had only 0.41 V across it and gave 18.8 uA. The replica then carried 8.8 uA instead of 10 uA, which moved vb_run with the start source's headroom, worst at 1.71 V.

The start and run taps were then given a replica each, so that a start source short of headroom only lowered vb_start. The replica has since moved to the pair's thin-oxide device in weak inversion, where both taps sit a fixed drop above one replica's gate at about 0.6 to 0.9 V and the sources have ample headroom.
