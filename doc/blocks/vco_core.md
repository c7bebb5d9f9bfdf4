# Oscillator core

`vco_core` is a class-C cross-coupled NMOS LC oscillator with no tail source. The pair (`XMP`, `XMN`) has its sources on `vss` and each gate AC-coupled from the opposite tank node through a 1.1 pF MIM, biased from `vbias` through 5 kohm of res_high_po. The coil is a pi model outside the cell (1.96 nH, `models/coil.spice`) with its centre tap on `vtank` from `bias`. With no tail, the conducting device goes into triode at the bottom of every cycle, so the swing follows `vtank`. Nothing but the pair conducts across the tank.

The pair starts with its gates above threshold and is stepped below threshold once the amplitude has built, the class-C step. A decode of `en` and `sel_start` selects the bias through two transmission gates and switches the run-mode compensation.

| `en` | `sel_start` | `vbias` | Compensation | Mode |
|---|---|---|---|---|
| 0 | any | `vss` | not inverted | Off |
| 1 | 1 | `vb_start`, 125 to 183 mV over threshold | not inverted | Start (also boost) |
| 1 | 0 | `vb_run`, 28 to 81 mV under threshold | inverted, adds capacitance | Run (class C) |

The frequency is set coarsely by a 4-bit switched MIM bank and finely by two AC-coupled varactor slices a side on `vctrl`. A higher bank code adds capacitance and lowers the frequency.

| Bit | Weight | MIM a side | Switch | Each pull-down |
|---|---|---|---|---|
| `b0` | 1 LSB | 3.74 by 3.74 um | 5 um | 2.5 um |
| `b1` | 2 LSB | 5.23 by 5.23 um | 10 um | 5 um |
| `b2` | 4 LSB | 7.39 by 7.39 um | 20 um | 10 um |
| `b3` | 8 LSB | 10.44 by 10.44 um | 40 um | 20 um |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `tank_p`, `tank_n` | in-out | `vtank` ± the amplitude | Tank nodes, to the coil outside the cell |
| `vctrl` | in | 0.45 V to vdd - 0.45 V | Fine tuning |
| `vb_start` | in | 125 to 183 mV over the pair's threshold | Start gate bias from `bias` |
| `vb_run` | in | 28 to 81 mV under the pair's threshold | Run gate bias from `bias` |
| `vvar` | in | 0.75 vdd | Mid-point of the varactor ladder |
| `sel_start` | in | CMOS | High selects the start bias |
| `en` | in | CMOS | Low pulls the gate bias to `vss` |
| `b0` to `b3` | in | CMOS | Bank code |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

The core is drawn. Its floorplan and port placement are in `vco_core_floorplan.md`.

## Pair and bias select

The pair is thin oxide, nfet_01v8 of 30 fingers of 5 um a side. With `vtank` near 0.6 V its terminals stay inside 1.95 V in run mode, and this width keeps every band running at ss 125 °C with the run bias more than 40 mV under threshold. We tried a g5v0d10v5 pair first. It could not hold the top band below threshold at any width tried, and the describing function put the width it needs near 250 um with a 3 pF DC block, which leaves no tank capacitance for the top band (`../failures/vco-thick-pair-below-threshold.md`). The DC blocks are several times the gate, so most of the swing reaches it, and the 5 kohm gate resistors are light on the tank and quick for the class-C step.

The select transmission gates are 10 um nfets and 20 um pfets, ten times minimum, so that `vbias` follows the step within the gates' own 6 ns. With 2 and 4 um gates, `vbias` was still creeping 140 ns after the step at ss -40 °C, where both halves have little overdrive near mid-supply (`../failures/vco-bias-select-settling.md`). At each class-C step the gates and DC blocks hand about 0.5 pC from `vb_start` to `vb_run`, and the reverse at every return to the start bias. The bias cell must absorb it, or the run bias rises above threshold while `vb_run` recovers.

The decode outputs drive the select gates and the compensation's channels, which the tank kicks at its second harmonic. Their gates are sized so that this kick stays within a few tens of mV, with the NOR2 nfets at twice minimum and the stacked pfets at twice the width. A 0.1 pF MIM sits on `enb`, `s_start` and `s_run`, and 0.45 pF on `s_runb`, which takes the compensation channels' kick. The bank's off plates kick the bit inputs the same way, and the logic drives them through about 1 kohm, so each bit input carries 0.1 pF too (`../failures/vco-bank-plate-harmonic.md`).

## Varactors

A res_high_po ladder from vdd to `vss` through `vvar` biases the slices' gates, `var_high` at vvar + 0.82 (vdd - vvar) and `var_low` at 0.78 vvar, about 1.72 V and 1.05 V at 1.8 V. Both halves carry the same 40 uA at any vdd, so the ladder draws nothing from `vvar`. Each tap carries 7.5 pF, four 30 um MIMs, the largest that the kit's generator draws. Without them the ladder's resistance adds to the gate resistors and brings the gates' corner down to a few MHz, inside the loop's crossover. The 4 kohm gate resistors put the gate corner above 30 MHz.

| Slice | Device | Body | Gate tap | Coupling MIM |
|---|---|---|---|---|
| Upper | 64 um, 16 fingers, l = 0.5 um | `vctrl`, isolated p-well | `var_high` | 17 by 17 um |
| Lower | 45 um, 9 fingers, l = 0.5 um | `vss` | `var_low` | 16 by 16 um |

The upper slice tunes in the upper half of the window and the lower slice in the lower half. The length of 0.5 um gives a gentle C-V. The lower slice keeps its body on `vss`, because with its body on `vctrl` it reaches accumulation in the upper half of the window and cancels the upper slice (`../failures/vco-varactor-accumulation.md`). The upper slice's coupling MIM is kept small beside the slice, so that less of the swing reaches its gate at the window's low end, where the gate-to-`vctrl` voltage is highest (`../failures/vco-varactor-boost-stress.md`). The lower slice grew from 7 to 9 fingers on the extracted core, where the extra fixed capacitance had taken Kvco down most at the window's low end (`../failures/loop-bandwidth-extracted-kvco.md`).

## Bank

Each bit is a MIM on each tank node, a differential nfet_01v8 switch between the bottom plates and a pull-down on each plate. An off bit's plates sit at vdd/2 from two 100 kohm res_high_po dividers to the inverted bit, so the swing they carry stays clear of the junctions and of the gate. The pull-downs take an on bit's plates to `vss` at once. Without them, a switch that turned on with its plates still at vdd/2 loaded the tank hard enough to stop the core in run mode (`../failures/vco-band-step-stops-core.md`). The pull-downs also carry the tank's common-mode second harmonic, which the differential switch does not see, so they are half the switch to keep an on bit's plates within a few tens of mV of `vss`. The plates are binary in effective capacitance, and bits 0 and 1 are drawn a little over binary to make up for the fixed parasitics of their plates.

## Class-C compensation

Below threshold the pair's gate capacitance falls, and on its own the class-C step would raise the frequency by about 5.5% at every corner. An lvt MOS capacitor on each tank node (67 um, 8 fingers, l = 0.5 um), behind a MIM of about twice its capacitance, puts the difference back. Its channel sits on `s_runb`, low in run mode, where its gate at 0.56 vdd keeps it inverted over the whole swing, and at vdd in start mode, where it never inverts. Its oxide follows the pair's over the corners, where a switched MIM moves by 11% (`../failures/vco-classc-compensation-mim.md`). The lvt device stays inverted at -40 °C, and the 10 kohm gate resistors settle within the step.

The gate level comes from 11 and 14 kohm (72 uA) with 1.8 pF, so it recovers within the step. At 0.58 vdd the gate reached 1.954 V above `vss` in run mode at ff_n40C_1v89, so the level is 0.56 vdd. In start mode the gate passes 1.95 V only while a restart lifts `vtank`, and stays inside it once settled (see Results, open item `boost-stress`).

The width of 67 um was chosen on the extracted core. No width tried holds all three corners and the slow-cold crossing under the 0.5% budget (`../failures/vco-classc-shift-extracted.md`):

| Width | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 °C | Runs |
|---|---|---|---|---|---|
| 59 um | 0.28% | 0.34% | 0.58% | 1.04% | `vco-ext5`, `vco-ext5-sscold` |
| 63 um | 0.04% | 0.56% | 0.41% | not run | `vco-ext7` |
| 67 um | 0.15% | 0.76% | 0.13% | 0.52% | `vco-ext6`, `vco-ext6-sscold` |

## Results

From the `vco` and `openloop` benches in the CI run of commit 10cb018, on the extracted core:

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| tuning_low | <= 4.68 GHz | 4.269 | 4.210 | 4.344 |
| tuning_high | >= 4.92 GHz | 5.122 | 5.113 | 5.161 |
| band_overlap | >= 20 % | 76.3 | 72.3 | 78.2 |
| thin_oxide_stress (stretch, run and boost) | <= 1.95 V | 2.07 | 1.86 | 2.30 |
| start_gain_margin | >= 6 dB | 12.16 | 9.74 | 10.18 |
| run_bias_below_threshold | >= 20 mV | 51.7 | 44.4 | 72.9 |
| bands_running | 16 | 16 | 16 | 16 |

Design targets that are not rows, from the same runs:

| Figure | Target | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| Class-C shift | <= 0.5% | 0.15% | 0.76% | 0.13% |
| Kvco at the lock band | | 269 MHz/V | 295 MHz/V | 234 MHz/V |
| Kvco spread over the inner window | <= 12% | 4.1% | 6.2% | 14.2% |
| Fine range over the vctrl window | >= 5% | 5.18% | 4.89% | 5.38% |
| Largest voltage on a 1.8 V device, run mode | <= 1.95 V | 1.905 V | 1.824 V | 1.985 V |
| Core power from `vtank`, run mode | 4 mW planned | 2.30 mW | 2.36 mW | 2.23 mW |

The run amplitude is 0.55 to 0.62 V over the bands at the three corners. The run-mode figure of 1.985 V at ff is an edge of the bias select's inverter. In boost mode the compensation's gate reaches 2.07 V at tt and 2.30 V at ff above `vss`. That is the restart transient, as `vtank` rises by 0.1 to 0.2 V when the idle pair starts to oscillate. Once settled the gate peaks at 1.74 and 1.78 V (scratch runs of the same CI run's boost deck, `../failures/vco-compensation-gate-stress.md`).

At the slow corner and -40 °C (run `vco-ext6-sscold`) all 16 bands run, the tuning spans 4.13 to 5.00 GHz, the run amplitude is 0.57 to 0.61 V, the class-C shift 0.52%, the Kvco spread 7.7%, the run stress 1.82 V and the boost stress 2.08 V. At the fast corner, 125 °C and 1.71 V (run `vco-ext6`) only 12 of 16 bands keep running, since codes 12 to 15 stop with the run bias 81 mV under threshold (row `bands_running_fast_hot`, open item `classc-run-bias`, `../failures/vco-fast-hot-run-bias.md`).

The open items on the core are `classc-shift`, `kvco-spread`, `fine-range`, `boost-stress` and `classc-run-bias`, each in `signoff/pending`.
