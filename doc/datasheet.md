# Komtra 4.8 GHz PLL datasheet

Komtra is an integer-N charge-pump PLL on SKY130 that makes the 4.8 GHz local oscillator and sampling clock of a battery-powered transceiver. It multiplies a 150 MHz reference by 32 and runs from one 1.8 V ±5% supply over -40 to 125 °C. The oscillator is a class-C cross-coupled NMOS LC core with no tail source. Its coil's centre tap sits on a regulated tank supply (`vtank`), which sets the swing. The pair starts with its gate bias above threshold and is stepped below threshold once the amplitude has built, which is where the power saving of run mode comes from. A 4-bit MIM bank sets the band and AC-coupled nfet_01v8 varactors tune within it.

The IP has two parts. `komtra_pll` (`analog/komtra_pll.spice`) holds every analog block as a hand-written SPICE subcircuit. `komtra_ctrl` (`rtl/`) is the SystemVerilog start-up sequencer, band counter, lock detector and register block, clocked at 75 MHz from the reference. The two are joined by the signals in [Interface between komtra_pll and komtra_ctrl](#interface-between-komtra_pll-and-komtra_ctrl).

```
               +------------------------------- komtra_pll -------------------------------+
               |                                                                          |
 ref_in ------>| refbuf --ref--> pfd ==up/dn==> cp --vctrl--+-----> vco_core + coil       |
               |   |              ^                         |       (centre tap on vtank) |
               |   |              | fb, 150 MHz            lpf             |              |
               |   |              |                                        v              |
               |   |        five TSPC /2 <------------------------- cml2cmos -------------|---> lo
               |   |              |                                                       |
               |   v              v                      bias        peakdet      vmon    |
               | refdiv2        fbdiv4              (vtank, gate    (amp_ok)   (vc_lo,    |
               | 75 MHz         37.5 MHz            biases, Icp)                vc_hi)    |
               +---|--------------|---------------------^--------------|-----------|------+
                   | clk_logic    | clk_count           |              |           |
                   |              |    en, sel_start,   |              |   amp_ok, vc_lo,
                   |              |    wide, hold,      |              |   vc_hi, ref_ok,
                   v              v    cp_en, b0 to b3  |              v   late    v
               +------------------------------ komtra_ctrl -------------------------------+
 rst_n ------->| sequencer, band counter, lock and loss-of-lock detection, registers,     |---> lock
 sclk, csn, -->| serial port                                                              |---> cal_fail
 sdi           |                                                                          |---> sdo
               +--------------------------------------------------------------------------+
```

The detector compares the squared reference with the oscillator divided by 32. The CML-to-CMOS buffer drives both the LO pin and the first divider stage. The reference divided by 2 clocks the logic, and the feedback clock divided by 4 times the band counter, so the IP needs no clock of the chip's own.

The IP is delivered as follows.

| Part | Files | State |
|---|---|---|
| Analog blocks | `analog/*.spice`, `analog/komtra_pll.spice` | Schematics with junction areas and estimated wire loads |
| Oscillator core layout | `layout/vco_core.py` (klayout.db), `make gds` | Drawn, DRC and LVS clean, extracted into every bench that holds the core |
| Coil | `models/coil.spice` | Pi model only (1.96 nH differential, Q of 10 at 4.8 GHz), never drawn |
| Control logic | `rtl/*.sv`, top `komtra_ctrl`, constraints `flow/constraint.sdc` | RTL, with a script (`flow/flow.py`) that takes it through the kit's stock OpenROAD flow |
| Real-number model | `model/*.sv`, top `komtra_analog` | Fitted per corner by `komtra/model.py` from the block benches |

## Pins

| Pin | Direction | Domain and level | Description |
|---|---|---|---|
| `vdd` | supply | 1.8 V ±5% | Supply of every analog block and of the logic |
| `vss` | supply | 0 V | Ground, also the substrate tie of the drawn core |
| `ref_in` | in | CMOS, 0 to `vdd`, 150 MHz | Reference. It drives one inverter (nfet 1 µm, pfet 2 µm), about 10 fF |
| `lo` | out | CMOS, 0 to `vdd`, 4.8 GHz | LO and sampling clock. Its duty cycle is below 50% on purpose, to give the first divider stage a longer low phase |
| `rst_n` | in | CMOS, asynchronous | Reset, active low. It asserts at once and is released on the second rise of `clk_logic` and of `clk_count` inside the IP |
| `sclk` | in | CMOS, up to 10 MHz | Serial clock, sampled by the 75 MHz logic clock |
| `csn` | in | CMOS, sampled | Serial frame select, active low |
| `sdi` | in | CMOS, sampled | Serial data, taken at each rise of `sclk` |
| `sdo` | out | CMOS, 75 MHz logic clock | Serial read data |
| `lock` | out | CMOS, 75 MHz logic clock | High in lock. A loss of the reference clears it at once, without the logic clock |
| `cal_fail` | out | CMOS, 75 MHz logic clock | Start-up failed. It stays high until off is written |

## Modes

The chip selects a mode with the MODE register. Reset leaves the IP off.

| MODE | Mode | Pair bias in lock | Notes |
|---|---|---|---|
| 0 | off | none | Everything but the reference side and the dividers is disabled |
| 1 | run | class-C, below threshold | Normal operation, lowest power |
| 2 | boost | start bias held, above threshold | Larger swing and more core power than run |
| 3 | reserved | none | Treated as off |

A write that leaves the mode unchanged does nothing. The other writes act as follows:

- Off to run or boost starts the sequence in [Start-up](#start-up).
- Run or boost to off returns to OFF from any state. `en` falls, which turns off the bias network with `vtank`, the core, the peak detector, the buffer and the window monitor, and the pump is disabled. `lock` and `cal_fail` are cleared and the band returns to code 8.
- Run to boost, or boost to run, during calibration takes effect at STEP, because the start bias is applied in every state before it.
- Run to boost, or boost to run, while locked moves the bias select and re-enters STEP with `lock` held and the full vctrl window. `lock` stays high while the count windows keep passing. A failed window drops it, and a band correction runs only if vctrl has left the full window.
- After `cal_fail` only a write of off leaves FAILED, so a retry is a write of off followed by run or boost.

## Registers

A frame is 16 bits with `csn` low, most significant bit first. Bit 15 is 1 for a read, bits 14 to 8 are the address and bits 7 to 0 the data. `sdi` is taken at each rise of `sclk`. A write takes effect at the 16th rise, so run is frame 0x0001, boost 0x0002 and off 0x0000. For a read, `sdo` moves two to three logic cycles after each rise from the 9th on, and the host samples it at the following rise. The logic bench drives the port at 10 MHz with `sclk` high and low for 50 ns each, `sdi` set half a period before each rise, and `csn` low half a period before the first bit and high half a period after the last.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | MODE | 1:0 | 0 | read-write | 0 off, 1 run, 2 boost, 3 treated as off |
| 0x01 | STATUS | 0 | 0 | read | Lock, from the sequencer's lock and the synchronized lost-reference flag. The pin falls with `ref_ok` at once, so the bit can trail it by a few logic cycles |
| 0x01 | STATUS | 1 | 0 | read | `cal_fail`, as on the pin |
| 0x01 | STATUS | 2 | 1 | read | Lost-reference flag. Set by reset or by `ref_ok` low, cleared only in SEARCH |
| 0x01 | STATUS | 3 | 0 | read | `amp_ok` was lost once in STEP or LOCKED since the last start |
| 0x01 | STATUS | 6:4 | 0 | read | State, 0 OFF, 1 BIAS_UP, 2 AMP_CHECK, 3 SEARCH, 4 CLOSE, 5 STEP, 6 LOCKED, 7 FAILED |
| 0x01 | STATUS | 7 | 0 | read | Reads 0 |
| 0x02 | BAND | 3:0 | 8 | read | Bank code. A higher code adds capacitance and lowers the frequency |
| 0x03 | COUNT | 7:0 | 0 | read | Logic cycles in the last count window (128 at 4.8 GHz), 255 for a window that timed out |

Writes to read-only and unused addresses are ignored, and unused addresses read 0.

## Start-up

A write of run or boost from off runs the sequence below on the 75 MHz logic clock (13.3 ns a cycle). The cycle counts are parameters of `komtra_sequencer` and `komtra_window`. A count window counts logic cycles over 64 periods of the 37.5 MHz band counter clock, which is 128 cycles at 4.8 GHz. With its synchronizers and an 8-cycle gap it takes about 140 logic cycles, and it ends as a miss 256 cycles after its start, so a dead oscillator or divider cannot stall the sequence.

| State | What happens | Leaves when | Logic cycles | Time |
|---|---|---|---|---|
| BIAS_UP | Bias and `vtank` enabled, start bias on the pair, vctrl held at vmid, pump off | After 64 cycles | 64 | 0.85 µs |
| AMP_CHECK | As BIAS_UP, waiting for `amp_ok` | `amp_ok` high, or FAILED after 128 cycles | up to 128 | up to 1.71 µs |
| SEARCH | Successive approximation of the four bank bits from code 8, at the start bias. Each trial settles for 8 cycles and runs one count window | After the fourth trial. FAILED if the end code misses the target by more than one band | 4 × about 147 | about 7.8 µs |
| CLOSE | Hold released, pump on, start bias, inner vctrl window | A passing window, to STEP. A window with `vc_lo` or `vc_hi` set moves the band one code toward the centre and settles again. FAILED after eight failed windows | 96, then about 140 a window | about 3.1 µs a window |
| STEP | Bias of the mode (class-C in run), inner vctrl window | A passing window, to LOCKED. A vctrl flag restores the start bias, moves the band one code and returns to the mode's bias. FAILED after eight failed windows | 48, then about 140 a window | about 2.5 µs, 3.4 µs with a correction |
| LOCKED | `lock` high, full vctrl window, count windows 8 cycles apart | A failed window drops `lock` and restarts at SEARCH. `amp_ok` low for 8 cycles restarts at BIAS_UP, and raises FAILED the second time. A lost reference restarts at SEARCH | | |
| FAILED | `cal_fail` high, start bias, vctrl held, pump off | A write of off | | |

A window passes when its count is within 127 to 129, no `late` sample is seen while it is open, and neither `vc_lo` nor `vc_hi` is set. The detector sets `late` when an up or dn pulse is still high seven delay stages after the edge that started it. The `late_on_lead` and `late_on_lag` rows check that a 1 ns phase error sets it, and `late_clear_aligned` that aligned edges leave it clear. In LOCKED the window monitor moves to the full vctrl window, so a class-C shift or a drift with temperature from the inner window's edge does not drop a healthy lock.

In the logic bench of the sign-off run of commit e1a8d75 (case `cold_run`, RTL around the model with its design parameters), a write of run reached SEARCH 0.93 µs after the write, CLOSE at 8.75 µs, STEP at 11.87 µs and LOCKED at 14.35 µs. The `cold_start` row below is the model's time from the mode write until the reference-to-feedback offset stays within ±25 ps, which comes about one count window before the `lock` flag.

## Performance

The oscillator core in every transistor bench is the netlist extracted from its drawn layout, and every other block is simulated from its schematic. "From" in the tables says which. Figures marked model come from the real-number model fitted at that corner, and estimates come from the noise budget below. Limits are the specification's.

The sign-off run of commit e1a8d75 (`signoff run signoff/komtra.toml`) ended in SIGNOFF OPEN, because every row that it missed stands in `signoff/pending`, and it caught all three of its planted faults. After a new sign-off run, the generated tables are rewritten from the project's root by

```
python3 benches/make_tables.py build/signoff/komtra/spec/values.csv \
    --run "CI run of commit abc1234" --pending signoff/pending doc/datasheet.md
```

which fails, and changes nothing, when a row is missing from the run without a pending row that holds it open.

<!-- table:performance begin -->

Generated by `benches/make_tables.py` from the `spec/values.csv` of the sign-off run of commit e1a8d75. Each figure is the worst at its corner, in the limit's unit, and n/a marks a corner that the row does not cover.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench | From | Result |
|---|---|---|---|---|---|---|---|
| `tuning_low` | <= 4.68 GHz | 4.269 | 4.21 | 4.344 | `vco` | schematic and extracted `vco_core` | met |
| `tuning_high` | >= 4.92 GHz | 5.122 | 5.113 | 5.161 | `vco` | schematic and extracted `vco_core` | met |
| `band_overlap` | >= 20 % | 76.28 | 72.33 | 78.19 | `vco` | schematic and extracted `vco_core` | met |
| `start_gain_margin` | >= 6 dB | 12.16 | 9.738 | 10.18 | `openloop` | schematic and extracted `vco_core` | met |
| `amplitude_prediction` | <= 10 % (stretch) | 19.86 (not met) | 22.66 (not met) | 11.67 (not met) | `openloop` | schematic and extracted `vco_core` | not met, stretch |
| `thin_oxide_stress` | <= 1.95 V (stretch) | 2.067 (not met) | 1.856 | 2.3 (not met) | `vco` | schematic and extracted `vco_core` | not met, stretch |
| `loop_bandwidth` | 4 to 6 MHz | 4.52 | 4.485 | 4.213 | `model` | model, fitted to schematic and extracted `vco_core` | met |
| `phase_margin` | >= 55 deg | 59.72 | 60.08 | 58.4 | `model` | model, fitted to schematic and extracted `vco_core` | met |
| `cold_start` | <= 20 us | 12.47 | 12.7 | 12.39 | `model` | model, fitted to schematic and extracted `vco_core` | met |
| `jitter` | <= 1.5 ps | 1.085 | n/a | n/a | `noise` | estimate, schematic and extracted `vco_core` | met |
| `jitter_stretch` | <= 1.2 ps (stretch) | 1.085 | n/a | n/a | `noise` | estimate, schematic and extracted `vco_core` | met, stretch |
| `ref_spur` | <= -42 dBc | -69.43 | -66.76 | -71.86 | `pump` | schematic and extracted `vco_core` | met |
| `ref_spur_mismatch` | <= -42 dBc | -63.1 (worst of 10 samples) | n/a | n/a | `pump` | schematic and extracted `vco_core` | met |
| `ref_spur_stretch` | <= -45 dBc (stretch) | -69.43 | -66.76 | -71.86 | `pump` | schematic and extracted `vco_core` | met, stretch |
| `static_phase_error_mismatch` | <= 300 ps | 89.75 (worst of 10 samples) | n/a | n/a | `pump` | schematic and extracted `vco_core` | met |
| `lock_typical` | >= 1 | 1 | n/a | n/a | `loop` | schematic and extracted `vco_core` | met |
| `lock_every_corner` | >= 1 | 1 | 1 | 1 | `loop` | schematic and extracted `vco_core` | met |
| `static_phase_error` | <= 300 ps | 31.13 | 74.75 | 30.96 | `loop` | schematic and extracted `vco_core` | met |
| `power` | <= 36 mW | 12.3 | n/a | n/a | `loop` | schematic and extracted `vco_core` | met |
| `model_agreement` | <= 20 % | 23.34 (not met) | 31.41 (not met) | 35.58 (not met) | `loop` | schematic and extracted `vco_core` | not met, open item |
| `logic_bench` | <= 0 | 0 | n/a | n/a | `logic` | RTL around the model | met |
| `logic_reset` | <= 0 | 0 | n/a | n/a | `logic` | RTL around the model | met |
| `flow_routing` | <= 0 | not measured | n/a | n/a | `flow` | no bench yet | not measured, open item |
| `flow_setup_slow` | >= 0 ns | not measured | n/a | n/a | `flow` | no bench yet | not measured, open item |
| `flow_hold_slow` | >= 0 ns | not measured | n/a | n/a | `flow` | no bench yet | not measured, open item |
| `flow_setup_fast` | >= 0 ns | not measured | n/a | n/a | `flow` | no bench yet | not measured, open item |
| `flow_hold_fast` | >= 0 ns | not measured | n/a | n/a | `flow` | no bench yet | not measured, open item |

<!-- table:performance end -->

The rows that the project added to the specification's, from the design review and the block budgets:

<!-- table:design begin -->

Generated by `benches/make_tables.py` from the `spec/values.csv` of the sign-off run of commit e1a8d75. Each figure is the worst at its corner, in the limit's unit, and n/a marks a corner that the row does not cover.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench | From | Result |
|---|---|---|---|---|---|---|---|
| `late_on_lead` | >= 1 | 1 | 1 | 1 | `pfd` | schematic | met |
| `late_on_lag` | >= 1 | 1 | 1 | 1 | `pfd` | schematic | met |
| `late_clear_aligned` | <= 0 | 0 | 0 | 0 | `pfd` | schematic | met |
| `ref_ok_timeout` | <= 1 us | 0.4616 | 0.6349 | 0.3428 | `clocks` | schematic | met |
| `window_threshold_error` | <= 20 mV | 5.712 | 10.66 | 7.425 | `monitors` | schematic | met |
| `divider_top` | >= 6.3 GHz | 8.312 | 6.688 | 10.25 | `divider` | schematic | met |
| `run_bias_below_threshold` | >= 20 mV | 51.66 | 44.43 | 72.95 | `vco` | schematic and extracted `vco_core` | met |
| `bands_running` | >= 16 | 16 | 16 | 16 | `vco` | schematic and extracted `vco_core` | met |
| `bands_running_fast_hot` | >= 16 | n/a | n/a | 12 at 125 °C, 1.71 V (not met) | `vco` | schematic and extracted `vco_core` | not met, open item |
| `pump_enable_current` | <= 5 % | 1.34 | 1.06 | 1.41 | `pump` | schematic and extracted `vco_core` | met |
| `divider_start_states` | <= 0 | 0 | 0 | 0 | `divider` | schematic | met |
| `amp_ok_held_run` | >= 1 | 1 | 1 | 1 | `monitors` | schematic | met |
| `amp_ok_held_start` | >= 1 | 1 | 1 | 1 | `monitors` | schematic | met |
| `amp_ok_clear_stopped` | >= 1 | 1 | 1 | 1 | `monitors` | schematic | met |
| `amp_ok_clear_quiet` | >= 1 | 1 | 1 | 1 | `monitors` | schematic | met |

<!-- table:design end -->

Figures that are design targets or are useful for integration but are not rows:

<!-- table:characteristics begin -->

Generated by `benches/make_tables.py` from the bench logs (`spec/BENCH/CORNER/command.log`) of the sign-off run of commit e1a8d75, the run that wrote its `spec/values.csv`. These figures are design targets or information, not rows of the specification.

| Quantity | Unit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench | From |
|---|---|---|---|---|---|---|
| Supply power in lock, run mode | mW | 12.3 | 10.6 | 14.06 | `loop` | schematic and extracted `vco_core` |
| `vtank` ripple in lock | mV | 0.43 | 0.8 | 1.11 | `loop` | schematic and extracted `vco_core` |
| Cold start, mode write to the `lock` flag | us | 14.31 | 14.4 | 14.37 | `model` | model, fitted to schematic and extracted `vco_core` |
| Pump current at the lock point | uA | 409.2 | 346.2 | 486.6 | `model` | model, fitted to schematic and extracted `vco_core` |
| Loop bandwidth in boost mode at its lock point | MHz | 4.429 | 4.915 | 4.554 | `model` | model, fitted to schematic and extracted `vco_core` |
| Phase margin in boost mode at its lock point | deg | 59.99 | 59.86 | 58.65 | `model` | model, fitted to schematic and extracted `vco_core` |
| Bank code of the lock band |  | 4 | 3 | 5 | `vco` | schematic and extracted `vco_core` |
| vctrl at 4.8 GHz in the lock band | V | 0.8782 | 0.7116 | 0.8869 | `vco` | schematic and extracted `vco_core` |
| Kvco at the lock band | MHz/V | 268.8 | 295.2 | 233.6 | `vco` | schematic and extracted `vco_core` |
| Kvco spread over the inner vctrl window | % | 4.087 | 6.185 | 14.21 | `vco` | schematic and extracted `vco_core` |
| Fine range of the lock band over the vctrl window | % | 5.179 | 4.894 | 5.378 | `vco` | schematic and extracted `vco_core` |
| Frequency shift at the class-C step | % | 0.1509 | 0.7638 | 0.1292 | `vco` | schematic and extracted `vco_core` |
| Tank supply `vtank` | V | 0.6108 | 0.6744 | 0.574 | `vco` | schematic and extracted `vco_core` |
| Tank amplitude in run mode, lock band, single-ended peak | V | 0.6178 | 0.6235 | 0.6124 | `vco` | schematic and extracted `vco_core` |
| Tank amplitude in boost mode, lock band, single-ended peak | V | 0.7551 | 0.742 | 0.7433 | `vco` | schematic and extracted `vco_core` |
| Core power from `vtank`, run mode | mW | 2.296 | 2.36 | 2.227 | `vco` | schematic and extracted `vco_core` |
| Core power from `vtank`, boost mode | mW | 3.499 | 3.526 | 3.261 | `vco` | schematic and extracted `vco_core` |
| Largest voltage on a 1.8 V device, run mode | V | 1.905 | 1.824 | 1.985 | `vco` | schematic and extracted `vco_core` |
| Largest voltage on a 1.8 V device, boost mode | V | 2.067 | 1.856 | 2.3 | `vco` | schematic and extracted `vco_core` |

<!-- table:characteristics end -->

## Not met

Every item below stands open in `signoff/pending`, with its reason and its attempts. The figures are from the sign-off run of commit e1a8d75 unless another run is named.

The binding rows that the run did not meet are these:

- `model_agreement` is not met. The model's response to a phase step misses the transistor loop by 23.3%, 31.4% and 35.6% of the step at tt, ss and ff, against 20%. The fit still misses the oscillator's amplitude settling after the class-C step. The loop bandwidth, phase margin and cold start come from this model, so they carry that uncertainty.
- `bands_running_fast_hot` is not met. At the fast corner with 125 °C and 1.71 V, codes 12 to 15 stop in run mode after the class-C step and 12 of 16 bands keep running. The bench cannot measure the tuning with bands stopped, so the lock band at that crossing is not known. If it is one of those codes, the core stops at STEP, `amp_ok` falls and the second loss raises `cal_fail`. Boost mode keeps the start bias, at which the bands were started.
- The five rows of the logic's OpenROAD flow (`flow_routing` and the setup and hold slack at the slow and fast corners) were not measured, because the run predates the flow script.

Two stretch rows are not met. `amplitude_prediction`, the open-loop prediction of the run amplitude against the transient, misses by 19.9%, 22.7% and 11.7% against 10%. `thin_oxide_stress` reaches 2.07 V at tt and 2.30 V at ff against 1.95 V. In boost mode that is the gate of the run-mode compensation capacitor during the restart transient, when `vtank` rises as the idle pair starts. In run mode the largest figure is 1.985 V at ff, on an edge of the bias select's inverter. The chip team should weigh these before using boost mode for long periods.

Design targets that the run misses, which gate no row:

| Item | Figure | Target |
|---|---|---|
| Class-C frequency shift | 0.76% at ss, and 0.52% at ss with -40 °C (run `vco-ext6-sscold`) | 0.5% |
| Kvco spread over the inner window | 14.2% at ff | 12% |
| Fine range of the lock band | 4.89% at ss | 5% |
| Loop bandwidth and phase margin | 4.21 MHz at ff, 58.4° at ff and 59.7° at tt | 4.3 to 5.7 MHz, 60° |
| Integrated jitter (estimate) | 1.085 ps at tt | 0.8 ps |
| Noise on `vb_run` and `vtank` at 1 MHz | 9.1 to 9.9 and 35.6 to 50.7 nV/√Hz (`bias` crossing runs `x-bias-sscold` and `x-bias-ffhot`, schematic) | 3 and 10 nV/√Hz |
| Pump up against dn at ss with -40 °C | 5.2%, with 106.2 ps of static phase error (run `x-pump-sscold`) | 5%, 100 ps |

The layout of the core also leaves three checks undone. The extraction is of capacitance only, and the tank buses are about 0.35 Ω from the pin to the far end by the drawing's dimensions against 0.2 Ω a side, with no `vco` run made with that resistance. The via and contact counts of the tank and pair wiring have not been checked against current density. The varactor bias ladder is drawn 1 µm wide rather than at a width of the kit's resistor generator.

## Noise budget

Every phase-noise and jitter figure in this datasheet is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The `noise` bench reads the oscillator's impulse sensitivity function from small charge kicks in one transient of the core at its run bias, takes each source's noise from `.noise` at its bias points (the pump's over its on-time in lock), and shapes each source with the loop's transfer functions from the model fitted at the typical corner. The reference is taken as noiseless, so the chip's own reference noise adds to these figures, about 30 dB above the reference's own level inside the loop bandwidth.

<!-- table:noise begin -->

Generated by `benches/make_tables.py` from the `noise` bench's `spec/noise/tt_027C_1v80/command.log` of the sign-off run of commit e1a8d75, the run that wrote its `spec/values.csv`. Every figure is an estimate from simulated sensitivities and device noise, in closed loop, with the reference taken as noiseless.

| Source | 1 MHz (dBc/Hz) | 10 MHz (dBc/Hz) | Jitter, 10 kHz to 40 MHz (fs rms) |
|---|---|---|---|
| charge pump | -103.0 | -114.0 | 737 |
| `vtank` (tank supply through the centre tap) | -103.9 | -112.4 | 730 |
| bias lines (`vb_run`, gate resistors) | -109.8 | -126.0 | 279 |
| cross-coupled pair | -119.0 | -133.5 | 97 |
| feedback divider | -122.0 | -135.6 | 76 |
| loop filter | -124.4 | -136.4 | 62 |
| varactor network | -125.4 | -140.6 | 46 |
| coil | -132.1 | -141.9 | 28 |
| detector | -132.6 | -146.2 | 22 |
| reference buffer | -137.9 | -151.5 | 12 |
| bank switches | -144.5 | -154.3 | 7 |
| CML-to-CMOS buffer | -156.8 | -156.8 | 4 |
| others | -147.2 | -156.8 | 5 |
| total | -99.9 | -110.0 | 1085 |
| free-running oscillator, no loop | -94.2 | -113.7 | n/a |

<!-- table:noise end -->

The tank supply and the pump make up most of the total. In the same run the ISF from 24 kicks has an rms of 0.43, and the frequency moves by 562 MHz/V with `vtank` and by 1100 MHz/V with `vb_run` (settled), which is why the bias lines that reach the tank are filtered.

![Phase noise by source](plots/phase_noise.png)

The closed-loop phase noise by source, drawn by `benches/plot_noise.py` from the `noise` run of the CI run of commit 10cb018 (estimate, extracted core).

## Plots

![Tuning curves](plots/tuning.png)

The tuning curves of the 16 bands at the three corners in run mode, with the lock band on nine points and the output range shaded. They come from the `vco` runs of the CI run of commit 10cb018 (extracted core).

![Lock transient](plots/lock.png)

The closed loop on transistors at typical, from the `loop` run of the CI run of commit 10cb018 (extracted core). It starts in run mode from the preset band and vctrl with 0.4 ns of phase error. The upper trace is the offset of each feedback edge from its reference edge at the detector and the lower one is vctrl. The shaded part is the 32-cycle window of the lock test.

![Layout of the oscillator core](plots/vco_core_layout.png)

The drawn oscillator core, written by `layout/vco_core.py` and drawn by `layout/plot_layout.py`. It is 195 µm by about 192 µm, with the tank ports on metal 5 at the top and the coil outside the cell.

## Integration

### Supply and ground

The IP runs from one `vdd` at 1.8 V ±5%, shared by the analog blocks and the logic, and one ground `vss`, which is also the substrate tie of the drawn core. The tank supply `vtank` is made inside the bias block by a pfet regulator with 40 pF of MIM decoupling and is not a pin. The power row and the characteristics table give the supply power of `komtra_pll` in lock. The logic is not in that figure, since the transistor decks drive the logic's outputs from sources.

Every bench fed `vdd` from an ideal source, so the IP's sensitivity to supply ripple and the decoupling that it needs have not been simulated, and `vdd` is not a source in the noise budget. Decoupling should be placed at the IP's supply pins, and the chip's supply noise at the IP should be checked against the budget before tape-out.

### Reference

`ref_in` takes a 150 MHz full-swing CMOS clock. The benches that drive it drove it rail to rail through 50 Ω, with 100 ps edges in the closed loop and 0.625 ns edges in the `clocks` bench. A sine or reduced-swing reference has not been simulated. The reference is noiseless in the noise budget, so its phase noise must be added by the chip team.

The logic clock is the reference divided by 2. While the reference is absent, the sequencer and the serial port stop. `ref_ok` falls when no reference edge has come for a while (the `ref_ok_timeout` row), and its fall turns the pump off and clears `lock` without the logic clock. It also sets the lost-reference flag, which holds `lock` low and sends the sequencer to SEARCH when the reference returns. A register write or a read needs the reference running.

### LO port

`lo` is the CMOS output of the CML-to-CMOS buffer, which also drives the first TSPC divider stage inside the IP. The closed loop was simulated with 20 fF on `lo`, and the divider bench loads it with an inverter (nfet 2 µm, pfet 4 µm) driving 20 fF, about 9 fF on `lo`, which is the load behind the `divider_top` row. A larger load has not been simulated. It slows the edge that the first divider stage sees, so the chip's next stage should sit close to the pin, and a long route needs a buffer of the chip's own.

### Coil

The coil is not part of the drawn IP. `komtra_pll` instantiates `models/coil.spice`, a centre-tapped pi model of 1.96 nH differential (0.98 nH and 2.73 Ω a half, 20 fF with 498 Ω to `vss` at each end), with a Q near 10 at 4.8 GHz and its centre tap on `vtank`. The chip team provides the inductor between the core's `tank_p` and `tank_n` ports on metal 5, with its centre tap on `vtank`. Its inductance and capacitance set where the bands lie, so the extracted model of the real coil must replace the pi model and the sign-off must be run again with it.

### Logic, clocks and reset

`komtra_ctrl` is delivered as RTL for synthesis to sky130_fd_sc_hd at the IP's `vdd`. It runs on `clk_logic` (75 MHz) from `komtra_pll`, and only its period gate runs on `clk_count` (37.5 MHz at lock). The two clocks have no fixed phase, and during the search not even a fixed ratio. The only signals that cross between them are the period gate's `run` and `gate`, each into a two-flop synchronizer. `sclk` is sampled as data, and `sclk`, `csn` and `sdi` pass through synchronizers of equal depth into the logic clock.

`flow/constraint.sdc` holds what the logic needs, and the chip's own constraints must carry it. Each clock crossing is bounded to one logic period with no hold check. Every input but the clocks is asynchronous and bounded to 2 ns from the pin to its first synchronizer stage, which keeps `sclk`, `csn` and `sdi` within 2 ns of each other against the 50 ns for which `sdi` is stable at 10 MHz. The path from `ref_ok` to `lock` is combinational, because it must work with the logic clock stopped. Each band bit is constrained for 0.25 pF, the bank switches and a MIM inside the core. The flow script came after the sign-off run of commit e1a8d75, so its rows are not measured in the tables above.

`rst_n` should be held low from power-up until `vdd` is settled. Reset asserts without a clock, so every output takes its reset value at once, which the logic bench's reset test checks for unknown outputs (`logic_reset` row). Its release is synchronized to each clock, so it needs the reference running. After reset the IP is off and waits for a write of MODE.

### Interface between komtra_pll and komtra_ctrl

Every signal is a full-swing CMOS level between `vss` and `vdd`. The outputs of `komtra_ctrl` are registered on the rise of `clk_logic`, and the analog side treats them as static levels. The ports of `komtra_pll` that are not in this table (`ref`, `fb`, `vctrl`, `tank_p`, `tank_n`) are internal nodes brought out for the benches and are left unconnected.

| `komtra_pll` port | `komtra_ctrl` port | Direction | Clock domain or timing | Function |
|---|---|---|---|---|
| `clk_logic` | `clk` | analog to logic | 75 MHz, the reference divided by 2. It stops with the reference | Logic clock |
| `clk_count` | `clk_count` | analog to logic | 37.5 MHz at lock, the feedback clock divided by 4 | Clock of the period gate of the band counter |
| `ref_ok` | `ref_ok` | analog to logic | Asynchronous. Falls within the `ref_ok_timeout` row of the last reference edge | Gates `lock` directly and sets the lost-reference flag without a clock. Also turns the pump off inside `komtra_pll` |
| `late` | `late` | analog to logic | Sampled in the detector seven delay stages after each reference and feedback edge, asynchronous to `clk`, then a two-flop synchronizer | Up or dn pulse still high at that sample |
| `amp_ok` | `amp_ok` | analog to logic | Asynchronous level, two-flop synchronizer | Tank amplitude above the peak detector's threshold |
| `vc_lo`, `vc_hi` | `vc_lo`, `vc_hi` | analog to logic | Asynchronous levels, two-flop synchronizers | vctrl below or above the window chosen by `wide` |
| `en` | `en` | logic to analog | Registered on `clk` | Enables the bias network with `vtank`, the core, the peak detector, the buffer and the window monitor |
| `sel_start` | `sel_start` | logic to analog | Registered on `clk` | 1 selects the start bias, 0 the class-C bias |
| `wide` | `wide` | logic to analog | Registered on `clk` | 1 moves `vc_lo` and `vc_hi` to the full vctrl window, 0 to the inner window |
| `hold` | `hold` | logic to analog | Registered on `clk` | 1 ties vctrl to vmid at the pump's output |
| `cp_en` | `cp_en` | logic to analog | Registered on `clk` | Enables the charge pump |
| `b0` to `b3` | `band[0]` to `band[3]` | logic to analog | Registered on `clk`, moved only at the start bias | Bank code, `b3` the most significant bit |
