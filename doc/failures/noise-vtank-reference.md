# The bias cell's reference reached the oscillator through vtank

In the CI run of commit 7a160d1 (schematic) the `noise` bench estimated the integrated jitter at 2.88 ps rms from 10 kHz to 40 MHz at tt_027C_1v80, against 1.5 ps. Like every jitter figure in this note, it is an estimate from the simulated ISF, frequency steps and `.noise` of the blocks. The largest source was the bias cell's reference, at -88.1 dBc/Hz at 1 MHz through `vtank`. The reference is the PTAT core, the amplifier that sets `pg` and the mirrors off `pg`. Run-mode `.noise` of the bias cell alone with the loads of the `bias` bench gives 197 nV/rtHz on `vtank` and 47 nV/rtHz on `vb_run` at 1 MHz, and the PTAT core's devices are the largest share of both. The tank reference was filtered only by the 60 kohm of the tap and 2 pF (a corner near 1.3 MHz), and the replica mirrors took `pg` directly. The `noise` bench of attempt 2 below reads the sensitivity of the frequency to `vtank` as 617 MHz/V settled and 1.77 GHz/V in its fast part, and to `vb_run` as 1.21 GHz/V.

## Attempt 1

The first attempt put 1 Mohm and 2 pF on the tank reference and 1 Mohm and 0.5 pF on the gate of the replica mirrors, both bypassed by a timer for 0.7 to 1.4 us after enable. The `noise` bench then estimated 1.17 ps at tt on the schematic. Its files were lost and it never ran in CI.

## Attempt 2

Both filters are now bypassed in start mode (`sel_start` high) instead of by a timer, so they are settled at every class-C step, also after a return to the start bias.

| Filter | Resistor | Capacitance | Corner (tt, ss, ff) |
|---|---|---|---|
| Gate of the replica mirrors (`pg_replica`) | 4 Mohm, res_high_po_0p35 | 0.2 pF MIM to vdd and the 16 mirror gates | 39, 33, 47 kHz |
| Tank reference (`vt_ref`) | 2 Mohm, res_high_po_0p35 | 2 pF MIM | 39, 30, 52 kHz |

The bypass pairs are minimum lvt devices. The start and run tank levels were both 0.6 V on separate taps, so they are now one tap. That way the step to run mode changes nothing behind the 2 Mohm, and a mismatch between two taps cannot drift in over microseconds. The run branch of the replica went from four to twelve 10 uA units, with three lift resistors in parallel and the replica widened to 160 fingers at the same current density. That brings the tap from 2.8 to 1.0 kohm, so `vb_run` recovers from the 0.5 pC of the class-C step about three times faster.

In start mode the capacitance of the replica filter, the mirror gates included, sits on `pg`, and the reference amplifier slews it from vdd at enable with its 4 uA tail, at about 0.25 us per pF. That is why the replica filter keeps its capacitance small and its resistance large. A scratch run with the tail doubled to 8 uA got the enable time back but doubled the overshoot of the reference current at enable (24% to 50% at tt), as `bias-reference-overshoot.md` predicts, so the tail was not changed.

The figures below are at tt_027C_1v80. Each "before" comes from the same bench with the bias cell of commit fd844bb put back, the rest of the tree unchanged, so it differs from the CI figure where the core and coil have moved since 7a160d1.

| Figure | Before | After | Bench and netlist |
|---|---|---|---|
| jitter_ps, estimate | 2.59 | 1.09 | `noise`, schematic core |
| `vtank` line at 1 MHz, estimate | -88.8 dBc/Hz | -104.9 dBc/Hz | `noise`, schematic core |
| `bias` line at 1 MHz, estimate | -112.6 dBc/Hz | -110.9 dBc/Hz | `noise`, schematic core |
| vb_run_noise_nv (1 MHz) | 46.8 | 9.3 | `bias` |
| vtank_noise_nv (1 MHz) | 197 | 41.4 | `bias` |
| vb_run_step_settle_ns (within 1 mV) | 313 | 111 | `regulator`, extracted core |
| vb_run_step_kick_mv | 14.6 | 12.0 | `regulator`, extracted core |
| vtank_settle_ns after en | 576 | 697 | `regulator`, extracted core |
| power_mw of the bias cell | 0.71 | 0.84 | `bias` |

After this attempt the tank supply got its PTAT share (`vco-run-hold-hot-tank.md`), which moved the tap behind the filter from 60 to 40 kohm, so the tank reference's MIM went from 2 to 3 pF to keep the lag that cancels the reference current's overshoot at enable. The `regulator` bench then read an enable overshoot of vtank of 0.07 mV at tt_027C_1v80 and 5.13 mV at ff_n40C_1v89 (runs `reg-r3-tt_027C_1v80` and `reg-r3-ff_n40C_1v89`, extracted core), and the filter's corner is about 27 kHz.

The runs are in `build/dev/g_noise_tt`, `build/dev/g_bias_*` and `build/dev/g_reg_*` (after) and in `build/baseline` (before). The `bias` bench holds each figure at the other corners and crossings too, with vb_run_noise_nv from 8.2 to 10.9 and vtank_noise_nv from 34 to 50, against 39 to 57 and 149 to 220 before.

## What is left

The targets of the design review, 3 nV/rtHz on `vb_run` and 10 nV/rtHz on `vtank` at 1 MHz, are not met. What is left on `vtank` is almost all noise of the regulator amplifier itself, about 40 of the 41 nV/rtHz (added as powers). Its input pair gives 23 nV/rtHz a side, mostly flicker, and the two followers and their current sources give 12 and 8 nV/rtHz each. A scratch run with the pair at w=32 l=2 lowered `vtank` to 32 nV/rtHz but cut the phase margin of the regulator from 76 to 51 degrees at tt, so it was not kept. On `vb_run` the replica, its lift resistors and its mirrors leave about 6 nV/rtHz at 120 uA, the filter resistor adds about 7 nV/rtHz and the rest of the reference 2 nV/rtHz. In the `noise` bench the noise of the pump itself (-103.3 dBc/Hz at 1 MHz, 0.77 ps alone) is now as large as the `vtank` line (0.71 ps alone).

The faster `vb_run` also changes the band sweep of the `vco` bench, which steps each band to run mode only 24 ns before it judges it. The sweep used to read the bands with `vb_run` still up to 13 mV above its level from the kick of each step. At tt_027C_1v80 at 125 C and 1.71 V, where `vb_run` is 62 mV under the replica's threshold, code 15 now decays by 2.2% in 10 ns against the 2% the bench allows, so bands_running reads 15 there instead of 16 (extracted core). That crossing is not a row. The row bands_running_fast_hot at ff_n40C_1v89 is open for the same reason, a run bias too far under the threshold at 125 C (`vco-fast-hot-run-bias.md`).
