# Loop filter

`lpf` is the passive second-order filter on `vctrl`. A resistor R in series with C1 gives the loop its zero, and C2 across them takes the pump's pulses off `vctrl`. With the 0.44 mA pump and the Kvco at the lock band, this places the loop bandwidth between 4 and 6 MHz with a phase margin near 60 degrees.

| Part | Device | Value | What it sets |
|---|---|---|---|
| R | res_high_po, w = 1 um, l = 16.4 um | 5.71 kohm | The crossover, with Icp and Kvco |
| C1 | cap_mim_m3_1, 150 by 150 um | 45 pF | The zero, at 0.62 MHz |
| C2 | cap_mim_m3_1, 18 by 18 um | 0.66 pF placed, 1.85 pF in all | The pole, near 16 MHz |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vctrl` | in-out | 0.45 V to vdd - 0.45 V in use | The pump's output node |
| `vss` | supply | 0 V | |

## Sizing

The loop is designed for 1.85 pF of shunt capacitance on `vctrl`, and most of the rest of the chip already puts some there. The running oscillator's `vctrl` pin, with the pump and the wiring, adds about 1.2 pF on the extracted core, against 0.57 pF on the schematic (the model's filter fit at typical), so only 0.66 pF is placed as C2. R and C2 took these values for the 5 MHz bandwidth target (`../failures/loop-targets.md`). Before, with 5.3 kohm and 1.28 pF placed, the fit read 2.48 pF in all at typical (model bench, CI run of commit 10cb018, extracted core). The window monitor takes `vctrl` through 100 kohm and 1 pF, which adds up to 1 pF more below about 2 MHz and 0.3 pF at 3 MHz. When the core or the pump changes, C2 should be checked against the model's fit again.

C2 also shunts the core's second harmonic on `vctrl`, about 10 mV at 9.6 GHz in lock at typical (`loop` run `loop-loop-tt-0`, extracted core). With 0.66 pF placed instead of 1.28 pF the ripple grew to 16 mV, and the varactors' rectification moved the lock point 12 mV further under the loop's preset (run `loop-loop-tt-2`, `../failures/loop-targets.md`).

R is a w = 1 um res_high_po like the bias cell's reference resistor, so the pump current times R holds over the resistor's corners (`../failures/bias-icp-tracking.md`). The 5 fF wire load stands for 50 um between R and C1.

## Results

The `model` bench fits the filter's admittance and every other block at each corner and takes the loop's response from the fitted blocks. From the CI run of commit 10cb018 (extracted core):

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| loop_bandwidth | 4 to 6 MHz | 4.52 | 4.49 | 4.21 |
| phase_margin | >= 55 deg | 59.7 | 60.1 | 58.4 |

The bandwidth at ff and the phase margin at tt and ff are inside the limits but under the design targets of 4.3 MHz and 60 degrees (open item `loop-targets`). The `noise` bench of the same run puts an estimated 62 fs of jitter on the filter.

The fault `lpf_c1_length` types C1 as 15 um long. In the same CI run the phase margin then read 9.3 to 16.5 degrees. Its patch holds the lines of R and C1 and the first comment line under them as context, so those lines should change only together with `tests/faults/lpf.patch`.
