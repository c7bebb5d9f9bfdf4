# Loop targets: a longer R and a smaller C2

With the filter of `analog/lpf.spice` the `model` bench gives a loop bandwidth of 4.52 MHz at
typical and 4.21 MHz at fast, and a phase margin of 58.4 to 60.1 degrees, which is inside the
specification but under the design targets of 5.0 MHz at typical, 4.3 to 5.7 MHz at every
corner and 60 degrees. The first attempt changed the filter alone and kept the pump and C1.

## The change

We took the fitted blocks of the `model` runs at the three corners and recomputed the loop
with `open_loop_gain` for a range of R and placed C2, at the lock point and both ends of the
inner window, as the bench does. A longer R moves the crossover up but costs margin, since the
zero moves down and the pole of R with C2 moves down towards the crossover. Placing less C2
buys the margin back. The values chosen were:

| Part | Before | Tried |
|---|---|---|
| R | res_high_po, w = 1 um, l = 15.1 um, 5.28 kohm | w = 1 um, l = 16.4 um, 5.71 kohm |
| C2 placed | cap_mim_m3_1, 25.2 by 25.2 um, 1.28 pF | 18 by 18 um, 0.66 pF |
| C2 in all, with the vctrl pin | 2.48 pF | 1.85 pF |
| Zero, pole | 0.67 MHz, 13 MHz | 0.62 MHz, 16 MHz |

The resistances and capacitances are the `model` bench's fits at tt_027C_1v80. C1 stayed at
150 by 150 um, so the fault `lpf_c1_length` keeps its meaning.

## Model

The `model` bench (fit to the extracted core) before and after the change. The range covers
the lock point and both ends of the inner window, and the row's figure is the one of those
nearest a limit.

| Corner | Run | Lock point | Range | loop_bandwidth | phase_margin | cold_start |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | `loop-model-tt-0` | 4.70 MHz | 4.52 to 4.84 MHz | 4.52 MHz | 59.7 deg | 12.5 us |
| ss_125C_1v71 | `loop-model-ss-0` | 4.78 MHz | 4.48 to 4.78 MHz | 4.48 MHz | 60.1 deg | 12.7 us |
| ff_n40C_1v89 | `loop-model-ff-0` | 4.21 MHz | 4.21 to 4.61 MHz | 4.21 MHz | 58.4 deg | 12.4 us |
| tt_027C_1v80 | `loop-model-tt-1` | 5.01 MHz | 4.81 to 5.16 MHz | 4.81 MHz | 62.5 deg | 12.5 us |
| ss_125C_1v71 | `loop-model-ss-1` | 5.14 MHz | 4.80 to 5.14 MHz | 4.80 MHz | 63.0 deg | 12.8 us |
| ff_n40C_1v89 | `loop-model-ff-1` | 4.44 MHz | 4.44 to 4.87 MHz | 4.44 MHz | 61.6 deg | 12.4 us |

The model meets every target with the change. The pump's up steering pair went from 12 to
36 um while these runs were made, so `loop-model-ff-1` has the wider pair and the others the
narrower one. The fast corner with the old filter and the wider pair (`loop-model-ff-0b`)
reads 4.21 MHz and 58.4 deg, the same as `loop-model-ff-0`. With the fault patch applied to
the changed filter, the model reads 16.3 deg and 6.93 MHz at typical (`loop-fault-tt-1`).

## Transistors

Every `pump` and `loop` run below has the 36 um up pair and the extracted core. The `pump`
bench with `--samples 0` gives:

| Corner | ref_spur before | ref_spur after | Runs |
|---|---|---|---|
| tt_027C_1v80 | -60.8 dBc | -57.2 dBc | `loop-pump-tt-0`, `loop-pump-tt-1` |
| ss_125C_1v71 | -58.6 dBc | -55.4 dBc | `loop-pump-ss-0`, `loop-pump-ss-1` |
| ff_n40C_1v89 | -62.4 dBc | -59.4 dBc | `loop-pump-ff-0`, `loop-pump-ff-1` |

The spur rises by about 3.3 dB and stays well under the -42 dBc limit and the -45 dBc stretch.
The pump's currents, balance and enable error do not change.

The `loop` bench at typical was run with the old filter, with the change, and with the longer
R alone (C2 left at 25.2 um) to separate the two parts:

| Figure | Old filter | R and C2 | R alone |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static_phase_error | 36.0 ps | 40.4 ps | 36.0 ps |
| Offset spread, drift over the last 32 cycles | 2.9 ps, -4.5 ps | 0.9 ps, -1.5 ps | 2.3 ps, -3.8 ps |
| power | 12.32 mW | 12.31 mW | 12.32 mW |
| step_error_pct (model_agreement) | 22.0% | 28.5% | 21.7% |
| Mean vctrl in lock | 0.869 V | 0.857 V | 0.869 V |
| vctrl ripple at 9.6 GHz, amplitude | 10.4 mV | 16.3 mV | 10.5 mV |
| vctrl ripple at 150 MHz, amplitude | 0.86 mV | 1.13 mV | 0.84 mV |
| Run | `loop-loop-tt-0` | `loop-loop-tt-2` | `loop-loop-tt-r` |

An earlier run of the change with the 12 um up pair (`loop-loop-tt-1`) locked with 35.4 ps
and read 29.7%.

## What the waveforms show

The loop locks in every case, but with the smaller C2 it settles onto a mean vctrl 12 mV
lower. Until the pump is enabled, vctrl sits near 0.876 V in all three runs. In lock the
oscillator's second harmonic on vctrl grows from 10.4 to 16.3 mV, because C2 is the only
shunt at 9.6 GHz besides the core's own pin. The varactors rectify that ripple, so the
oscillator needs a lower mean vctrl for 4.8 GHz. The longer R alone leaves both the ripple
and the lock point where they were.

The presets start C1 at 0.878 V, the lock point that the `vco` bench finds with vctrl driven
from a source. The loop must then take C1 down by 21 mV instead of 9 mV, which keeps the
offset negative for longer after the phase step (-85 ps at 162 ns against -57 ps with the old
filter). The model starts on frequency at the preset and does not see this, so its largest
gap to the transistor offsets grows from 88 to 114 ps of the 400 ps step. The model's own
overshoot, to about +70 ps near 220 ns, is the same in both runs and is the open item on
model_agreement.

The presets do not depend on the filter, since `benches/make_presets.py` reads only the `vco`
bench. A smaller C2 would need a preset vctrl taken with the filter's loading at 9.6 GHz, or
the model_agreement row loses about 6.5 points at typical.

## Outcome

The change is in commit 35b6603, and the CI run of that commit runs it at every corner, so it
stays. It meets the design targets in the model at every corner. Every row that met its limit
before still does in the runs above, but model_agreement, already over its 20% limit, went
from 22.0% to 28.5% at typical, and the spur rose by about 3.3 dB. The CI run gives the
figures at every corner.

Two ways remain to win the model_agreement points back. The presets can take vctrl with the
filter's loading at 9.6 GHz on it, since the loop now settles 21 mV under the preset. Or C2
goes back to 25.2 um and C1 rises instead, for example to 150 by 195 um with R 6% higher,
which the fitted blocks of the `-0` runs give as 4.33 to 5.10 MHz and 61.0 to 62.4 deg (a
calculation from the fits, not a bench run). That costs about 6800 um2 of MIM and changes the
fault patch's lines. The longer R alone gives 5.11 MHz at typical by the same calculation but
58.9 to 59.2 deg.
