# Kvco spread against fine range

Each side of the core tunes with two AC-coupled varactor slices. The upper slice (`XVP1`, `XVN1`, 16 fingers of 4 um) has its gate on `var_high` and its body on `vctrl`, and it tunes in the upper half of the window. The lower slice (`XVP2`, `XVN2`, 9 fingers of 5 um) has its gate on `var_low` and its body on `vss`, and it tunes in the lower half. Both taps are fixed shares of vdd from the res_high_po ladder, and each gate takes a share of the tank swing through its coupling MIM (17 and 16 um square).

Two design targets are missed on the extracted core in the CI run of commit 10cb018:

| Figure | Target | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 °C |
|---|---|---|---|---|---|
| Kvco spread over the inner window | <= 12% | 4.1% | 6.2% | 14.2% | 7.7% |
| Fine range over the vctrl window | >= 5% | 5.18% | 4.89% | 5.38% | not recorded |
| Kvco at the lock band | 300 MHz/V | 269 MHz/V | 295 MHz/V | 234 MHz/V | |

The ss -40 °C figure is from run `vco-ext6-sscold`. This note records the first attempt at the two rows together. Every trial below ran on the schematic, and the drawn core is unchanged.

## Why the two targets pull apart

A slice tunes over a band of `vctrl` about as wide as the swing that reaches its gate, because the swing carries the gate in and out of inversion around its tap. The sum of the two slices is flat only when their bands just meet at vmid. Where they stand apart, Kvco dips at vmid, and where they overlap, it peaks there and the outer parts of both bands fall outside the window.

The fast and slow corners sit on opposite sides of that balance. The `vco` bench on the extracted core at commit ce146c2, whose core devices are those of 10cb018, gives the same figures as that CI run (runs `tuning-ff_n40C_1v89-before` and `tuning-ss_125C_1v71-before`). Its staircase of the lock band gives the slope over each eighth of the window, from the low end up.

| Corner | Lock band | Slopes over the window (MHz/V) | Kvco at vmid | Spread |
|---|---|---|---|---|
| ff_n40C_1v89 | 5 | 242 255 254 239 228 245 267 270 | 233.6 MHz/V | 14.2% |
| ss_125C_1v71 | 3 | 260 278 288 295 296 289 277 261 | 295.2 MHz/V | 6.2% |

At ff the slices part and Kvco dips at vmid, so the upper slice's 267 MHz/V at the top of the inner window is 14% over the gain at vmid. At ss they overlap and the curve peaks at vmid. Two things move the balance between the corners. The taps scale with vdd, so they are 0.70 V apart at 1.89 V (1.804 and 1.105 V) and 0.63 V apart at 1.71 V (1.634 and 1.001 V). The coupling divider also moves, mostly because the MIMs are at their low corner in ff and at their high corner in ss. In the harness described below, the upper gate gets 0.66 of the tank swing at the window's low end at ff and 0.72 at ss, and the lower gate 0.79 and 0.84. At ss the wider band of the upper slice runs past the top of the 0.81 V window, where the slice still holds 127 fF against 108 fF at ff, and that unused part is what the fine range is short of.

More fingers raise the capacitance that tunes, but they also load the divider, so a smaller share of the swing reaches the gates and each band gets narrower. The dip at ff deepens. A larger coupling MIM raises the tuned capacitance too, and it passes a larger share of the swing, which widens the bands and fills the dip. It also makes the share less sensitive to the MIM's corner, since the share is 1/(1 + C_var/C_MIM) and its relative change is (1 - share) times that of the MIM. Moving a tap moves one band against the other at every corner at once, so it trades the ff dip for the ss peak.

We checked the direction of each lever with a scratch harness, the schematic's varactor network alone driven by an ideal 0.61 V swing at 4.8 GHz. Its spreads do not match the bench, because in the oscillator the tank amplitude moves by about 1% across the window and the tank's other nonlinear capacitance follows it, but the changes it gives agree with the bench within about a point. With the fingers at 18 and 10 (12% more) the harness spread at ff went from 7.4 to 11.2% and the fine range at ss from 4.90 to 5.26%. With both MIMs at 19 and 18 um the ff spread went to 2.0% with the same fine range at ss.

## Trials

The trials ran in a scratch clone of commit ce146c2, outside the project tree, with the core simulated from the schematic (no `layout` key on `vco_core`). Only the varactor lines of `analog/vco_core.spice` changed, and the runs were not kept. The unchanged schematic ran at the same corners for comparison. Note that the schematic core lacks the 190 fF or so of extracted wiring on each tank node, so it locks on a higher bank code (12 at ff, 9 at ss, 10 at tt, 8 at ss -40 °C) with the same total tank capacitance at 4.8 GHz.

To screen the variants, the bench's locked-band deck was run on its own with the core swapped (the start, the class-C step and the vctrl staircase at the unchanged schematic's lock band). It reproduces the bench's Kvco figures exactly (244.0 MHz/V and 11.94% at ff, 302.7 MHz/V and 6.40% at ss for the unchanged schematic). Its range is taken from the staircase and reads about 0.09 points under the bench's fine range, which comes from the band sweep. It also holds the unchanged core's lock band, so at ss -40 °C, where the trials lock one code lower, it read 8.1% for `mim19-19` against the bench's 8.45%.

| Variant | Upper MIM | Lower MIM | Taps | ff | ss | tt | ss -40 °C | Range at ss |
|---|---|---|---|---|---|---|---|---|
| unchanged | 17 um | 16 um | 0.82, 0.78 | 11.9% | 6.4% | 3.3% | 5.3% | 4.97% |
| `mim` | 19 um | 18 um | | 6.5% | 7.4% | | | 5.27% |
| `mimup` | 20 um | 16 um | | 10.3% | 6.9% | | | 5.24% |
| `mim20-18` | 20 um | 18 um | | 6.1% | 7.4% | | | 5.36% |
| `mim19-19` | 19 um | 19 um | | 5.6% | 8.0% | 6.4% | 8.1% | 5.32% |
| `mim20-19` | 20 um | 19 um | | 4.4% | 7.9% | 6.9% | 8.0% | 5.40% |
| `mim21-19` | 21 um | 19 um | | 4.0% | 7.8% | | | 5.48% |
| `mim20-19-kh80` | 20 um | 19 um | k_high 0.80 | 3.2% | 8.6% | 7.4% | 8.7% | 5.44% |
| `mim20-19-kh78` | 20 um | 19 um | k_high 0.78 | 3.3% | 9.2% | 8.3% | 9.5% | 5.48% |
| `mimlo20-kl80` | 17 um | 20 um | k_low 0.80 | 6.9% | 9.5% | 10.0% | 13.0% | 5.29% |
| `mimlo21-kl82` | 17 um | 21 um | k_low 0.82 | 9.3% | 10.1% | | | 5.45% |

The same check of the fingers on the bench's own deck (18 and 10 fingers, MIMs unchanged) moved the ff spread from 11.9 to 17.4% and the ss spread from 6.4 to 4.5%, and the range at ss from 4.97 to 5.23%. That is the conflict of the two rows in one run, since the fingers buy fine range at ss with spread at ff.

The full `vco` bench then ran for four of them. The runs are named `tuning-sch-VARIANT-CORNER`.

| Variant | Corner | Lock band | Kvco | Spread | Fine range | Tuning | Overlap | Run stress |
|---|---|---|---|---|---|---|---|---|
| unchanged | ff_n40C_1v89 | 12 | 244.0 MHz/V | 11.94% | 5.55% | 4.572 to 5.646 GHz | 81.4% | 1.943 V |
| unchanged | ss_125C_1v71 | 9 | 302.7 MHz/V | 6.40% | 5.06% | 4.415 to 5.571 GHz | 73.6% | 1.814 V |
| unchanged | tt_027C_1v80 | 10 | 283.6 MHz/V | 3.27% | 5.40% | 4.482 to 5.585 GHz | 78.3% | 1.876 V |
| unchanged | ss, -40 °C | 8 | 310.5 MHz/V | 5.32% | 5.32% | 4.327 to 5.449 GHz | 77.6% | 1.804 V |
| `mimlo20-kl80` | ff_n40C_1v89 | 12 | 282.8 MHz/V | 6.88% | 6.01% | 4.551 to 5.643 GHz | 83.1% | 1.942 V |
| `mimlo20-kl80` | ss_125C_1v71 | 9 | 326.4 MHz/V | 9.54% | 5.39% | 4.400 to 5.567 GHz | 75.2% | 1.813 V |
| `mimlo20-kl80` | tt_027C_1v80 | 10 | 314.6 MHz/V | 10.05% | 5.79% | 4.465 to 5.582 GHz | 79.8% | 1.876 V |
| `mimlo20-kl80` | ss, -40 °C | 7 | 358.5 MHz/V | 13.00% | 5.82% | 4.313 to 5.446 GHz | 79.2% | 1.823 V |
| `mim20-19` | ff_n40C_1v89 | 12 | 281.2 MHz/V | 4.38% | 6.12% | 4.527 to 5.607 GHz | 83.6% | 1.958 V |
| `mim20-19` | ss_125C_1v71 | 9 | 330.2 MHz/V | 7.94% | 5.49% | 4.382 to 5.542 GHz | 75.8% | 1.834 V |
| `mim20-19-kh78` | ff_n40C_1v89 | 12 | 291.7 MHz/V | 3.31% | 6.22% | 4.527 to 5.614 GHz | 83.9% | 1.942 V |
| `mim19-19` | ff_n40C_1v89 | 12 | 274.7 MHz/V | 5.63% | 6.02% | 4.536 to 5.618 GHz | 83.2% | 1.942 V |
| `mim19-19` | ss_125C_1v71 | 9 | 325.1 MHz/V | 8.00% | 5.41% | 4.389 to 5.549 GHz | 75.4% | 1.820 V |
| `mim19-19` | tt_027C_1v80 | 10 | 310.5 MHz/V | 6.40% | 5.81% | 4.453 to 5.561 GHz | 80.0% | 1.894 V |
| `mim19-19` | ss, -40 °C | 7 | 349.5 MHz/V | 8.45% | 5.83% | 4.303 to 5.427 GHz | 79.3% | 1.835 V |

Run stress is the largest voltage across a 1.8 V device in run mode. The ss -40 °C runs are the slow corner moved to -40 °C (`--at temp=-40`), named `tuning-sch-VARIANT-sscold`. Every run kept all 16 bands running, and every tuning range and overlap stays well inside its row.

`mimlo20-kl80` was the first full trial, because it leaves the upper slice and its gate stress alone. It meets both targets at ff and ss, but the lower tap at 0.80 vvar brings the lower band close to the upper one, and the peak at vmid reaches 10.0% at tt and 13.0% at ss -40 °C, where the lower half reads 370 MHz/V against 312 MHz/V at the top. Its lower gate also becomes the worst device of the locked run's start phase, 1.957 V above `vss` at tt and 2.217 V at ff, though the boost figure is still the compensation gate's.

`mim20-19` holds every corner within 8% and gives the largest fine range, but its upper gate reaches 1.958 V above `vctrl` in run mode at ff, during the band sweep at the window's low end, against 1.943 V for the unchanged schematic (a bank switch). The upper MIM was kept small against exactly this stress (`vco-varactor-boost-stress.md`). Lowering the upper tap to 0.78 removes it (1.942 V, the bias select's inverter as before) but widens the peak at ss and ss -40 °C to 9.2 and 9.5%. With the upper MIM at 19 um and no tap change, `mim19-19` keeps the run-mode worst at ff at 1.942 V and every spread within 8.5%, and that is the variant we would carry to the drawn core. Its upper gate becomes the worst device at tt (1.894 V in run mode and 2.067 V in boost, against 1.876 and 2.070 V before) and at ss, but stays under the worst figures at ff in both modes.

On the schematic the unchanged core already meets both targets, by a small margin (11.9% at ff, 5.06% at ss). From the unchanged core, the extraction added 2.3 points of spread at ff, 0.8 at tt and 2.4 at ss -40 °C, took 0.2 off at ss, and took 0.17 points off the fine range at ss. If the same offsets hold for `mim19-19`, the drawn core would read about 7.9% of spread at ff, 7.8% at ss, 7.2% at tt and 10.8% at ss -40 °C, and 5.24% of fine range at ss. That is an estimate only, and a run of the redrawn core has to confirm it.

## What the drawn core would need

For `mim19-19` the change is the four coupling MIMs alone:

| Device | Now | Then |
|---|---|---|
| `XCVP1`, `XCVN1` | 17 by 17 um | 19 by 19 um |
| `XCVP2`, `XCVN2` | 16 by 16 um | 19 by 19 um |

In `layout/vco_core.py` these are the two `column_mim` sizes in `varactor_band` (17 and 16, drawn on both sides). The tank column grows by 5 um, and the bank, compensation and bias network below it, which are placed from the MIM above them, move down with it, so the cell grows by 5 um and the tank buses by the same. The lower slice's gate pads (at about `VAR2_Y` - 0.6 um) stay on their plate, whose top edge moves from -35 to -37 um. The extraction will add a little bottom-plate capacitance on `var_p1` and `var_p2` (now 7.5 and 10 fF to `vss`), about 25% more with the larger plates.

Kvco at the lock band rises with the change, by 7 to 13% on the schematic (244 to 275 MHz/V at ff, 303 to 325 MHz/V at ss, 284 to 311 MHz/V at tt), which on the extracted core would put tt near the 300 MHz/V the loop filter was sized for. The model bench has to be refitted to the redrawn core before the loop rows are read again. The top of the tuning range falls by about 0.5% (5.646 to 5.618 GHz at ff on the schematic), well inside the row's margin on the extracted core.

Until the core is redrawn, `kvco-spread` and `fine-range` stay in `signoff/pending` with the figures of the CI run of commit 10cb018.
