# Komtra

Komtra is a 4.8 GHz integer-N charge-pump PLL on SKY130, the local oscillator and
sampling clock of a battery-powered transceiver. A 150 MHz reference is compared
with the oscillator divided by 32 in five TSPC stages. The oscillator is a class-C
cross-coupled NMOS LC core with no tail source. Its coil's centre tap sits on a
regulated tank supply (`vtank`, 0.6 V), which sets the swing. The pair starts with
its gate bias above threshold and is stepped below threshold once the amplitude has
built. It is tuned by a 4-bit switched MIM bank and AC-coupled nfet_01v8 varactors.

```
            +-----+  up  +----+        +-----+  tank  +---------+  lo (4.8 GHz)
 ref ->buf->| PFD |----->| CP |-vctrl->| LPF |--+---->| VCO     |-->cml2cmos--+--> LO port
 150 MHz  | |     |  dn  |    |        +-----+  |     | core +  |             |
          | +-----+----->+----+                 |     | coil    |             v
          |    ^ fb 150 MHz                     |     +---------+       five TSPC /2
          |    +------------------------------------------------------------(/32)
          |                                       ^ band, bias,    ^ amp_ok       |
          +--> /2 --> clk 75 MHz --> logic -------+ vtank ---------+---- /4 <-----+
                                     (sequencer, search counter, lock, registers)   37.5 MHz
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ±5% |
| `ref_in` | in | 150 MHz CMOS reference |
| `lo` | out | 4.8 GHz CMOS LO and sampling clock |
| `rst_n` | in | Asynchronous reset, released synchronously to the logic clock |
| `sclk`, `csn`, `sdi` | in | Serial register port, `sclk` up to 10 MHz |
| `sdo` | out | Serial read data |
| `lock`, `cal_fail` | out | Status. `lock` is also cleared by `ref_ok` without the logic clock |

## Results

Every figure below is from the schematic (no layout exists yet) and was printed by
`signoff run signoff/komtra.toml` in a CI run on a clean clone of commit f3ef4d0
(the runs of a9dd252 and 6683477 before it printed the same figures, but 6683477 no
figure for bands_running_fast_hot).
Limits are the specification's. Rows that are open stand in `signoff/pending` with
their reason.

| Row | Bench | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| tuning_low | `vco` | <= 4.68 GHz | 4.196 | 4.140 | 4.270 |
| tuning_high | `vco` | >= 4.92 GHz | 5.244 | 5.253 | 5.286 |
| band_overlap | `vco` | >= 20 % | 76.0 | 70.2 | 79.1 |
| thin_oxide_stress (stretch, run and boost) | `vco` | <= 1.95 V | 2.10 | 1.80 | 2.46 |
| start_gain_margin | `openloop` | >= 6 dB | 12.7 | 10.4 | 10.7 |
| amplitude_prediction (stretch) | `openloop` | <= 10 % | 22.7 | 23.9 | 14.9 |
| loop_bandwidth | `model` | 4 to 6 MHz | 4.35 | 5.72 | 4.06 |
| phase_margin | `model` | >= 55 deg | 59.0 | 55.9 | 58.4 |
| cold_start | `model` | <= 20 us | 12.5 | 12.8 | 12.3 |
| ref_spur | `pump` | <= -42 dBc | -69.7 | -67.7 | -73.4 |
| lock_typical, lock_every_corner | `loop` | >= 1 | 1 | 1 | 1 |
| static_phase_error | `loop` | <= 300 ps | 30.2 | 86.7 | 19.0 |
| power (typical) | `loop` | <= 36 mW | 11.7 | | |
| model_agreement (open) | `loop` | <= 20 % | 33.5 | 29.7 | 42.5 |
| logic_bench | `logic` | 0 failures | 0 | | |
| logic_reset | `logic` | 0 unknowns | 0 | | |
| ref_spur_mismatch (10 samples, worst) | `pump` | <= -42 dBc | -66.7 | | |
| static_phase_error_mismatch (10 samples, worst) | `pump` | <= 300 ps | 93.2 | | |

Rows of the project's own, from the design review and the block budgets:

| Row | Bench | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| run_bias_below_threshold | `vco` | >= 20 mV | 51.7 | 44.5 | 73.0 |
| bands_running | `vco` | 16 | 16 | 16 | 16 |
| bands_running_fast_hot (open, at 125 °C and 1.71 V) | `vco` | 16 | | | 9 |
| late_on_lead, late_on_lag, late_clear_aligned | `pfd` | 1, 1, 0 | right | right | right |
| pump_enable_current | `pump` | <= 5 % | 1.35 | 1.07 | 1.42 |
| ref_ok_timeout | `clocks` | <= 1.0 us | 0.46 | 0.63 | 0.34 |
| window_threshold_error | `monitors` | <= 20 mV | 5.7 | 10.7 | 7.4 |
| amp_ok held in run and start, clear when stopped and quiet | `monitors` | 1 | 1 | 1 | 1 |
| divider_top | `divider` | >= 6.3 GHz | 8.31 | 6.69 | 10.25 |
| divider_start_states | `divider` | 0 failing | 0 | 0 | 0 |

The same run caught all three planted faults: `pump_tail_count` (a pump tail typed 15
units for 45; static_phase_error_mismatch read 1653 to 1798 ps), `logic_late_window`
(the `late` flag stored at each cycle of the count window instead of held over
it; logic_bench read 2 failures) and `lpf_c1_length` (C1 drawn 15 um long for 150 um; phase_margin read 9.5
to 15.1 deg).

At the fast-hot crossing the `vco` bench prints `bands_running = 9` and nothing
after it, since the tuning cannot be measured with bands stopped. The jitter row is
open (see the noise budget below), and the five rows of the logic's OpenROAD flow are
not built yet. The logic bench has no listed miss in this run: the case `class_c_from_edge`,
which missed at the fast parameter set while the class-C shift there was 0.99%, now
passes with the shift at 0.05 to 0.19%.

The closed loop on transistors (`loop`) runs the whole deck of the corner for
0.8 us from the preset band and vctrl with 0.4 ns of phase error, in run mode. The
class-C step comes at 20 ns and the pump is enabled once the step has settled (20 ns
plus the `vco` bench's settle time of 48 to 80 ns), with the detector idle. Over the
last 32 reference cycles the offsets spread by 1.3, 3.0 and 0.6 ps and drift by 2.8,
6.0 and -0.4 ps at tt, ss and ff, inside the lock test's 25 ps and 10 ps. At ss the
offsets still creep by about 1.5 ps every 40 ns at the end of the run, as the gate
bias and `vtank` settle (0.605 V to 0.595 V and 0.616 V to 0.604 V between the
close and the window).

![Lock transient at typical](doc/plots/lock.png)

The plot shows the offset of each feedback edge from its reference edge at the
detector and the control voltage, from the `loop` run at typical of the CI run above
(schematic, 30.2 ps). The shaded band is the lock test's window. The tuning curves of
the 16 bands at the three corners are in `doc/plots/tuning.png` (from the `vco` runs
of the same CI run).

Design targets that are not rows, as the `vco` bench of the same run printed them:
the class-C shift is 0.06%, 0.19% and 0.05% at tt, ss and ff (0.33% at slow and
-40 °C in the crossing run outside CI), inside the 0.5% budget. The Kvco spread over the inner window is 12.06%,
7.8% and 10.2% (17.9% at slow and -40 °C, same crossing run) against the 12% target, which tt and the
slow-cold crossing miss (open item `kvco-spread`). The run amplitude is 0.51 to 0.65 V in every band at the
three corners, inside 0.5 to 0.7 V. In run mode the largest voltage on a 1.8 V
device is 1.889, 1.804 and 1.945 V. In boost mode the gate of the compensation
capacitor reaches 2.01 V at tt and 2.36 V at ff above vss with the core settled, and
2.10 V and 2.46 V during the start-up overshoot (stretch row thin_oxide_stress), over
the 1.95 V rule. This is the open item `boost-stress` in `signoff/pending`
(`doc/failures/vco-compensation-gate-stress.md`). The core draws 2.1, 1.8 and 2.3 mW from `vtank`
in run mode, against 4 mW planned.

## Noise budget

The `noise` bench estimates the phase noise and jitter at typical from simulated
sensitivities and device noise. ngspice has no periodic noise analysis, so every
figure in this section is an estimate of that kind, never a measured random jitter.
The bench reads the oscillator's impulse sensitivity function from 24 small charge
kicks in one transient of the core at its run bias, takes each source's noise from
`.noise` at its bias points, and shapes each source with the loop's transfer
functions from the model fitted at that corner.

In the CI run of commit 7a160d1 (schematic) the integrated jitter from 10 kHz to
40 MHz is 2.88 ps rms against the specification's 1.5 ps, so the row `jitter` is
open in `signoff/pending`. The reference is taken as noiseless.

| Source | 1 MHz (dBc/Hz) | 10 MHz (dBc/Hz) |
|---|---|---|
| `vtank` (bias cell's reference through the centre tap) | -88.1 | -108.8 |
| pump | -103.2 | -113.0 |
| bias lines (`vb_run`, gate resistors) | -111.8 | -125.8 |
| pair | -119.8 | -132.8 |
| divider | -122.1 | -134.4 |
| filter | -124.6 | -135.2 |
| varactor network | -125.5 | -139.4 |
| coil | -132.8 | -141.3 |
| detector | -132.7 | -145.0 |
| reference buffer | -138.0 | -150.4 |
| bank switches | -144.1 | -152.6 |
| total | -87.9 | -107.3 |

The noise of the bias cell's reference dominates. It reaches `vtank` with only a
2 pF capacitor on the reference node to filter it, and `vtank` moves the frequency by
584 MHz/V settled. The ISF has an rms of 0.42 and a dc value of -0.016.

![Phase noise by source](doc/plots/phase_noise.png)

The plot is drawn by `benches/plot_noise.py` from the `noise` run of the same CI run.

## Modes and start-up

Reset leaves the IP off. The mode register selects off, run (class-C bias in lock)
or boost (start bias held). A write of run or boost while the mode is off starts
the sequence below on the 75 MHz logic clock. A write that leaves the mode
unchanged does nothing, and a write of off returns to OFF from any state. The
start bias is applied in every state before STEP, so a change between run and
boost during calibration takes effect at STEP.

| State | What happens | Leaves when | Logic cycles |
|---|---|---|---|
| OFF | `en`, `hold` and `cp_en` low | A write of run or boost | |
| BIAS_UP | Bias and `vtank` enabled, start bias, vctrl held at vmid, pump off | After 64 cycles | 64 |
| AMP_CHECK | As BIAS_UP, waiting for `amp_ok` | `amp_ok` high, or FAILED after 128 cycles | up to 128 |
| SEARCH | Successive approximation of the four bank bits from code 8 at the start bias. Each trial settles 8 cycles and counts logic cycles over 64 periods of the /4 clock (128 at 4.8 GHz) | After the fourth trial, to CLOSE, or to FAILED when the end code misses by more than one band | 4 windows of about 147 |
| CLOSE | Hold released, pump on, start bias, inner vctrl window | A passing window, to STEP. A window with a vctrl flag moves the band one code toward the centre and settles again. FAILED at the eighth failed window | 96, then about 140 a window |
| STEP | Bias of the mode (class-C in run), inner window | A passing window, to LOCKED. A vctrl flag restores the start bias, moves the band one code and returns to the mode's bias. FAILED at the eighth failed window | 48, then about 140 a window |
| LOCKED | `lock` high, full vctrl window | A failed window drops `lock`, to SEARCH. A change between run and boost, to STEP with `lock` held. `amp_ok` low for 8 cycles, to BIAS_UP (FAILED the second time). A lost reference, to SEARCH | |
| FAILED | `cal_fail` high, start bias, vctrl held, pump off | A write of off | |

A window passes when its count is within 127 to 129, no `late` sample is seen
while it is open, and neither `vc_lo` nor `vc_hi` is set. A window also ends as a
miss 256 logic cycles after its start, so a dead oscillator or divider cannot stall
the sequence. In LOCKED the window monitor moves to the full vctrl window (`wide`
high), so the class-C shift or a drift with temperature from the inner window's
edge does not drop a healthy lock. A run or boost write while locked re-enters
STEP on the full window with `lock` held, and the one-code correction runs only if
vctrl leaves the full window, because a band step moves the LO by more than any
lock survives. A fall of `ref_ok` clears `lock` at once, without the logic clock,
and sets a flag that holds `lock` low and sends the sequencer to SEARCH when the
clock returns. Only SEARCH clears it.

In the logic bench (case `cold_run`, the model's design parameters) a write of
run is followed by SEARCH at 0.93 us, CLOSE at 8.75 us, STEP at 11.87 us and
`lock` at 14.36 us.

### Serial port and registers

A frame is 16 bits with `csn` low, most significant bit first. `sdi` is taken at
each rise of `sclk`, and `sdo` moves two to three logic cycles after each rise, so
the host samples it at the next rise. Bit 15 is 1 for a read, bits 14 to 8 are the
address and bits 7 to 0 the data. A write takes effect at the 16th rise (run is
frame 0x0001, boost 0x0002, off 0x0000).

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | MODE | 1:0 | 0 | read-write | 0 off, 1 run, 2 boost, 3 treated as off |
| 0x01 | STATUS | 0 | 0 | read | `lock`, as on the pin |
| 0x01 | STATUS | 1 | 0 | read | `cal_fail` |
| 0x01 | STATUS | 2 | 1 | read | Lost-reference flag, set by reset or by `ref_ok` low, cleared only in SEARCH |
| 0x01 | STATUS | 3 | 0 | read | `amp_ok` was lost once in STEP or LOCKED since the last start |
| 0x01 | STATUS | 6:4 | 0 | read | State: 0 OFF, 1 BIAS_UP, 2 AMP_CHECK, 3 SEARCH, 4 CLOSE, 5 STEP, 6 LOCKED, 7 FAILED |
| 0x02 | BAND | 3:0 | 8 | read | Bank code. A higher code adds capacitance and lowers the frequency |
| 0x03 | COUNT | 7:0 | 0 | read | Logic cycles in the last count window, 255 for a window that timed out |

Writes to read-only and unused addresses are ignored, and unused addresses read 0.

## Blocks

Every analog block is one hand-written SPICE subcircuit in `analog/`, with the
reason for each size beside the device. `analog/komtra_pll.spice` ties them
together and is included by the closed-loop deck. The coil is a pi model in
`models/coil.spice` and is never drawn.

| Block | Function |
|---|---|
| `vco_core` | Cross-coupled thin-oxide pair with res_high_po gate bias and MIM DC blocks, start and class-C bias select, two AC-coupled varactor slices a side on MIM-decoupled taps, 4-bit MIM bank, lvt MOS capacitor behind a MIM on each tank node that puts back the pair's capacitance in run mode |
| `bias` | `vtank` regulator (pfet pass device, 40 pF MIM), start and run gate bias from a replica of the pair, `vvar`, `vmid`, pump and buffer reference currents, amplitude threshold and the inner and full vctrl windows |
| `refbuf` | Reference squaring buffer and the `ref_ok` missing-edge detector |
| `pfd` | Tri-state detector with a reset delay and the `late` flag |
| `cp` | Single-ended pump with `en`, `ref_ok` and `hold`, bias lines kept alive while disabled |
| `lpf` | Passive second-order filter |
| `vmon` | vctrl window comparators |
| `peakdet` | Tank peak detector and comparator |
| `cml2cmos` | CML stage and CML-to-CMOS converter driving the divider and the LO port |
| `tspc_div2_fast`, `tspc_div2` | TSPC divide-by-2 stages of the feedback divider |
| `refdiv2`, `fbdiv4` | 75 MHz logic clock and 37.5 MHz band-counter clock |

The logic is the SystemVerilog top `komtra_ctrl` in `rtl/`, one module a file. It
synthesises in Yosys (`read_slang`, 949 generic cells and 163 flip-flops, no latch)
and has not been through the OpenROAD flow yet.

The real-number model is in `model/`, one SystemVerilog module a block under the
top `komtra_analog`, run in Icarus. Edges and pump charge are placed exactly
between the model's steps: the divider interpolates the oscillator's phase to find
each crossing, and the filter is solved exactly for the pump current, which only
changes at detector edges. `komtra/model.py` fits every parameter at a corner from
short ngspice runs of the blocks (the bands at the start bias, a tuning run at the
lock band with the class-C step and a vctrl staircase, the detector, the pump's
charge per cycle and the filter's admittance) and takes the loop's bandwidth and
phase margin from the fitted blocks with the detector's sampling delay.

The open-loop extractor in `komtra/openloop.py` breaks the oscillator's loop with
the virtual-ground transformation and applies the Randall-Hock corrected gain to
the large-signal S-parameters, as described in "Using large signal S-parameters
to design low power class-B and class-C CMOS cross-coupled voltage controlled
oscillators" (Szczepkowski and Farrell, section 2).

## The oscillator in run mode

With no tail source the pair switches into triode at the bottom of every cycle,
so the swing follows the centre-tap voltage. A sweep of an ideal tank supply from
0.6 to 1.3 V with the bands started at the start bias and stepped to 30 mV under
threshold kept every band tried running, and only 0.6 V kept the run amplitude
within 0.5 to 0.7 V at all three corners (`vco` bench trials, schematic, recorded
in `doc/failures/vco-thick-pair-below-threshold.md` and the notes beside it). At
that tap a thin-oxide pair stays within 1.95 V across every terminal pair, and the
thick-oxide pair could not hold the top band below threshold at any width tried,
so the pair is nfet_01v8 (30 fingers of 5 um a side). Nothing but the pair conducts
across the tank.

Below threshold the pair's gate capacitance falls, and on its own the class-C step
would raise the frequency by about 5.5% at every corner. A thin-oxide lvt MOS
capacitor on each tank node, behind a MIM about three times its size, puts the
difference back. Its channel sits on `s_runb`, low in run mode, where its gate at
0.56 vdd keeps it inverted over the whole swing, and at vdd in start mode, where
it never inverts. Because its step follows the oxide as the pair's does, the shift
that remains is 0.06%, 0.19% and 0.05% at tt, ss and ff and 0.33% at slow and
-40 °C (`vco` bench, schematic, see under Results), inside the 0.5% budget. A
switched MIM in its place left 0.35 to 0.99%, because the kit moves the MIM by 11%
between its corners (`doc/failures/vco-classc-compensation-mim.md`). In start mode its
gate swings to 2.0 to 2.46 V above vss at tt and ff, over the 1.95 V rule (open
item `boost-stress`).

The run bias is a replica of the pair in weak inversion plus a fixed lift, so it
tracks the pair's threshold over process and temperature. It sits 44 to 73 mV
under the replica's own threshold at the three corners, 28 mV at slow and -40 °C
and 81 mV at fast, 125 °C and 1.71 V (`bias` bench, schematic). Every band keeps
running after the class-C step at the three corners and at the slow-cold
crossing. At the fast-hot crossing codes 9 to 15 stop, because 81 mV under
threshold is past what the core holds there (about 65 mV). This is the open item
`classc-run-bias` in `signoff/pending`, with its three attempts in
`doc/failures/vco-fast-hot-run-bias.md`.

## Crossings

Each block's shortest bench was run once at the two crossings that the
specification's ranges allow, outside CI: the slow corner at -40 °C
(`--corner ss_125C_1v71 --at temp=-40`) and the fast corner at 125 °C and 1.71 V
(`--corner ff_n40C_1v89 --at temp=125 --at vdd=1.71`). All figures are from the
schematic. The `vco`, `regulator` and `pump` rows were run again on the present
oscillator core (MOS compensation and wider bias-select gates); the other benches
hold no part of the core.

| Bench | Slow, -40 °C | Fast, 125 °C, 1.71 V |
|---|---|---|
| `vco` | 16 bands running, run amplitude 0.667 V (0.623 V in the smallest band), class-C shift 0.33%, Kvco spread 17.9%, run stress 1.87 V, boost stress 2.23 V | 9 of 16 bands running (codes 9 to 15 stop) |
| `bias` | vb_run 28.0 mV under threshold, window taps within 7.4 mV | vb_run 81.3 mV under threshold, window taps within 9.3 mV |
| `regulator` | vtank 0.600 V, phase margin 84.1° | vtank 0.586 V, phase margin 67.1°, 39.6 mV peak at the class-C step |
| `pfd` | `late` right on lead, lag and aligned edges, reset pulse 485 ps | `late` right on all three, reset pulse 370 ps |
| `pump` | static phase error 106.2 ps, spur -58.7 dBc; over 10 mismatch samples at worst 136.6 ps and -56.3 dBc | 79.5 ps, -63.5 dBc; at worst 102.7 ps and -60.6 dBc |
| `divider` | divides to 6.63 GHz, no failing start state | 8.63 GHz, none |
| `monitors` | window error 13.6 mV, amp_ok trips at 0.222 V | 13.3 mV, 0.259 V |
| `clocks` | `ref_ok` falls 0.683 us after the last edge | 0.345 us |

The `vco` bench at the fast-hot crossing is the one block that stops working
there, so that crossing is a row of the project's own (`bands_running_fast_hot`),
held open in `signoff/pending`.

## CPU time

The closed loop on transistors took 968, 907 and 1022 s of one core for its
0.8 us deck at tt, ss and ff, plus 180, 129 and 198 s for the probe run before it,
with the model's fits (259 to 295 s) running beside the deck in their own process
(`loop_cpu_s`, `probe_cpu_s` and `model_cpu_s` of the CI run of f3ef4d0), about 70
core-minutes for the three. In the CI run of a9dd252 the same runs took 1074, 1119
and 1114 s, 258, 180 and 300 s, and 324 to 361 s, about 85 core-minutes. The longest
whole run, at ff in the run of a9dd252, is 24 minutes,
under the 30 minutes a corner above which the specification lets two shorter runs
stand in its place, so the whole transistor loop runs at every corner and no
substitute run is used.

Three whole CI runs (`.ci/run` on a clean clone with an empty `HOME`, timed by the
shell's `time`, 8 cores) ran the same simulations and printed the same figures.
Their CPU time was not the same:

| Commit | Wall time | CPU time (user + system) |
|---|---|---|
| 6683477 | 42.9 min | 197.6 core-minutes |
| a9dd252 | 46.6 min | 224.6 core-minutes |
| f3ef4d0 | 40.4 min | 191.0 core-minutes |
| 7a160d1 | 66.8 min | 221.7 core-minutes |
| afa0e18 | 43.5 min | 214.5 core-minutes |

The runs of 7a160d1 and afa0e18 include the `noise` bench (569 s at tt). The run of
7a160d1 shared the machine with other simulations, so its wall time is not comparable.
The run of afa0e18 had the machine to itself and is 7% over the 200 core-minute aim. The same ngspice runs took 10 to 45% more CPU in the second run than in the third
(the probe runs 180 to 258 s at tt, the fits 271 to 338 s), so the spread comes
from how the runs shared the machine's cores, not from the work. The aim is about
200 core-minutes. The first and third runs met it and the second was 12% over. On 2
cores the three are 96 to 112 minutes if both cores stay busy, inside the 120 minutes CI may
have, but this has not been run on a 2-core machine, so the margin is small. The
model fits are the next place to cut: each fit runs a 292 ns tuning transient of the
core (about 4.6 of the fit's 5.6 minutes at tt in the run of a9dd252, read from the times of its files), and the CI run fits each corner three
times (the `model` bench, the `loop` bench and the model fault). Against the run of commit 7feb859 (265
core-minutes) the pump bench's gain and balance runs, the `openloop` bench and the
loop deck (1.0 us to 0.8 us) were shortened. Before the loop's cut, a 1.0 us run at
typical on the same cells (scratch run, schematic) was read again up to 0.8 us: it
passed the lock test there with 2.8 ps of drift against 2.2 ps over its own last
window, and 0.8 us runs at ss and ff then locked (the same figures as in CI).

## Debugging the loop

`models/behavioural/` holds a behavioural stand-in for every block, with the
same ports, made of XSPICE gates and controlled sources. They are never part of
a sign-off run. The loop bench swaps any of them in for the transistors, so that
a failure of the closed loop can be pinned on one block:

```
SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=build/dev/loop \
    python3 benches/loop.py --behavioural pfd,cp
```

## Checking

The project needs `ngspice` (45), Icarus Verilog 13 (`iverilog` and `vvp`),
Python 3 with NumPy, pytest and matplotlib, and the sign-off command `signoff`,
which is installed on the design machines and is not part of this repository.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every
row of the specification is built and met, the run ends in SIGNOFF OPEN, and
`signoff/pending` lists what is still open with its reason.

The typical closed loop on transistors and its lock plot (about 26 core-minutes and
21 minutes of wall time, as its CI run took) come from

```
make lock
```

and the tests and the sign-off from

```
make check
```

which runs the unit tests and `signoff run signoff/komtra.toml`. CI calls it from
`.ci/run`. Other targets:

| Target | What it does |
|---|---|
| `make tuning` | Tuning curves at typical, `doc/plots/tuning.png` |
| `make sweep-corners` | Closed loop at the slow and fast corners, outside CI |
