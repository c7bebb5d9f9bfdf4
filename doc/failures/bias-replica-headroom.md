# The start tap's headroom moved the run bias

The first replica bias used one diode-connected finger of the pair for both taps. A 20 uA source fed vb_start, a resistor ran from vb_start down to the replica's gate, and a 10 uA sink pulled a second resistor below the gate to make vb_run, so the replica carried the difference. At typical vb_start sits at 1.39 V, and the source, a unit of the reference mirror, had only 0.41 V across it and gave 18.8 uA. The replica then carried 8.8 uA instead of 10 uA, which moved vb_run with the start source's headroom, worst at 1.71 V.

The start and run taps now have a replica each. The run replica is fed by its own source, so a start source that runs short of headroom only lowers vb_start, which needs to be only about 0.6 V above the threshold.
