# Closed loop: the detector's state at the pump enable

A tri-state detector fed two clocks of the same frequency has two steady states.
With the feedback leading by 0.4 ns it should raise dn for 0.4 ns plus the reset
pulse each cycle. It can also raise up at every reference edge and hold it until
the next feedback edge 6.3 ns later, which reads the same lead as a lag of most of
a period. Which state it is in depends only on which input gave the first edge
after an idle state.

Starting the loop deck with both flip-flops idle (`.ic` on `qu` and `qd`) is not
enough on its own. In a 70 ns scratch run at typical (`detector-start`, cells of
the `loop` trial with band 6 and vctrl at 1.029 V), the reference ran from 2.5 ns
while the first feedback edge came at 8.2 ns, after the oscillator had started.
The first reference edge set up, and for two cycles the detector held up for
6.1 ns and dn only for the reset pulse. It left that state at 15.8 ns only because
the feedback phase was still moving by about 100 ps a cycle during start-up, which
let a reference edge fall inside a reset pulse. By the pump enable at 40 ns it read
the feedback's phase lead correctly (dn 0.73 ns, up 0.36 ns), but that was the start-up's doing, not
the deck's.

The `loop` bench now starts the reference three cycles before the pump enable and
checks in the probe run that the feedback clock is already running by then. The
first edge after the idle state is then a feedback edge, and the detector starts
in the state that reads a feedback lead as such.
