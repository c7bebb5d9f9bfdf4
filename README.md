# Komtra

Komtra is a 4.8 GHz integer-N charge-pump PLL on SKY130, the local oscillator and
sampling clock of a battery-powered transceiver. A 150 MHz reference is compared
with the oscillator divided by 32 in five TSPC stages. The oscillator is a class-C
cross-coupled NMOS LC core with no tail source. Its coil's centre tap sits on a
regulated tank supply (`vtank`, about 0.61 V at 27 °C and rising with temperature),
which sets the swing. The pair starts with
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

The figures below were printed by `signoff run signoff/komtra.toml` and
`signoff run signoff/vco_core.toml` in the CI run of commit 10cb018 on a clean clone.
The oscillator core in every bench of both runs, and in the closed loop, is the
netlist extracted from the drawn layout (below). Every other block is simulated from
its schematic, since only the core is drawn. The `values.csv` of `komtra.toml` tags
its rows `schematic`, because each bench there holds schematic blocks beside the
extracted core; `vco_core.toml` tags its one row `layout`. Limits are the
specification's. Rows that are open stand in `signoff/pending` with their reason.

| Row | Bench | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| tuning_low | `vco` | <= 4.68 GHz | 4.269 | 4.210 | 4.344 |
| tuning_high | `vco` | >= 4.92 GHz | 5.122 | 5.113 | 5.161 |
| band_overlap | `vco` | >= 20 % | 76.3 | 72.3 | 78.2 |
| thin_oxide_stress (stretch, run and boost) | `vco` | <= 1.95 V | 2.07 | 1.86 | 2.30 |
| start_gain_margin | `openloop` | >= 6 dB | 12.16 | 9.74 | 10.18 |
| amplitude_prediction (stretch) | `openloop` | <= 10 % | 19.9 | 22.7 | 11.7 |
| loop_bandwidth | `model` | 4 to 6 MHz | 4.52 | 4.49 | 4.21 |
| phase_margin | `model` | >= 55 deg | 59.7 | 60.1 | 58.4 |
| cold_start | `model` | <= 20 us | 12.5 | 12.7 | 12.4 |
| jitter (estimate, 10 kHz to 40 MHz) | `noise` | <= 1.5 ps (stretch 1.2) | 1.085 | | |
| ref_spur | `pump` | <= -42 dBc | -69.4 | -66.8 | -71.9 |
| lock_typical, lock_every_corner | `loop` | >= 1 | 1 | 1 | 1 |
| static_phase_error | `loop` | <= 300 ps | 31.1 | 74.7 | 31.0 |
| power (typical) | `loop` | <= 36 mW | 12.3 | | |
| model_agreement (open) | `loop` | <= 20 % | 23.3 | 31.4 | 35.6 |
| logic_bench | `logic` | 0 failures | 0 | | |
| logic_reset | `logic` | 0 unknowns | 0 | | |
| ref_spur_mismatch (10 samples, worst) | `pump` | <= -42 dBc | -63.1 | | |
| static_phase_error_mismatch (10 samples, worst) | `pump` | <= 300 ps | 89.8 | | |

Rows of the project's own, from the design review and the block budgets:

| Row | Bench | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| run_bias_below_threshold | `vco` | >= 20 mV | 51.7 | 44.4 | 72.9 |
| bands_running | `vco` | 16 | 16 | 16 | 16 |
| bands_running_fast_hot (open, at 125 °C and 1.71 V) | `vco` | 16 | | | 12 |
| late_on_lead, late_on_lag, late_clear_aligned | `pfd` | 1, 1, 0 | right | right | right |
| pump_enable_current | `pump` | <= 5 % | 1.34 | 1.06 | 1.41 |
| ref_ok_timeout | `clocks` | <= 1.0 us | 0.46 | 0.63 | 0.34 |
| window_threshold_error | `monitors` | <= 20 mV | 5.7 | 10.7 | 7.4 |
| amp_ok held in run and start, clear when stopped and quiet | `monitors` | 1 | 1 | 1 | 1 |
| divider_top | `divider` | >= 6.3 GHz | 8.31 | 6.69 | 10.25 |
| divider_start_states | `divider` | 0 failing | 0 | 0 | 0 |

The same runs caught all four planted faults: `pump_tail_count` (a pump tail typed 15
units for 45; ref_spur read -32.9 to -29.8 dBc), `logic_late_window` (the `late` flag
stored at each cycle of the count window instead of held over it; logic_bench read 1
failure), `lpf_c1_length` (C1 drawn 15 um long for 150 um; phase_margin read 9.3 to
16.5 deg) and, in `signoff/vco_core.toml`, `bank_switch_gate_open` (the layout's gate
lines of bank bits 0 and 1 stop short of their switches; lvs found ports b0 and b1
each lacking one nfet gate).

At the fast-hot crossing the `vco` bench prints `bands_running = 12` and nothing
after it, since the tuning cannot be measured with bands stopped (codes 12 to 15
stop). The five rows of the logic's OpenROAD flow are not built yet, and
model_agreement stays open with its five attempts (`signoff/pending`).

The closed loop on transistors (`loop`) runs the whole deck of the corner for
0.8 us from the preset band and vctrl with 0.4 ns of phase error, in run mode, on the
extracted core. The class-C step comes at 20 ns and the pump is enabled once the step
has settled, with the detector idle. Over the last 32 reference cycles the offsets
spread by 3.0, 2.8 and 3.1 ps and drift by -4.7, -4.8 and -3.9 ps at tt, ss and ff,
inside the lock test's 25 ps and 10 ps, and `vtank` ripples by 0.43, 0.80 and 1.11 mV.
The loop draws 12.3, 10.6 and 14.1 mW in lock.

![Lock transient at typical](doc/plots/lock.png)

The plot shows the offset of each feedback edge from its reference edge at the
detector and the control voltage, from the `loop` run at typical of the CI run above
(extracted core). The shaded band is the lock test's window. The tuning curves of
the 16 bands at the three corners are in `doc/plots/tuning.png` (from the `vco` runs
of the same CI run, extracted core).

Design targets that are not rows, as the `vco` bench of the same run printed them
(extracted core): the class-C shift is 0.15%, 0.76% and 0.13% at tt, ss
and ff (0.52% at slow and -40 °C, run `vco-ext6-sscold` outside CI), over the 0.5%
budget at ss and at that crossing (open item `classc-shift`). The Kvco at the lock
band is 269, 295 and 234 MHz/V, and its spread over the inner window 4.1%, 6.2% and
14.2% (7.7% at slow and -40 °C) against the 12% target, which ff misses (open item
`kvco-spread`). The fine range over the vctrl window is 5.18%, 4.89% and 5.38%
against the 5% target (open item `fine-range`). The run amplitude is 0.55 to 0.62 V
over the bands at the three corners, inside 0.5 to 0.7 V. In run mode the largest
voltage on a 1.8 V device is 1.905, 1.824 and 1.985 V; the last is an edge of the
bias select's inverter at ff, over the 1.95 V rule. In boost mode the gate of the
compensation capacitor reaches 2.07 V at tt and 2.30 V at ff above vss (stretch row
thin_oxide_stress). That is the restart transient, as `vtank` rises by 0.1 to 0.2 V
when the idle pair starts to oscillate; once settled the gate peaks at 1.74 and 1.78 V
(scratch runs of the same run's boost deck). Both are the open item `boost-stress` in `signoff/pending`
(`doc/failures/vco-compensation-gate-stress.md`). The core draws 2.30, 2.36 and
2.23 mW from `vtank` in run mode, against 4 mW planned. The `model` bench's loop bandwidth at ff
(4.21 MHz) and the phase margin at tt and ff (59.7 and 58.4 deg) are inside the
specification's limits but under the design targets of 4.3 MHz and 60 deg (open item
`loop-targets`).

## The drawn oscillator core

The oscillator core is the one block that is drawn. `layout/vco_core.py` draws it
with klayout.db alone, device for device from `analog/vco_core.spice`: the pair, the
varactors and their coupling capacitors, the bank capacitors and switches, the
run-mode compensation and the bias network inside the cell. The coil stays a pi model
outside the cell (`models/coil.spice`, 1.96 nH), and the two tank nodes are ports on
metal 5. The cell is mirrored about a vertical axis, with the tank on metal 4 and 5
and every port labelled on metal in the top cell. `make gds` writes
`build/gds/vco_core.gds`; GDS and extraction output are never committed. The
floorplan, with the reasons for it, is in `doc/blocks/vco_core_floorplan.md`, and the
faults that the layout's review found, with the runs that cover them, are rows 37 to
47 of `doc/design_review.rst`.

![Layout of the oscillator core](doc/plots/vco_core_layout.png)

`signoff/vco_core.toml` (kind `analog`) signs the cell off on its own. In the CI run
of commit 10cb018 it printed SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC | pass |
| LVS | pass |
| Area | 37,445 um² (195 um by about 192 um) |
| Extracted wiring capacitance | 2235 fF in all (`vco_core.wiring_fF`) |
| tuning_high (extracted layout, limit >= 4.92 GHz) | 5.122, 5.113 and 5.161 GHz at tt, ss and ff |
| Layout fault `bank_switch_gate_open` | caught by lvs: ports b0 and b1 each lack one nfet gate in the layout |

The extraction is of capacitance only (the signoff command extracts wire resistance
only where `parasitics = "rc"`). Read from the extracted netlist of the same layout in
a local `signoff run signoff/vco_core.toml`, `tank_p` carries 196.71 fF of wiring,
`tank_n` 196.75 fF, and 0.67 fF joins the two. The layout fault is a patch to the layout script
(`tests/faults/layout.patch`) that stops the gate lines of bank bits 0 and 1 short of
their switches.

The extracted core is in `signoff/komtra.toml` as the core's `layout`, so every bench
there and the closed loop simulate it. The extraction added about 0.2 pF on each tank
node, which the drawn core took back with a 1.96 nH coil (2.06 nH before), a lower
varactor slice of 9 fingers a side (Kvco flat over the inner window) and a
compensation capacitor of 67 um (class-C shift). The bands and the loop presets are
re-centred on it: `komtra/presets.py` is generated from the `vco` run `vco-ext6` on
the extracted core and `komtra/spread.py` from the `model` run `model-ext6`
(`benches/make_presets.py`, `benches/make_spread.py`).

## Noise budget

The `noise` bench estimates the phase noise and jitter at typical from simulated
sensitivities and device noise, on the extracted core. ngspice has no periodic noise
analysis, so every jitter and phase-noise figure in this README is an estimate of
that kind, never a measured random jitter, and no noiseless transient's jitter is
given as random jitter. The bench reads the oscillator's impulse sensitivity function
from 24 small charge kicks in one transient of the core at its run bias, takes each
source's noise from `.noise` at its bias points (the pump's over its on-time in lock),
and shapes each source with the loop's transfer functions from the model fitted at
that corner. The reference is taken as noiseless.

In the CI run of commit 10cb018 (extracted core) the integrated jitter from 10 kHz
to 40 MHz is an estimated 1.085 ps rms at typical, inside the specification's 1.5 ps
and its 1.2 ps stretch, but over the 0.8 ps design target (open item `jitter-target`).

| Source | 1 MHz (dBc/Hz) | 10 MHz (dBc/Hz) | jitter, 10 kHz to 40 MHz (fs) |
|---|---|---|---|
| `vtank` (bias cell's reference through the centre tap) | -103.9 | -112.4 | 730 |
| pump | -103.0 | -114.0 | 737 |
| bias lines (`vb_run`, gate resistors) | -109.8 | -126.0 | 279 |
| pair | -119.0 | -133.5 | 97 |
| divider | -122.0 | -135.6 | 76 |
| filter | -124.4 | -136.4 | 62 |
| varactor network | -125.4 | -140.6 | 46 |
| coil | -132.1 | -141.9 | 28 |
| detector | -132.6 | -146.2 | 22 |
| reference buffer | -137.9 | -151.5 | 12 |
| bank switches | -144.5 | -154.3 | 7 |
| CML-to-CMOS buffer | -156.8 | -156.8 | 4 |
| others | -147.2 | -156.8 | 5 |
| total | -99.9 | -110.0 | 1085 |
| free-running oscillator, every bias line in (no loop) | -94.2 | -113.7 | |

All figures in the table are estimates. The tank supply and the pump lead. `vtank`'s
reference is now filtered (2 MOhm and 3 pF, bypassed in start mode) and carries a PTAT
share, and the gate lines of the replica mirror are filtered by 4 MOhm and 0.2 pF
(`doc/failures/noise-vtank-reference.md`); the noise on `vb_run` and `vtank` is still
over its 3 and 10 nV/√Hz targets (open item `bias-line-noise`). The ISF from 24 kicks has an rms of 0.43 and a dc value of -0.010; `vtank` moves the frequency by 562 MHz/V settled and `vb_run` by 1100 MHz/V. The bench took 959 s of CPU.

![Phase noise by source](doc/plots/phase_noise.png)

The plot is drawn by `benches/plot_noise.py` from the `noise` run of the same CI run
(estimate, extracted core).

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
`models/coil.spice` (1.96 nH) and is never drawn.

| Block | Function |
|---|---|
| `vco_core` | Cross-coupled thin-oxide pair with res_high_po gate bias and MIM DC blocks, start and class-C bias select, two AC-coupled varactor slices a side on MIM-decoupled taps (the lower of 9 fingers), 4-bit MIM bank, lvt MOS capacitor (67 um) behind a MIM on each tank node that puts back the pair's capacitance in run mode. The one drawn block (`layout/vco_core.py`) |
| `bias` | `vtank` regulator (pfet pass device, 40 pF MIM) on a filtered reference with a PTAT share, start and run gate bias from a replica of the pair with filtered mirror gates, `vvar`, `vmid`, pump and buffer reference currents, amplitude threshold and the inner and full vctrl windows |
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
threshold kept every band tried running, and only about 0.6 V kept the run amplitude
within 0.5 to 0.7 V at all three corners (`vco` bench trials, schematic, recorded
in `doc/failures/vco-thick-pair-below-threshold.md` and the notes beside it). At
that tap the thin-oxide pair itself stays within 1.95 V across every terminal pair in run
mode, and the thick-oxide pair could not hold the top band below threshold at any
width tried, so the pair is nfet_01v8 (30 fingers of 5 um a side). Nothing but the
pair conducts across the tank.

The tank supply rises with temperature. With a stiff 0.6 V tap only 7 of 16 bands kept
running at the fast corner, 125 °C and 1.71 V on the extracted core (run `vco-ext4`), so the regulator's
reference carries a PTAT share: `vtank` is 0.611, 0.674 and 0.574 V at tt, ss and
ff (`vco` bench, CI run of commit 10cb018, extracted core), 0.566 V at slow and -40 °C and 0.661 V at
fast, 125 °C and 1.71 V (`bias` crossing runs, schematic), and the run amplitude
is 0.55 to 0.62 V over the bands at the three corners (`doc/failures/vco-run-hold-hot-tank.md`).

Below threshold the pair's gate capacitance falls, and on its own the class-C step
would raise the frequency by about 5.5% at every corner. A thin-oxide lvt MOS
capacitor on each tank node (67 um, 8 fingers), behind a MIM about twice its size,
puts the difference back. Its channel sits on `s_runb`, low in run mode, where its
gate at 0.56 vdd keeps it inverted over the whole swing, and at vdd in start mode,
where it never inverts. On the extracted core the shift that remains is 0.15%,
0.76% and 0.13% at tt, ss and ff (CI run of commit 10cb018) and 0.52% at slow and
-40 °C (run `vco-ext6-sscold`), over the 0.5% budget at ss and at the slow-cold crossing
(open item `classc-shift`, with three widths tried in
`doc/failures/vco-classc-shift-extracted.md`). The logic copes with the shift that
the model fits: the `logic` bench passes all its cases on the spread fitted to the
extracted core. In start mode the compensation's gate swings over the 1.95 V rule
(open item `boost-stress`).

The run bias is a replica of the pair in weak inversion plus a fixed lift, so it
tracks the pair's threshold over process and temperature. It sits 44 to 73 mV
under the replica's own threshold at the three corners, 28 mV at slow and -40 °C
and 81 mV at fast, 125 °C and 1.71 V. Every band keeps running after the class-C step
at the three corners and at the slow-cold crossing. At the fast-hot crossing codes
12 to 15 stop. This is the row `bands_running_fast_hot` and the open item
`classc-run-bias` in `signoff/pending`, with four attempts in
`doc/failures/vco-fast-hot-run-bias.md`.

## Crossings

Each block's shortest bench was run once at the two crossings that the
specification's ranges allow, outside CI: the slow corner at -40 °C
(`--corner ss_125C_1v71 --at temp=-40`) and the fast corner at 125 °C and 1.71 V
(`--corner ff_n40C_1v89 --at temp=125 --at vdd=1.71`). The `vco` runs are on the
present extracted core (runs `vco-ext6-sscold` and `vco-ext6`). The `regulator` and
`pump` runs are on the extracted core with the compensation at 59 um (runs
`x-regulator-*` and `x-pump-*`), and the `bias` runs on the present bias cell (runs
`x-bias-*`, schematic). The `pfd`, `divider`, `monitors` and `clocks` benches hold
no part of the core and were not run again after the bias cell's changes of this
work (filtered lines, PTAT tank reference); their figures are from the earlier
crossing runs (schematic).

| Bench | Slow, -40 °C | Fast, 125 °C, 1.71 V |
|---|---|---|
| `vco` | 16 bands running, tuning 4.13 to 5.00 GHz, run amplitude 0.57 to 0.61 V, class-C shift 0.52%, Kvco spread 7.7%, run stress 1.82 V, boost stress 2.08 V | 12 of 16 bands running (codes 12 to 15 stop) |
| `bias` | vtank 0.566 V, vb_run 27.9 mV under threshold, window taps within 7.4 mV, noise 9.1 nV/√Hz on vb_run and 35.6 on vtank at 1 MHz | vtank 0.661 V, vb_run 81.2 mV under threshold, window taps within 9.3 mV, 9.9 and 50.7 nV/√Hz |
| `regulator` | vtank 0.565 V, settles in 1060 ns, phase margin 83.3° | vtank 0.661 V, settles in 620 ns, phase margin 70.7°, 38.6 mV peak at the class-C step |
| `pfd` | `late` right on lead, lag and aligned edges, reset pulse 485 ps | `late` right on all three, reset pulse 370 ps |
| `pump` | static phase error 106.2 ps, spur -58.1 dBc (no mismatch samples) | 78.9 ps, -63.0 dBc |
| `divider` | divides to 6.63 GHz, no failing start state | 8.63 GHz, none |
| `monitors` | window error 13.6 mV, amp_ok trips at 0.222 V | 13.3 mV, 0.259 V |
| `clocks` | `ref_ok` falls 0.683 us after the last edge | 0.345 us |

The `vco` bench at the fast-hot crossing is the one block that stops working
there, so that crossing is a row of the project's own (`bands_running_fast_hot`),
held open in `signoff/pending`.

## CPU time

The closed loop on transistors, on the extracted core, took 1150, 1115 and 1180 s of
one core for its 0.8 us deck at tt, ss and ff, plus 172, 187 and 189 s for the probe
run before it, with the model's fits (288, 279 and 307 s) running beside the deck in
their own process (`loop_cpu_s`, `probe_cpu_s` and `model_cpu_s` of the CI run of
10cb018), about 81 core-minutes for the three corners. Each corner's whole run took
23.4 to 24.2 minutes from its first file to its last, under the 30 minutes a corner
above which the specification lets two shorter runs stand in its place, so the whole
transistor loop runs at every corner and no substitute run is used.

Whole CI runs (`.ci/run` on a clean clone with an empty `HOME`, timed by the shell's
`time`, 8 cores):

| Commit | Core | Wall time | CPU time (user + system) |
|---|---|---|---|
| 6683477 | schematic | 42.9 min | 197.6 core-minutes |
| a9dd252 | schematic | 46.6 min | 224.6 core-minutes |
| f3ef4d0 | schematic | 40.4 min | 191.0 core-minutes |
| 7a160d1 | schematic | 66.8 min | 221.7 core-minutes |
| afa0e18 | schematic | 43.5 min | 214.5 core-minutes |
| 10cb018 | extracted | 55.5 min | 271.9 core-minutes |
| 6318a24 | extracted | 53.6 min | 258.5 core-minutes |
| 9a590ca | extracted | 63.6 min | 320.2 core-minutes |

The run of 7a160d1 shared the machine with other simulations, so its wall time is not
comparable; the others had it to themselves (10cb018 for all but its first minutes,
beside one ngspice run). The same ngspice runs have taken 10 to 45% more CPU from one
run to the next, with how the runs shared the machine's cores.

The runs of 6318a24 and 9a590ca printed the same figures as that of 10cb018 (the
commits after 10cb018 change only documents, comments, plots and the pending list). The
run of 9a590ca (with the machine's `HOME`) took the same ngspice runs 20 to 30% longer
(the loop 1363 to 1452 s a corner, the noise bench 1136 s), and its whole loop runs took
28.7 to 29.6 minutes a corner, just under the 30 minutes above which substitute runs
may stand in. The three runs are 29 to 60% over the aim of about 200 core-minutes, and
on a 2-core machine they would need at least 129 to 160 minutes with both cores busy,
over the 120 minutes CI may have. Neither has been run on a 2-core machine. The
extracted core (460 wiring capacitors) slows every deck that holds it, and these runs
added the `noise` bench (959 and 925 s) and the drawn core's own sign-off. The largest shares are the loop (81
core-minutes), the `vco` bench at three corners and the fast-hot crossing, the model
fits (the `model` bench, the loop bench, the noise bench and the filter fault each fit
the blocks again) and the pump's ten mismatch samples. This is the open item `ci-cpu`
in `signoff/pending`.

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
Python 3 with NumPy, pytest and matplotlib, KLayout's Python module `klayout` (for
the layout script), Magic and Netgen (which `signoff` uses for DRC, LVS and
extraction), and the sign-off command `signoff`, which is installed on the design
machines and is not part of this repository.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every
row of the specification is built and met, the run ends in SIGNOFF OPEN, and
`signoff/pending` lists what is still open with its reason.

The typical closed loop on transistors and its lock plot (about 27 core-minutes and
24 minutes of wall time on the extracted core, as its CI run took) come from

```
make lock
```

and the tests and the sign-off from

```
make check
```

which runs the unit tests, draws the core (`make gds`) and runs
`signoff run signoff/komtra.toml` and `signoff run signoff/vco_core.toml`. CI calls it
from `.ci/run`. Other targets:

| Target | What it does |
|---|---|
| `make tuning` | Tuning curves at typical, `doc/plots/tuning.png` |
| `make sweep-corners` | Closed loop at the slow and fast corners, outside CI |
| `make gds` | The drawn core, `build/gds/vco_core.gds` |
