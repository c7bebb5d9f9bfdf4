# Bias network

`bias` makes every reference of the analog side from one 10 uA current. The current is built so that it times any w = 1 um res_high_po resistor to a voltage nearly free of supply, temperature and resistor process, and most levels of the cell are such a product. From it the cell makes:

- the tank supply `vtank`, a regulator with a 2000 um pfet pass device and 40 pF of decoupling, which sets the oscillator's swing,
- the pair's gate biases `vb_start` and `vb_run`, fixed lifts above a replica of the pair,
- the varactor ladder's mid-point `vvar`, `vmid` for the pump and the amplitude threshold `vref_amp`,
- the pump and buffer reference currents `icp_ref` and `icml_ref`,
- the inner and full vctrl windows `vwin_lo` and `vwin_hi`.

`en` switches the whole cell. `sel_start` selects start mode, in which the two run-mode noise filters are bypassed so that they are settled at every class-C step. `wide` selects the full window.

| `en` | `sel_start` | State |
|---|---|---|
| 0 | any | Off. The gate bias taps, `vvar`, `vmid` and `vtank` are pulled to `vss` |
| 1 | 1 | Start mode. The replica's mirror gates follow `pg` and the tank reference follows its tap directly |
| 1 | 0 | Run mode. The mirror gates see `pg` through 4 Mohm and the tank reference its tap through 2 Mohm |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `en` | in | CMOS | Enable |
| `sel_start` | in | CMOS | High in start mode, bypasses the run-mode filters |
| `wide` | in | CMOS | High selects the full window |
| `vb_start` | out | 125 to 183 mV over the pair's threshold | Start gate bias of the core |
| `vb_run` | out | 28 to 81 mV under the pair's threshold | Run gate bias of the core |
| `vvar` | out | 0.75 vdd | Mid-point of the core's varactor ladder |
| `vtank` | out | about 0.61 V at 27 °C, rising about 0.6 mV/K, up to 6 mA | Coil centre tap |
| `icp_ref` | out | 20 uA sourced | Pump reference |
| `icml_ref` | out | 50 uA sourced | LO buffer reference |
| `vmid` | out | vdd/2, buffered | Pump's dump and hold level |
| `vref_amp` | out | 0.40 vdd | Gate bias of the peak detector's followers |
| `vwin_lo`, `vwin_hi` | out | see below | Window levels for `vmon` |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

| `wide` | `vwin_lo` | `vwin_hi` |
|---|---|---|
| 0 (inner) | vmid - 0.35 (vdd - 0.9) | vmid + 0.35 (vdd - 0.9) |
| 1 (full) | 0.45 V | vdd - 0.45 V |

## Reference current

A PTAT core of about 0.8 uA puts the difference of gate voltages of a 1:8 pair in weak inversion (20/1 um units) across 93 kohm. Two stacked nfet diodes at twice the core current give a level `vc` that falls with temperature. An OTA holds `nr` at `vc` across 179 kohm of w = 1 um res_high_po, and a mirror of the core pulls a PTAT share out of `nr` on top. The ratio of the two cancels their slopes, so 10 uA times any resistor of the same width is nearly constant. The OTA's output `pg` is the gate line of every 10 uA unit (an lvt pfet of 4/2 um) in the cell.

We came to this after two simpler references failed. A fraction of vdd across the resistor made Icp times R follow the supply, and a reference resistor narrower than the filter's added the kit's width bias on top (`../failures/bias-icp-tracking.md`). The core's pfets are lvt of 1/4 um and its pair 20/1 um so that mismatch stays small (`../failures/bias-mismatch.md`), and the PTAT share reaches `nr` through a 4/4 um nfet mirror in strong inversion. The Miller capacitor is 0.5 pF with a 62 kohm zero resistor. The resistor keeps the zero in the left half-plane, where without it the loop rang at the fast corner (`../failures/bias-reference-ringing.md`). The capacitor is half the size of the first one, which halves the time that the OTA's 4 uA tail takes to slew it at enable. The reference current overshoots by about 30% at enable at every corner, which is set by that tail against the reference current, and the tank reference's filter below is sized to cancel it on `vtank` (`../failures/bias-reference-overshoot.md`).

A start-up node `st` is pulled up weakly while `en` is high and injects into the core through XMst3 until `pa` conducts. XMstoff holds `st` low with `en` low, or XMst3 leaked 6 uA from the held core at the fast corner (`../failures/bias-startup-leak.md`). The output mirrors use `m` on the kit instance, since the kit's `mult` only reaches its mismatch terms (`../failures/bias-kit-mult.md`).

## Gate biases

The replica is 160 fingers of the pair's own 5 um unit, run at 0.2 uA/um in weak inversion. There its gate sits 120 to 180 mV under the kit's threshold, and its spread over the corners (56 mV) is the smallest of any fixed current density we swept (116 mV at 4 uA/um, `../failures/bias-replica-density.md`). Two branches lift the replica's gate voltage by fixed drops, 92 mV for `vb_run` and 0.30 V for `vb_start`, each drop a multiple of 10 uA across w = 1 um resistors. That puts `vb_run` 28 to 81 mV under the threshold, with the weak corners closest, and `vb_start` 125 to 183 mV over it. The run branch is twelve units (120 uA) through three 2.3 kohm resistors in parallel, so the heads stay a small share of the lift and `vb_run` recovers from the class-C step through about 1 kohm. The start branch is four units (40 uA) through 7.5 kohm. Every unit is its own instance so that each draws its own mismatch.

In run mode the replica's mirror gates see `pg` through 4 Mohm (sixteen segments of res_high_po_0p35) and a 0.2 pF MIM to vdd, a corner near 40 kHz. The MIM goes to vdd so that the gates follow a supply step. In start mode a minimum lvt pair shorts the resistor, so both taps follow `pg` at enable and are settled at the class-C step. The capacitance is kept small and the resistance large, because in start mode the reference amplifier slews that capacitance from vdd at enable with its 4 uA tail, at about 0.25 us a pF. The bypass pairs are lvt so that they conduct at ss -40 °C and 1.71 V, and their charge at the class-C step moves `vb_run` and `vtank` by less than 0.2 mV (step_vb_run_mv and step_vtank_mv of the bias bench, runs x-bias-sscold and x-bias-ffhot).

The core's gates and DC blocks, about 2.4 pF, move by about 0.2 V at each change of bias and share their charge with the tap they are switched to. `vb_run` carries 33 pF, which keeps its kick near 15 mV (`../failures/bias-run-tap-kick.md`). `vb_start` has only 8 pF, so that at enable it still rises ahead of `vtank` and the core's swing builds while `vtank` is ramping. With 16 pF the swing built on a settled `vtank`, and the drop of the core's current at that moment lifted `vtank` by 31 mV at ss -40 °C.

## Tank supply

The regulator's reference is one 10 uA unit and a PTAT share from the core, both into 40 kohm, so `vtank` is about 0.6 V at 27 °C and rises by about 0.6 mV/K. With a stiff 0.6 V tap, code 15 died in run mode at 125 °C, while 0.675 V there holds it, and 0.6 V at 27 °C keeps the run swing and the oxide stress in budget (`../failures/vco-run-hold-hot-tank.md`). The PTAT share is taken from the core's nfet diode `pn` and turned round by a 3:4 pfet mirror. A first version mirrored `pp` with seven more units, and that slowed the PTAT core's settling at ss_125C_1v71 too much.

In run mode the reference `vt_ref` follows the tap through 2 Mohm and 3 pF, a corner near 27 kHz, which keeps the reference's noise off `vtank` (`../failures/noise-vtank-reference.md`). In start mode a minimum lvt pair bypasses the resistor, and the 3 pF behind the tap's 40 kohm gives a lag of about 120 ns that about cancels the reference current's overshoot at enable. A new tap resistance needs that overshoot checked again.

The amplifier is an nfet pair on a 20 uA tail with lvt pfet loads. Both inputs go through matched lvt pfet followers with their bodies on their sources, which lift the 0.6 V level by about 0.6 V into the range of the nfet pair. That keeps the pfet loads, and with them an output range up to the pass device's cut-off, since the pass gate must span about 0.45 V (ss -40 °C, largest load) to 1.3 V (ff 125 °C, bleeder only) (`../failures/bias-tank-amplifier-range.md`). A 1 pF Miller capacitor with a 2 kohm zero splits the gate and tank poles.

The pass device is 2000 um of pfet_01v8 at l = 0.2 um. It carries 6 mA at ss -40 °C with its gate at the amplifier's floor of about 0.55 V, and at that length its off leakage at ff 125 °C stays near 30 nA. An lvt pass device leaked far more into the discharged supply there (`../failures/bias-tank-pass-leakage.md`). A 10 kohm bleeder holds the level with the core stopped, and eight 5 pF MIMs (40 pF) take the core's current pulses at twice the LO frequency.

## Other levels

`vvar` is 0.75 vdd from a 108 kohm divider of about 16.7 uA, about 20 kohm at the tap. Its switch is 40 um at l = 0.5 um, which keeps the off leakage at ff 125 °C near 20 nA (`../failures/bias-switch-leakage.md`), and the top resistor is 270 ohm short to make up for the switch. With `en` low the divider drains `vvar` to `vss`.

A 400 kohm comparator string of 4.5 uA gives `vhalf` (0.5 vdd) for the `vmid` buffer and `vref_amp` (0.40 vdd). Only gates load it.

The `vmid` buffer is an OTA driving an lvt nfet source follower from `vhalf`. A replica follower and a pfet diode set the gate of a pfet follower on the same output, so the output idles near 18 uA and still sinks hard when the filter's C1 starts near 1.35 V at the end of `hold` (`../failures/bias-vmid-divider.md`). The OTA's loads are lvt, which lifts their diode side to 1.2 V and cuts the offset to about 4 mV (`../failures/bias-vmid-offset.md`). A 0.2 pF MIM on the follower's gate keeps 53 degrees or more of phase margin with C1, with the filter, or with no load.

The window taps follow vdd - 0.9 V. A 10 uA source into 45 kohm gives 0.45 V and a 10 uA sink under 45 kohm from vdd gives vdd - 0.45 V, the full window. The inner string adds 210 kohm between its two taps, which moves them to vmid ∓ 0.35 (vdd - 0.9). XMref runs with 0.5 to 0.9 V across it, and at ss -40 °C a copy with 1.3 V across it carries 4% more current, so each source and sink has a series resistor that puts its drain near the voltage of its reference at typical (`../failures/bias-window-mirror-drain.md`). The select gates carry no current.

The wire loads are estimates at 0.1 fF a micron: 400 um to the pump for `vmid` and `icp_ref`, 600 um to the buffer for `icml_ref`, 300 um to the core for each gate bias and `vvar`, 300 um to the peak detector for `vref_amp` and 200 um to the window monitor for each level. `vtank` runs 250 um on wide metal to the centre tap, estimated at 50 fF.

## Results

`vtank` is 0.611, 0.674 and 0.574 V at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (`vco` bench, CI run of commit 10cb018, extracted core), and 0.609 V and 0.671 V at tt_027C_1v80 and ss_125C_1v71 in the `bias` bench (runs `bias-r4-tt_027C_1v80` and `bias-r4-ss_125C_1v71`, schematic), where the outputs settle within 1.08 us at ss_125C_1v71. The run bias sits under the replica's threshold by the row run_bias_below_threshold of the `vco` bench (limit >= 20 mV), 51.7, 44.4 and 72.9 mV at the three corners in the same CI run.

The `bias` and `regulator` benches at the crossings, outside CI (`bias` runs `x-bias-*` on the present cell, schematic, and `regulator` runs `x-regulator-*` on the extracted core with the compensation at 59 um):

| Figure | Slow, -40 °C | Fast, 125 °C, 1.71 V |
|---|---|---|
| `vtank` (`bias`) | 0.566 V | 0.661 V |
| `vb_run` under the threshold | 27.9 mV | 81.2 mV |
| Window taps, worst error | 7.4 mV | 9.3 mV |
| Noise at 1 MHz on `vb_run` and `vtank` | 9.1 and 35.6 nV/√Hz | 9.9 and 50.7 nV/√Hz |
| `vtank` settling after enable (`regulator`) | 1060 ns | 620 ns |
| Regulator phase margin | 83.3° | 70.7° |
| `vtank` peak at the class-C step | | 38.6 mV |

The `regulator` bench read an enable overshoot of `vtank` of 0.07 mV at tt_027C_1v80 and 5.13 mV at ff_n40C_1v89 (runs `reg-r3-tt_027C_1v80` and `reg-r3-ff_n40C_1v89`, extracted core).

The `noise` bench of the CI run of commit 10cb018 puts an estimated 730 fs of jitter on `vtank`, level with the pump's 737 fs, and the two together are most of the 1085 fs total. The bias lines (`vb_run` and the gate resistors) come third with 279 fs. The noise on `vb_run` and `vtank` is still over its targets of 3 and 10 nV/√Hz at 1 MHz (open item `bias-line-noise`). Almost all of what is left on `vtank` is the regulator amplifier's own noise.

A restart of a stopped core with `vtank` already up is not met. The idle pair at the start bias draws more current than the running core, and when it starts the regulator's slow answer lets `vtank` rise by 0.1 to 0.2 V for a few ns (`../failures/bias-tank-load-step.md`, `../failures/vco-compensation-gate-stress.md`). In the normal sequence the core and the bias share `en`, so the swing builds while `vtank` is still ramping. The logic makes this restart after a loss of `amp_ok` in STEP or LOCKED, since it goes back to BIAS_UP with `en` held high. Neither a restart through OFF nor a regulator that can sink is built (open item `amp-restart`).
