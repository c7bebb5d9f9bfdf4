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
| Coil | `models/coil.spice`, instance `xcoil` of `komtra_pll` | Pi model only (1.96 nH differential, Q near 10 at 4.8 GHz). The physical coil is not drawn and is the chip team's |
| Control logic | `rtl/*.sv`, top `komtra_ctrl`, constraints `flow/constraint.sdc` | RTL, with a script (`flow/flow.py`) that takes it through the kit's stock OpenROAD flow |
| Real-number model | `model/*.sv`, top `komtra_analog` | Fitted per corner by `komtra/model.py` from the block benches |

## Pins

| Pin | Direction | Domain and level | Description |
|---|---|---|---|
| `vdd` | supply | 1.8 V ±5% | Supply of every analog block and of the logic |
| `vss` | supply | 0 V | Ground, also the substrate tie of the drawn core |
| `ref_in` | in | CMOS, 0 to `vdd`, 150 MHz | Reference. It drives one inverter (nfet 1 µm, pfet 2 µm, l = 0.15 µm), about 5 fF of gate by hand from the kit's model, not simulated |
| `lo` | out | CMOS, 0 to `vdd`, 4.8 GHz | LO and sampling clock. Its duty cycle is below 50% on purpose, to give the first divider stage a longer low phase |
| `rst_n` | in | CMOS, asynchronous | Reset, active low. It asserts at once without a clock. Release needs the reference running, see [Logic, clocks and reset](#logic-clocks-and-reset) |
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

A frame is 16 bits with `csn` low, most significant bit first. Bit 15 is 1 for a read, bits 14 to 8 are the address and bits 7 to 0 the data. `sdi` is taken at each rise of `sclk`. A write takes effect at the 16th rise, so run is frame 0x0001, boost 0x0002 and off 0x0000.

A read loads its register at the 8th rise. `sdo` carries `d7` four to five logic cycles (53 to 67 ns) after that rise, and the host samples it at the 9th rise. After each rise from the 9th on, `sdo` moves to the next bit three to four logic cycles (40 to 53 ns) later, and the host samples that bit at the following rise, so `d0` is taken at the 16th. These delays come from the RTL, where `sclk` passes a two-flop synchronizer and an edge detector and `sdo` is registered. At 10 MHz that leaves at least 33 ns between `d7` settling and the 9th rise, and 47 ns for each later bit.

The logic bench drives the port at 10 MHz with `sclk` high and low for 50 ns each, `sdi` set half a period before each rise, and `csn` low half a period before the first bit and high half a period after the last.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | MODE | 1:0 | 0 | read-write | 0 off, 1 run, 2 boost, 3 treated as off |
| 0x01 | STATUS | 0 | 0 | read | Lock, from the sequencer's lock and the synchronized lost-reference flag. Unlike the pin, it does not follow `ref_ok` without the clock, so after a loss of the reference it can read 1 for up to two logic cycles once the clock runs again, while the pin is already low |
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
| SEARCH | Successive approximation of the four bank bits from code 8, at the start bias. Each trial settles for 8 cycles and runs one count window | After the fourth trial. FAILED if the end code is 15 with a count under 125, or 0 with a count over 134 or a miss | 4 × about 147 | about 7.8 µs |
| CLOSE | Hold released, pump on, start bias, inner vctrl window | A passing window, to STEP. A window with `vc_lo` or `vc_hi` set moves the band one code toward the centre and settles again. FAILED after eight failed windows | 96, then about 140 a window | about 3.1 µs a window |
| STEP | Bias of the mode (class-C in run), inner vctrl window | A passing window, to LOCKED. A vctrl flag restores the start bias, moves the band one code and returns to the mode's bias. FAILED after eight failed windows. `amp_ok` low for 8 cycles goes back to BIAS_UP, as in LOCKED | 48, then about 140 a window | about 2.5 µs, 3.4 µs with a correction |
| LOCKED | `lock` high, full vctrl window, count windows 8 cycles apart | A failed window drops `lock` and restarts at SEARCH. `amp_ok` low for 8 cycles goes back to BIAS_UP with `en` held high (see below), and to FAILED the second time. A lost reference restarts at SEARCH | | |
| FAILED | `cal_fail` high, start bias, vctrl held, pump off | A write of off | | |

A window passes when its count is within 127 to 129, no `late` sample is seen while it is open, and neither `vc_lo` nor `vc_hi` is set. The detector sets `late` when an up or dn pulse is still high seven delay stages after the edge that started it. The `late_on_lead` and `late_on_lag` rows check that a 1 ns phase error sets it, and `late_clear_aligned` that aligned edges leave it clear. In LOCKED the window monitor moves to the full vctrl window, so the class-C shift and a limited drift with temperature do not drop a healthy lock. The band is not moved in lock, so over a large part of the temperature range vctrl can leave the full window. The failed window then drops `lock`, and the logic searches again. The PLL recovers, but the LO is interrupted until `lock` rises again.

A loss of `amp_ok` in STEP or LOCKED is not a clean restart. The sequencer sets STATUS bit 3 and goes straight back to BIAS_UP with `en` held high, so the bias network and `vtank` stay up and the core starts again from an idle pair at the start bias. That pair draws more current than the running core, and when it starts to oscillate the regulator, which can only source, lets `vtank` rise for a few ns. The tank devices then see more than the 1.95 V target (figures under [Not met](#not-met), open item `amp-restart`). A cold start from OFF does not do this, because the core and the bias share `en` and the swing builds while `vtank` ramps. A restart through OFF in the logic and a regulator that can sink are not built.

In the logic bench of the sign-off run of commit e1a8d75 (case `cold_run`, RTL around the model with its design parameters), a write of run reached SEARCH 0.93 µs after the write, CLOSE at 8.75 µs, STEP at 11.87 µs and LOCKED at 14.35 µs. The `cold_start` row below is the model's time from the mode write until the reference-to-feedback offset stays within ±25 ps, which comes about one count window before the `lock` flag.

## Performance

The oscillator core in every transistor bench is the netlist extracted from its drawn layout, and every other block is simulated from its schematic. "From" in the tables says which. Figures marked model come from the real-number model fitted at that corner, and estimates come from the noise budget below. Limits are the specification's.

In the CI run of commit 27827f0, `signoff run signoff/komtra.toml` ended in SIGNOFF OPEN, because every row that it missed stands in `signoff/pending`, and it caught all three of its planted faults, and `signoff run signoff/vco_core.toml` ended in SIGNOFF PASS with the layout fault caught. After a new sign-off run, the generated tables are rewritten from the project's root by

```
python3 benches/make_tables.py build/signoff/komtra/spec/values.csv \
    --run "CI run of commit abc1234" --pending signoff/pending doc/datasheet.md
```

which fails, and changes nothing, when a row is missing from the run without a pending row that holds it open.

<!-- table:performance begin -->

Generated by `benches/make_tables.py` from the `spec/values.csv` of the CI run of commit 27827f0. Each figure is the worst at its corner, in the limit's unit, and n/a marks a corner that the row does not cover.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench | From | Result |
|---|---|---|---|---|---|---|---|
| `tuning_low` | <= 4.68 GHz | 4.269 | 4.21 | 4.343 | `vco` | schematic and extracted `vco_core` | met |
| `tuning_high` | >= 4.92 GHz | 5.122 | 5.113 | 5.161 | `vco` | schematic and extracted `vco_core` | met |
| `band_overlap` | >= 20 % | 76.28 | 72.33 | 78.14 | `vco` | schematic and extracted `vco_core` | met |
| `start_gain_margin` | >= 6 dB | 12.16 | 9.738 | 10.18 | `openloop` | schematic and extracted `vco_core` | met |
| `amplitude_prediction` | <= 10 % (stretch) | 1.18 | 1.15 | 1.02 | `openloop` | schematic and extracted `vco_core` | met, stretch |
| `thin_oxide_stress` | <= 1.95 V (stretch) | 2.067 (not met) | 1.856 | 2.301 (not met) | `vco` | schematic and extracted `vco_core` | not met, stretch |
| `loop_bandwidth` | 4 to 6 MHz | 4.82 | 4.821 | 4.441 | `model` | model, fitted to schematic and extracted `vco_core` | met |
| `phase_margin` | >= 55 deg | 62.6 | 62.92 | 61.56 | `model` | model, fitted to schematic and extracted `vco_core` | met |
| `cold_start` | <= 20 us | 12.55 | 12.59 | 12.44 | `model` | model, fitted to schematic and extracted `vco_core` | met |
| `jitter` | <= 1.5 ps | 1.074 | n/a | n/a | `noise` | estimate, schematic and extracted `vco_core` | met |
| `jitter_stretch` | <= 1.2 ps (stretch) | 1.074 | n/a | n/a | `noise` | estimate, schematic and extracted `vco_core` | met, stretch |
| `ref_spur` | <= -42 dBc | -57.18 | -55.4 | -59.35 | `pump` | schematic and extracted `vco_core` | met |
| `ref_spur_mismatch` | <= -42 dBc | -55.4 (worst of 10 samples) | n/a | n/a | `pump` | schematic and extracted `vco_core` | met |
| `ref_spur_stretch` | <= -45 dBc (stretch) | -57.18 | -55.4 | -59.35 | `pump` | schematic and extracted `vco_core` | met, stretch |
| `static_phase_error_mismatch` | <= 300 ps | 83.13 (worst of 10 samples) | n/a | n/a | `pump` | schematic and extracted `vco_core` | met |
| `lock_typical` | >= 1 | 1 | n/a | n/a | `loop` | schematic and extracted `vco_core` | met |
| `lock_every_corner` | >= 1 | 1 | 1 | 1 | `loop` | schematic and extracted `vco_core` | met |
| `static_phase_error` | <= 300 ps | 40.36 | 87.52 | 37.04 | `loop` | schematic and extracted `vco_core` | met |
| `power` | <= 36 mW | 12.31 | n/a | n/a | `loop` | schematic and extracted `vco_core` | met |
| `model_agreement` | <= 20 % | 28.51 (not met) | 34.98 (not met) | 45.65 (not met) | `loop` | schematic and extracted `vco_core` | not met, open item |
| `logic_bench` | <= 0 | 0 | n/a | n/a | `logic` | RTL around the model | met |
| `logic_reset` | <= 0 | 0 | n/a | n/a | `logic` | RTL around the model | met |
| `flow_routing` | <= 0 | 0 | n/a | n/a | `flow` | OpenROAD flow | met |
| `flow_setup_slow` | >= 0 ns | 0.477 | n/a | n/a | `flow` | OpenROAD flow | met |
| `flow_hold_slow` | >= 0 ns | 0.334 | n/a | n/a | `flow` | OpenROAD flow | met |
| `flow_setup_fast` | >= 0 ns | 1.535 | n/a | n/a | `flow` | OpenROAD flow | met |
| `flow_hold_fast` | >= 0 ns | 0.109 | n/a | n/a | `flow` | OpenROAD flow | met |

<!-- table:performance end -->

The `loop_bandwidth` row, like the boost-mode bandwidth below, is the -3 dB frequency of the model's closed-loop phase transfer, with the detector's half-period sampling delay. The open loop's unity-gain crossover, which synthesizer design tools usually print, lies lower.

The rows that the project added to the specification's, from the design review and the block budgets:

<!-- table:design begin -->

Generated by `benches/make_tables.py` from the `spec/values.csv` of the CI run of commit 27827f0. Each figure is the worst at its corner, in the limit's unit, and n/a marks a corner that the row does not cover.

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
| `pump_enable_current` | <= 5 % | 0.99 | 1.38 | 0.76 | `pump` | schematic and extracted `vco_core` | met |
| `divider_start_states` | <= 0 | 0 | 0 | 0 | `divider` | schematic | met |
| `amp_ok_held_run` | >= 1 | 1 | 1 | 1 | `monitors` | schematic | met |
| `amp_ok_held_start` | >= 1 | 1 | 1 | 1 | `monitors` | schematic | met |
| `amp_ok_clear_stopped` | >= 1 | 1 | 1 | 1 | `monitors` | schematic | met |
| `amp_ok_clear_quiet` | >= 1 | 1 | 1 | 1 | `monitors` | schematic | met |

<!-- table:design end -->

Figures that are design targets or are useful for integration but are not rows:

<!-- table:characteristics begin -->

Generated by `benches/make_tables.py` from the bench logs (`spec/BENCH/CORNER/command.log`) of the CI run of commit 27827f0, the run that wrote its `spec/values.csv`. These figures are design targets or information, not rows of the specification.

| Quantity | Unit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench | From |
|---|---|---|---|---|---|---|
| Supply power in lock, run mode | mW | 12.31 | 10.62 | 14.07 | `loop` | schematic and extracted `vco_core` |
| `vtank` ripple in lock | mV | 0.6 | 1.06 | 1.36 | `loop` | schematic and extracted `vco_core` |
| Cold start, mode write to the `lock` flag | us | 14.29 | 14.4 | 14.37 | `model` | model, fitted to schematic and extracted `vco_core` |
| Pump current at the lock point | uA | 408.1 | 346.2 | 485.9 | `model` | model, fitted to schematic and extracted `vco_core` |
| Loop bandwidth in boost mode at its lock point | MHz | 4.699 | 5.284 | 4.817 | `model` | model, fitted to schematic and extracted `vco_core` |
| Phase margin in boost mode at its lock point | deg | 62.94 | 62.69 | 61.72 | `model` | model, fitted to schematic and extracted `vco_core` |
| Bank code of the lock band |  | 4 | 3 | 5 | `vco` | schematic and extracted `vco_core` |
| vctrl at 4.8 GHz in the lock band | V | 0.8782 | 0.7114 | 0.887 | `vco` | schematic and extracted `vco_core` |
| Kvco at the lock band | MHz/V | 268.7 | 295.1 | 233.6 | `vco` | schematic and extracted `vco_core` |
| Kvco spread over the inner vctrl window | % | 4.072 | 6.242 | 14.19 | `vco` | schematic and extracted `vco_core` |
| Fine range of the lock band over the vctrl window | % | 5.179 | 4.893 | 5.376 | `vco` | schematic and extracted `vco_core` |
| Frequency shift at the class-C step | % | 0.1509 | 0.764 | 0.1292 | `vco` | schematic and extracted `vco_core` |
| Tank supply `vtank` | V | 0.6108 | 0.6744 | 0.574 | `vco` | schematic and extracted `vco_core` |
| Tank amplitude in run mode, lock band, single-ended peak | V | 0.6178 | 0.6235 | 0.6124 | `vco` | schematic and extracted `vco_core` |
| Tank amplitude in boost mode, lock band, single-ended peak | V | 0.7551 | 0.742 | 0.7433 | `vco` | schematic and extracted `vco_core` |
| Core power from `vtank`, run mode | mW | 2.296 | 2.36 | 2.227 | `vco` | schematic and extracted `vco_core` |
| Core power from `vtank`, boost mode | mW | 3.499 | 3.527 | 3.261 | `vco` | schematic and extracted `vco_core` |
| Largest voltage on a 1.8 V device, run mode | V | 1.905 | 1.824 | 1.985 | `vco` | schematic and extracted `vco_core` |
| Largest voltage on a 1.8 V device, boost mode | V | 2.067 | 1.856 | 2.301 | `vco` | schematic and extracted `vco_core` |

<!-- table:characteristics end -->

## Not met

Unless it says otherwise, each item below stands open in `signoff/pending`, with its reason and its attempts. The figures are from the CI run of commit 35b6603 unless another run is named.

The binding rows that the run did not meet are these:

- `model_agreement` is not met. The model's response to a phase step misses the transistor loop by 28.5%, 35.0% and 45.6% of the step at tt, ss and ff, against 20% (23.3%, 31.4% and 35.6% before the loop filter's smaller C2, `doc/failures/loop-targets.md`). The fit still misses the oscillator's amplitude settling after the class-C step. The loop bandwidth, phase margin and cold start come from this model, so they carry that uncertainty.
- `bands_running_fast_hot` is not met. At the fast corner with 125 °C and 1.71 V, codes 12 to 15 stop in run mode after the class-C step and 12 of 16 bands keep running. The bench cannot measure the tuning with bands stopped, so the lock band at that crossing is not known. If it is one of those codes, the core stops at STEP, `amp_ok` falls, the first loss goes through the restart described in [Start-up](#start-up) and the second raises `cal_fail`. Boost mode keeps the start bias, at which the bands were started.

One stretch row, `thin_oxide_stress`, is not met. The others are, among them `amplitude_prediction`, whose open-loop prediction of the run amplitude by injection is within 1.18%, 1.15% and 1.02% of the transient at tt, ss and ff in the CI run of commit 27827f0 (limit 10%).

`thin_oxide_stress` is the specification's stretch row on the largest voltage across any two terminals of a 1.8 V device in the oscillator, at most 1.95 V in run and boost mode, and the project uses the same 1.95 V as its design target for every 1.8 V device on the tank. These cases miss it (open items `boost-stress` and `amp-restart`):

| Case | Largest voltage | Device | Source |
|---|---|---|---|
| Run mode, settled | 1.985 V at ff (1.905 V at tt, 1.824 V at ss) | An edge of the bias select's inverter | `vco` bench |
| Restart of an idle pair at the start bias with `vtank` up | 2.07 V at tt, 2.30 V at ff | Gate of the run-mode compensation capacitor | `vco` bench's boost deck, which starts the core this way |
| The same restart at the slow corner and -40 °C | 2.08 V | Not named in the run | `vco` run `vco-ext6-sscold`, extracted core |
| Restart after a loss of `amp_ok` at ff | 2.46 V, with `vtank` lifted from 0.61 to 0.81 V in 4 ns | Gate of the run-mode compensation capacitor | Pending row `amp-restart` |

The boost figure of the row is this restart and not boost mode itself. In scratch runs of the boost deck of the CI run of commit 10cb018 (extracted core), `vtank` rose from 0.571 to 0.776 V at ff and from 0.608 to 0.704 V at tt as the idle pair's current fell from 15.0 to 6.2 mA and from 8.9 to 6.4 mA. Once the core had settled, the gate peaked at 1.78 V at ff and 1.74 V at tt, inside 1.95 V ([failures/vco-compensation-gate-stress.md](failures/vco-compensation-gate-stress.md)). So boost mode can be used for long periods as far as this stress goes, and the hazard is each restart after a loss of `amp_ok`, which the logic makes with `vtank` already up. A restart through OFF and a regulator that can sink are not built.

Design targets that the run misses or does not measure, which gate no row:

| Item | Figure | Target |
|---|---|---|
| Class-C frequency shift | 0.76% at ss, and 0.52% at ss with -40 °C (run `vco-ext6-sscold`) | 0.5% |
| Kvco spread over the inner window | 14.2% at ff | 12% |
| Fine range of the lock band | 4.89% at ss | 5% |
| Loop bandwidth and phase margin | 4.21 MHz at ff, 58.4° at ff and 59.7° at tt | 4.3 to 5.7 MHz, 60° |
| Integrated jitter (estimate) | 1.085 ps at tt | 0.8 ps |
| Noise on `vb_run` and `vtank` at 1 MHz | 9.1 to 9.9 and 35.6 to 50.7 nV/√Hz (`bias` crossing runs `x-bias-sscold` and `x-bias-ffhot`, schematic) | 3 and 10 nV/√Hz |
| Pump up against dn over the full vctrl window, and static phase error | No bench prints the full-window match. A DC sweep outside the benches gives at worst +4.9% at ss and -4.4% at ss with -40 °C, and the `pump` bench 62.5 to 84.5 ps (runs `pump-after-*`, extracted core, with the up steering pair at 36 µm) | 5%, 100 ps |

The layout of the core leaves these checks open or partial:

- The extraction is of capacitance only. The tank buses are about 0.36 Ω a side from the pin to the far end by the drawing's dimensions, against the 0.2 Ω that the layout review asked. A bands deck at tt with 0.363 Ω in series with each tank pin kept all 16 bands running with about 2% less run amplitude (run `layout-tankbus`, extracted core). The slow corner, where the review expects the risk, has not been run (open item `tank-bus-resistance`).
- Current density has no pending row, but sign-off has no electromigration check either. `make em` (`layout/em_check.py`) checks the pair's wiring in the GDS against the kit's LEF current limits, halved for 125 °C, at the currents of run `layout-em-sshot` (ss_125C_1v71, run and boost, extracted core). Every item passes, the tightest at 88% of its limit. The fast process at 125 °C has not been run for currents.
- Metal density of the drawn core is not checked and has no pending row, because `signoff/vco_core.toml` does not turn the density check on. The layout review left density to the level above (row 46 of `doc/design_review.rst`).

## Noise budget

Every phase-noise and jitter figure in this datasheet is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The `noise` bench reads the oscillator's impulse sensitivity function from small charge kicks in one transient of the core at its run bias, takes each source's noise from `.noise` at its bias points (the pump's over its on-time in lock), and shapes each source with the loop's transfer functions from the model fitted at the typical corner. The reference is taken as noiseless, so the chip's own reference noise adds to these figures, about 30 dB above the reference's own level inside the loop bandwidth.

<!-- table:noise begin -->

Generated by `benches/make_tables.py` from the `noise` bench's `spec/noise/tt_027C_1v80/command.log` of the CI run of commit 27827f0, the run that wrote its `spec/values.csv`. Every figure is an estimate from simulated sensitivities and device noise, in closed loop, with the reference taken as noiseless.

| Source | 1 MHz (dBc/Hz) | 10 MHz (dBc/Hz) | Jitter, 10 kHz to 40 MHz (fs rms) |
|---|---|---|---|
| charge pump | -103.1 | -112.6 | 765 |
| `vtank` (tank supply through the centre tap) | -104.7 | -112.3 | 692 |
| bias lines (`vb_run`, gate resistors) | -110.6 | -125.9 | 260 |
| cross-coupled pair | -119.8 | -133.4 | 90 |
| feedback divider | -122.2 | -134.1 | 78 |
| loop filter | -124.8 | -135.3 | 62 |
| varactor network | -126.2 | -140.6 | 42 |
| detector | -131.3 | -143.2 | 27 |
| coil | -132.9 | -141.8 | 26 |
| reference buffer | -138.1 | -150.0 | 12 |
| bank switches | -145.3 | -154.2 | 6 |
| CML-to-CMOS buffer | -156.8 | -156.8 | 4 |
| others | -148.0 | -156.7 | 5 |
| total | -100.3 | -109.3 | 1074 |
| free-running oscillator, no loop | -94.2 | -113.7 | n/a |

<!-- table:noise end -->

The tank supply and the pump make up most of the total. In the same run the ISF from 24 kicks has an rms of 0.43, and the frequency moves by 562 MHz/V with `vtank` and by 1100 MHz/V with `vb_run` (settled), which is why the bias lines that reach the tank are filtered.

![Phase noise by source](plots/phase_noise.png)

The closed-loop phase noise by source, drawn by `benches/plot_noise.py` from the `noise` run of the CI run of commit 35b6603 (estimate, extracted core).

## Plots

![Tuning curves](plots/tuning.png)

The tuning curves of the 16 bands at the three corners in run mode, with the lock band on nine points and the output range shaded. They come from the `vco` runs of the CI run of commit 35b6603 (extracted core).

![Lock transient](plots/lock.png)

The closed loop on transistors at typical, from the `loop` run of the CI run of commit 35b6603 (extracted core). It starts in run mode from the preset band and vctrl with 0.4 ns of phase error. The upper trace is the offset of each feedback edge from its reference edge at the detector and the lower one is vctrl. The shaded part is the 32-cycle window of the lock test.

![Layout of the oscillator core](plots/vco_core_layout.png)

The drawn oscillator core, written by `layout/vco_core.py` and drawn by `layout/plot_layout.py`. It is 195 µm by about 192 µm, with the tank ports on metal 5 at the top and the coil outside the cell.

## Integration

### Supply and ground

The IP runs from one `vdd` at 1.8 V ±5%, shared by the analog blocks and the logic, and one ground `vss`, which is also the substrate tie of the drawn core. The tank supply `vtank` is made inside the bias block by a pfet regulator with 40 pF of MIM decoupling. It is a net inside `komtra_pll`, not a pin, and its only load outside the bias block is the coil's centre tap. The power row and the characteristics table give the supply power of `komtra_pll` in lock. The logic is not in that figure, since the transistor decks drive the logic's outputs from sources. No power figure is given for the logic either, because none has been estimated from its real switching activity. The flow reports power only at a default activity, which is not the logic's own, so no figure is quoted from it.

Every bench fed `vdd` from an ideal source, so the IP's sensitivity to supply ripple and the decoupling that it needs have not been simulated, and `vdd` is not a source in the noise budget. Decoupling should be placed at the IP's supply pins, and the chip's supply noise at the IP should be checked against the budget before tape-out.

### Reference

`ref_in` takes a 150 MHz full-swing CMOS clock. The benches that drive it drove it rail to rail through 50 Ω, with 100 ps edges in the closed loop and 0.625 ns edges in the `clocks` bench. A sine or reduced-swing reference has not been simulated. The reference is noiseless in the noise budget, so its phase noise must be added by the chip team.

The logic clock is the reference divided by 2. While the reference is absent, the sequencer and the serial port stop. `ref_ok` falls when no reference edge has come for a while (the `ref_ok_timeout` row), and its fall turns the pump off and clears `lock` without the logic clock. It also sets the lost-reference flag, which holds `lock` low and sends the sequencer to SEARCH when the reference returns. A register write or a read needs the reference running.

### LO port

`lo` is the CMOS output of the CML-to-CMOS buffer, which also drives the first TSPC divider stage inside the IP. The benches stand in for the chip's next stage in two ways. The `divider` bench, whose figures are behind the `divider_top` row, puts an inverter (nfet 2 µm, pfet 4 µm) driving 20 fF on `lo`, about 9 fF of gate (`PORT_LOAD` in `benches/divider.py`). The closed-loop deck of the `loop` bench puts a plain 20 fF on `lo`. A load above 20 fF has not been simulated, and `divider_top` holds for the 9 fF one only. It slows the edge that the first divider stage sees, so the chip's next stage should sit close to the pin, and a long route needs a buffer of the chip's own.

### Coil

The delivered `komtra_pll` contains the coil as a model only. It instantiates `xcoil`, the centre-tapped pi model of `models/coil.spice`, between `tank_p` and `tank_n` with its centre tap on `vtank`, so every bench runs with a coil and nothing needs to be added to the netlist.

| Coil model | Value |
|---|---|
| Inductance | 1.96 nH differential, 0.98 nH a half |
| Series resistance | 2.73 Ω a half |
| Each end | 20 fF to `vss` through 498 Ω |
| Quality factor | Near 10 at 4.8 GHz |
| Centre tap | `vtank` |

The physical coil is not drawn. The chip team must draw or provide a coil that matches this model, between the drawn core's `tank_p` and `tank_n` ports on metal 5, with its centre tap on the tank supply `vtank` from the bias block inside the IP. Only the core is drawn so far, so that route belongs to the layout of the level above. The schematic takes it as 250 µm of wide metal, estimated at 50 fF. The coil's inductance and capacitance set where the bands lie, so the extracted model of the real coil must replace `xcoil` and the sign-off must be run again with it.

### Logic, clocks and reset

`komtra_ctrl` is delivered as RTL for synthesis to sky130_fd_sc_hd at the IP's `vdd`. It runs on `clk_logic` (75 MHz) from `komtra_pll`, and only its period gate runs on `clk_count` (37.5 MHz at lock). The two clocks have no fixed phase, and during the search not even a fixed ratio. The only signals that cross between them are the period gate's `run` and `gate`, each into a two-flop synchronizer. `sclk` is sampled as data, and `sclk`, `csn` and `sdi` pass through synchronizers of equal depth into the logic clock.

`flow/constraint.sdc` holds what the logic needs, and the chip's own constraints must carry it. The clocks, the bounds on the asynchronous inputs and the combinational path from `ref_ok` to `lock` are explained in [doc/blocks/flow.md](blocks/flow.md), with the figures of a run of the `flow` bench.

`rst_n` should be held low from power-up until `vdd` is settled. Reset asserts without a clock, so every output takes its reset value at once, which the logic bench's reset test checks for unknown outputs (`logic_reset` row). It also sets the lost-reference flag, so STATUS bit 2 reads 1 until the first search. The logic leaves reset on the second rise of `clk_logic` after `rst_n` rises, so the release needs the reference running. The period gate has its own release on the second rise of `clk_count`. That clock stands still while the oscillator is off, so the period gate stays in reset until the core runs after a write of run or boost, which is long before the first count window. After reset the IP is off and waits for a write of MODE.

### Interface between komtra_pll and komtra_ctrl

Every signal is a full-swing CMOS level between `vss` and `vdd`. The controls that `komtra_ctrl` drives into `komtra_pll` are registered on the rise of `clk_logic`, and the analog side treats them as static levels. The ports of `komtra_pll` that are not in this table (`ref`, `fb`, `vctrl`, `tank_p`, `tank_n`) are brought out for the benches to observe and are left unconnected in the netlist. `tank_p` and `tank_n` already carry the coil model inside `komtra_pll`, and in the layout they are the core's ports where the chip team's coil lands (see [Coil](#coil)).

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
