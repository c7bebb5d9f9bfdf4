# Pump match over the full vctrl window

Once locked, the loop may sit anywhere in the full vctrl window (0.45 V to vdd - 0.45 V), but the `pump` bench reads the up and dn currents at vdd/2 only. We swept vctrl over the full window in a scratch deck of our own (DC sweep, `cp` enabled with `up` or `dn` held on by sources, `icp_ref` and `vmid` from the `bias` schematic, the corner's model header from a `pump` run). The pump is a schematic. With the up steering pair at 12 um the up current fell away at the top of the window at every corner, because the up switch and the series enable switch left the pfet tail too little source-drain voltage. At ss_125C_1v71 and -40 C the tail kept only 0.12 V at vctrl = 1.26 V, and the up current was already 5.2% under the dn current at vdd/2.

We widened the up steering pair (`XMSUP` and its dummy `XMSUX`) from 12 um to 36 um, in 12 fingers. The dn pair, the tails and the enable switches are unchanged. The tail then keeps 0.20 V at the same point. The mismatch is (up - dn)/dn, and the table gives its worst point over the window (scratch sweeps `runs/*_orig` and `runs/final_*` in `build/dev/pump-work`):

| Corner | Window | 12 um pair, worst | 36 um pair, worst |
|---|---|---|---|
| tt_027C_1v80 | 0.45 to 1.35 V | -7.94% at 1.35 V | +2.58% at 0.45 V, -2.58% at 1.35 V |
| ss_125C_1v71 | 0.45 to 1.26 V | -8.88% at 1.26 V | +4.90% at 0.45 V |
| ff_n40C_1v89 | 0.45 to 1.44 V | -7.49% at 1.44 V | -3.37% at 1.44 V |
| ss_125C_1v71, -40 C | 0.45 to 1.26 V | -13.44% at 1.26 V | -4.42% at 1.26 V |

The margin is thin at both slow points, and it cannot be widened by the up pair alone. At ss_125C_1v71 the worst point is the bottom of the window, where the dn current falls 3.4% below its mid-rail value, and a wider up pair only raises the up current there. At -40 C the tails themselves differ by 2.6% at vdd/2. At 30 um the slow-cold figure was -4.85% and at 42 um the ss_125C_1v71 figure was +4.95%.

## Bench runs

The `pump` runs before and after the change were made with `--samples 0`. They are the schematic pump, detector and filter with the extracted core on `vctrl`. The filter changed between the runs before the change and those after it (its placed C2 went from 1.28 to 0.66 pF), so the reference spur before the change is taken again on the filter of the later runs. That run is the `pump` bench script on the later run's cells with the 12 um `cp` put back (`rebench/*_orig_newlpf` in `build/dev/pump-work`). Its balance and enable figures agree exactly with the earlier runs (`pump-before-*`), because the balance and enable runs hold `vctrl` with a source.

| Row | Limit | Corner | Before | After |
|---|---|---|---|---|
| ref_spur (dBc) | <= -42 | tt_027C_1v80 | -65.82 | -57.19 |
| | | ss_125C_1v71 | -63.76 | -55.40 |
| | | ff_n40C_1v89 | -69.14 | -59.35 |
| | | ss, -40 C | -54.44 | -64.20 |
| static_phase_error_ps | target 100 | tt_027C_1v80 | 72.49 | 65.33 |
| | | ss_125C_1v71 | 92.47 | 84.51 |
| | | ff_n40C_1v89 | 62.56 | 62.77 |
| | | ss, -40 C | 106.44 | 62.51 |
| pump_enable_current (%) | <= 5 | tt_027C_1v80 | 1.34 | 0.99 |
| | | ss_125C_1v71 | 1.06 | 1.38 |
| | | ff_n40C_1v89 | 1.41 | 0.76 |
| | | ss, -40 C | 3.42 | 1.06 |

The runs after the change are `pump-after-tt`, `pump-after-ss`, `pump-after-ff` and `pump-after-sscold` in `build/dev`. With the ten mismatch samples at tt_027C_1v80 (run `pump-after-tt-samples`) the worst reference spur was -55.0 dBc and the worst static phase error 82.47 ps, against limits of -42 dBc and 300 ps. No sample run of the 12 um pump on the present filter was made. The CI run of commit 10cb018, on the earlier filter, gave -63.1 dBc and 89.8 ps. The `pfd` bench gave `late` right on lead, lag and aligned edges at all three corners before and after, with reset pulses of 376.3, 492.9 and 292.9 ps before (`pump-pfd-before-*`) and 373.6, 490.6 and 289.7 ps after (`pump-pfd-after-*`).

The static phase error falls most at -40 C, where the up current near the high end of the inner window (1.11 V) was 7.5% short of the dn current and now is 3.1% short. The low end of the inner window moved by less than 3 ps at the three corners of CI, and from -4.84 to -17.39 ps at -40 C.

The reference spur got worse by 8 to 10 dB at the three corners of CI and better by 10 dB at -40 C. The worst figure over the four points is now -55.40 dBc at ss_125C_1v71, against -54.44 dBc at -40 C before. At balance the pump's current at 150 MHz at the lock point rose from 0.117 to 1.427 uA at tt_027C_1v80. The net charge is still zero, but the up pulse is now shaped and placed differently from the dn pulse. The 36 um pair puts three times the gate load on the detector's up outputs, which slows their 20 to 80% edges from 36 to 53 ps to 63 to 91 ps at tt_027C_1v80 and makes `upb` fall 23 ps after `dn` rises, where it fell 1.8 ps after it before (scratch deck `edges` in `build/dev/pump-work`). The up switch still reaches 0.4 mA within 69 ps of its gate crossing mid-rail at ss_125C_1v71, against 55 ps before, well inside the 490 ps reset pulse.

## Detector driver

We tried to keep the edges by widening the up channel's output stage in `pfd` (a copy of `pfd_outs` for the up channel only), and ran the bench's balance search on each version outside the tree (`balance.py` in `build/dev/pump-work`):

| Up output stage, times the present size | 20 to 80% edges at tt | `upb` fall after `dn` rise | Balance at the low end, ss_125C_1v71 |
|---|---|---|---|
| unchanged | 63 to 91 ps | 23.2 ps | -84.51 ps |
| last inverters and pass gate x3 | 41 to 52 ps | 114.5 ps | not run |
| every stage x2 | 36 to 51 ps | 13.6 ps | -100.12 ps |
| every stage x3 | 27 to 40 ps | 19.3 ps | -105.29 ps |

Widening only the last stage delays the up channel by about 110 ps, since the small inverter ahead of it now drives three times the gate. Widening the whole channel keeps its timing within about 15 ps but loads the flip-flop's `q` and lengthens the up pulse with aligned inputs from 373 ps to 385 and 394 ps at tt_027C_1v80. At ss_125C_1v71 that moves the lock point and the low end by 14 to 21 ps toward a leading feedback, which carries the low end past the 100 ps target. With every stage doubled, the current at 150 MHz at the tt lock point was still 1.07 uA, so the driver would have recovered little of the spur. The detector is unchanged.

The gated alternative, with `up` and `dn` gated by the enable and no series switches, was not built. In a scratch deck with the series switches shorted, which the enable test cannot use, the full-window match was -3.00%, +3.32%, -3.79% and -4.67% at tt, ss, ff and ss -40 C, and the balance points were within 85 ps at ss_125C_1v71 and 65 ps at -40 C. So it gives about the same match and balance. It needs gates between the detector and the pairs that switch within a few picoseconds of each other, because `cp` has no other place for the enable.

## Outcome

The 36 um up pair is kept in `analog/cp.spice`. Every row run still meets its limit, the full-window match is inside 5% at every corner and at -40 C, and the static phase error at -40 C is back under 100 ps. The cost is the spur margin at the three corners of CI. The fault patch `tests/faults/pump.patch` applies unchanged.
