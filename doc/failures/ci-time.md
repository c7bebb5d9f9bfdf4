# CI over its time

The CI run of the commit that worded the loop bandwidth in the datasheet (3fa103d, documents only) did not finish within the 120 minutes that CI may take. Two `.ci/run` runs of the same tree here, on a clean clone with an empty HOME and 8 cores, took 136 and 146 minutes and 443 and 522 core-minutes, where the run of 35b6603 had taken 77 minutes and 310 core-minutes. In both, benches hit their time-outs (`vco` at typical past 40 minutes, `openloop` past 30, `model` at the fast corner past 25, `loop` at typical past 60), and the filter fault then had no phase margin to compare with.

Nothing in the benches had grown by more than the open-loop amplitude runs (about 10 core-minutes). The machine had. The model's tuning run took 7.0 minutes alone and 19.75 minutes of CPU inside CI with eight runs beside it, so a run's CPU time rises two to three times when every core is busy. A CI that was 29 to 60% over its aim of about 200 core-minutes on a quiet machine had no room left for that.

## Cuts

We took out work that was either repeated or not needed for the same answer.

- The extracted core lists each finger as a device of its own (194 MOSFETs), and a transient spends about three quarters of its time evaluating devices. The command benches now merge fingers that share their four nets and every parameter into one device with `m` and the kit's `mult` (65 MOSFETs in the core). The circuit is the same. In the `vco` bench's band deck at typical (20 ns, scratch run merge-check) the merged netlist kept the frequency within 3 ppm and the amplitude within 0.03%, and a run took 21 s against 37 s.
- The `vco` bench and the open-loop transients use KLU, as the loop and the model's fits already did (about 20% on the merged core: 21.3 s against 27.6 s for the 20 ns band deck in scratch run merge-check).
- The model is fitted once per corner. The `loop` and `noise` benches and the filter fault used to repeat the `model` bench's ngspice runs. The fitting runs now go through a cache keyed by the deck, the header and the subcircuits each deck reaches (`komtra/runcache.py`), so a bench that needs the same run reads it back, and the filter fault reruns only the filter's run.
- The model's cold start runs on a 40 ps step instead of 10 ps. With the design values (scratch runs cold-step, model only), 10, 20 and 40 ps gave the same lock time (12.2468 us), band, vctrl, bandwidth and phase margin, and the offsets after lock agree within 0.1 ps. It takes 30 s instead of 167 s.

The bench time-outs were raised (loop 90, vco and noise 60, openloop 45 and model 40 minutes), since a time-out throws away the whole run and the figures of the faults that compare with it.

## Result

The CI run of commit 27827f0 (clean clone, empty HOME, 8 cores) passed in 101.3 minutes and 540.5 core-minutes, with the same figures as the run of 35b6603 apart from the last digit of a few and the mismatch samples of the pump, which the merged devices draw with other numbers. The loop took 167 core-minutes, the `vco` bench 115 and the open-loop bench 57. The filter fault took 1.8 core-minutes, where it used to fit the model again at three corners. The machine was slower than on the day of 35b6603 (the loop's probe run took 427 s against 243 s), so the two runs' CPU times do not compare directly.

## Not done

The review's cut of fewer divider points was not made. The closed loop at three corners, the `vco` bench at three corners and the fast-hot crossing and the open-loop amplitude runs are still the largest shares, and the loop starts only after the first runs of the `vco`, `openloop` and `model` benches, because signoff takes the runs in the order of the rows. No CI run has been made on a 2-core machine, which at these CPU times would need well over 120 minutes.
