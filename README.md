# Komtra

Komtra is a 4.8 GHz integer-N charge-pump PLL on SKY130, the local oscillator and
sampling clock of a battery-powered transceiver. A 150 MHz reference is compared
with the oscillator divided by 32 in five TSPC stages. The oscillator is a class-C
cross-coupled NMOS LC core with no tail source: the pair starts with its gate bias
above threshold and is stepped below threshold once the amplitude has built. It is
tuned by a 4-bit switched MIM bank and an AC-coupled nfet_01v8 varactor.

```
            +-----+  up  +----+        +-----+  tank  +---------+  lo (4.8 GHz)
 ref ->buf->| PFD |----->| CP |-vctrl->| LPF |--+---->| VCO     |-->cml2cmos--+--> LO port
 150 MHz  | |     |  dn  |    |        +-----+  |     | core +  |             |
          | +-----+----->+----+                 |     | coil    |             v
          |    ^ fb 150 MHz                     |     +---------+       five TSPC /2
          |    +------------------------------------------------------------(/32)
          |                                       ^ band, bias     ^ amp_ok       |
          +--> /2 --> clk 75 MHz --> logic -------+----------------+---- /4 <-----+
                                     (sequencer, search counter, lock, registers)   37.5 MHz
```

## Results

Every figure below is from the schematic (no layout exists yet), printed by
`signoff run signoff/komtra.toml` in CI on commit 63a715a. Limits are the specification's.
Rows that are not built yet stand in `signoff/pending`.

| Row | Bench | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| tuning_low | `vco` | <= 4.68 GHz | 4.239 | 4.105 | 4.368 |
| tuning_high | `vco` | >= 4.92 GHz | 5.349 | 5.238 | 5.428 |
| band_overlap | `vco` | >= 20 % | 77.8 | 75.3 | 79.2 |
| thin_oxide_stress (stretch) | `vco` | <= 1.95 V | 1.94 | 1.76 | 2.14 |
| start_gain_margin | `openloop` | >= 6 dB | 9.9 | 7.5 | 11.2 |
| amplitude_prediction (stretch) | `openloop` | <= 10 % | 37.4 | 25.5 | 42.5 |
| ref_spur | `pump` | <= -42 dBc | -80.6 | -74.8 | -80.6 |
| lock_typical, lock_every_corner | `loop` | >= 1 | 1 | 1 | 1 |
| static_phase_error | `loop` | <= 300 ps | 82 | 128 | 65 |
| power (typical) | `loop` | <= 36 mW | 13.4 | 8.7 | 21.3 |
| late_on_lead, late_on_lag | `pfd` | >= 1 | 1 | 1 | 1 |
| ref_ok_timeout | `clocks` | <= 1.0 us | 0.46 | 0.63 | 0.34 |
| window_threshold_error | `monitors` | <= 20 mV | 4.0 | 4.6 | 3.4 |
| divider_top | `divider` | >= 6.3 GHz | 6.6 | 6.6 | 6.6 |
| ref_spur_mismatch (10 samples, worst) | `pump` | <= -42 dBc | -70.5 | | |
| static_phase_error_mismatch (10 samples, worst) | `pump` | <= 300 ps | 19.4 | | |

The closed loop on transistors (`loop`) runs the whole deck of the corner for
1.0 us from a preset band and vctrl with about 1 ns of phase error at the
detector, in run mode, so the class-C step is in it. Its CPU time at typical was
17 minutes of one core in that run (`loop_cpu_s` = 1001), plus about 2 minutes
for the 60 ns probe run that finds the feedback phase. A CI run of commit
71788c0, with the same loop figures and more work sharing the machine, took
28 minutes (`loop_cpu_s` = 1683). That is close to the 20 minutes planned and
under the 30 minutes a corner above which the specification lets two shorter
runs stand in its place, so the whole transistor loop runs at every corner.
The whole of CI on commit 63a715a took 27 minutes on 8 cores. In a 20 ns trial
at typical, putting the detector's behavioural stand-in in place of its
transistor flip-flops and delay lines cut the time by a third, because every
block is evaluated at each 4 ps step of the oscillator.

![Lock transient at typical](doc/plots/lock.png)

The plot shows the offset of each feedback edge from its reference edge at the
detector and the control voltage, from the `loop` run at typical named above.
After the pump is enabled at 40 ns the error grows for about 70 ns before vctrl
starts to move, then the loop pulls in by about 250 ns and the rest is the slow
tail of the filter's zero. The cause of that first delay has not been traced yet
(the detector's state after the operating point and the class-C step still
settling are both candidates). The tuning curves of the 16 bands at the
three corners, from the `vco` bench of the same run, are in
`doc/plots/tuning.png`.

Design targets that are not rows of the specification are printed by the block
benches. These still miss their targets: the core's power in run mode (9.4 mW
at typical against 4 mW planned), the Kvco spread over the inner window (14.8%
at typical and 27.9% at the fast corner against 12%), the class-C frequency
shift (0.67% at slow and 0.71% at fast against 0.5%) and the run amplitude at
the fast corner (0.77 V against 0.7 V).

## Blocks

Every analog block is one hand-written SPICE subcircuit in `analog/`, with the
reason for each size beside the device. `analog/komtra_pll.spice` ties them
together and is included by the closed-loop deck. The coil is a pi model in
`models/coil.spice` and is never drawn.

| Block | Function |
|---|---|
| `vco_core` | Cross-coupled nfet_g5v0d10v5 pair with res_high_po gate bias and MIM DC blocks, start and class-C bias select, AC-coupled nfet_01v8 varactors biased from `vvar`, 4-bit MIM bank |
| `bias` | Start and class-C gate bias, `vvar`, `vmid`, pump and buffer reference currents, amplitude and vctrl window thresholds |
| `refbuf` | Reference squaring buffer and the `ref_ok` missing-edge detector |
| `pfd` | Tri-state detector with a reset delay and the `late` flag |
| `cp` | Single-ended pump with `en`, `ref_ok` and `hold` |
| `lpf` | Passive second-order filter |
| `vmon` | vctrl window comparators |
| `peakdet` | Tank peak detector and comparator |
| `cml2cmos` | CML stage and CML-to-CMOS converter driving the divider and the LO port |
| `tspc_div2_fast`, `tspc_div2` | TSPC divide-by-2 stages of the feedback divider |
| `refdiv2`, `fbdiv4` | 75 MHz logic clock and 37.5 MHz band-counter clock |

The open-loop extractor in `komtra/openloop.py` breaks the oscillator's loop with
the virtual-ground transformation and applies the Randall-Hock corrected gain to
the large-signal S-parameters, as described in "Using large signal S-parameters
to design low power class-B and class-C CMOS cross-coupled voltage controlled
oscillators" (Szczepkowski and Farrell, section 2).

## The oscillator in run mode

The pair starts at vb_start (0.72 vdd) with a large gain margin and is stepped
to vb_run (0.53 vdd) once the amplitude has built. With no tail source nothing
but the pair's own triode region would set the amplitude, which then grew to
1.2 to 1.8 V a side and put 3 V across the thin-oxide varactors (`vco` bench on
the schematic of the first core, without a limiter, described in
`doc/failures/vco-amplitude-unlimited.md`). A diode-connected pfet_01v8 each way
across the tank now limits the swing to 0.46 to 0.77 V (`amplitude_run_v` of the
`vco` bench in the CI run named under Results, schematic). With the swing held there, a gate bias below threshold gives too
little transconductance to keep the lowest band running at the slow corner, so
the run bias is still about 0.1 V above the pair's threshold. Reaching a run
bias below threshold is an open item in `signoff/pending`.

## Debugging the loop

`models/behavioural/` holds a behavioural stand-in for every block, with the
same ports, made of XSPICE gates and controlled sources. They are never part of
a sign-off run. The loop bench swaps any of them in for the transistors, so that
a failure of the closed loop can be pinned on one block:

```
SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=build/dev/loop \
    python3 benches/loop.py --behavioural pfd,cp
```

With every block behavioural the loop locks in about 15 s, which is how it was
first closed.

## Checking

The project needs `ngspice` (45), Python 3 with NumPy, pytest and matplotlib, and
the sign-off command `signoff`, which is installed on the design machines and is
not part of this repository. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. Until every row of the specification is built and met,
the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is still open with
its reason.

The test command is

```
make check
```

which runs the unit tests and `signoff run signoff/komtra.toml`. CI calls it from
`.ci/run`. Other targets:

| Target | What it does |
|---|---|
| `make lock` | Typical closed loop on transistors, and the lock transient plot `doc/plots/lock.png` |
| `make tuning` | Tuning curves at typical, `doc/plots/tuning.png` |
| `make sweep-corners` | Closed loop at the slow and fast corners, outside CI |
