# Control logic

The control logic starts the oscillator, finds its band, closes the loop, steps the pair into class C and watches the lock. It is the SystemVerilog top `komtra_ctrl` in `rtl/`, one module a file. Everything runs on the 75 MHz logic clock `clk` (the reference divided by two) except the period gate, which runs on the 37.5 MHz counter clock `clk_count` (the feedback divided by four). The flags from the analog side are synchronized on entry.

| Module | Clock | Function |
|---|---|---|
| `komtra_ctrl` | both | Top, and the `lock` gate on `ref_ok` |
| `komtra_sequencer` | `clk` | States, band search, lock checks, the analog controls |
| `komtra_window` | `clk` | Count window, logic cycles over one gate |
| `komtra_period_gate` | `clk_count` | Gate of 64 counter-clock periods |
| `komtra_serial` | `clk` | Serial port |
| `komtra_registers` | `clk` | Register map and mode |
| `komtra_ref_flag` | `clk`, set without it | Lost-reference flag |
| `komtra_sync` | receiving clock | Two-flop synchronizer |
| `komtra_reset_sync` | each clock | Reset released on the second edge |

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | Logic clock, 75 MHz, from `refdiv2` |
| `clk_count` | in | Counter clock, 37.5 MHz at lock, from `fbdiv4` |
| `rst_n` | in | Reset, asserted at once and released on the second rise of each clock |
| `sclk`, `csn`, `sdi` | in | Serial port, `sclk` up to 10 MHz |
| `sdo` | out | Serial read data |
| `ref_ok` | in | Reference present, from `refbuf` |
| `late` | in | Phase error flag, from `pfd` |
| `amp_ok` | in | Amplitude present, from `peakdet` |
| `vc_lo`, `vc_hi` | in | `vctrl` outside the window, from `vmon` |
| `en`, `sel_start`, `wide`, `hold`, `cp_en` | out | Analog controls, see the state table |
| `band[3:0]` | out | Bank code `b3` to `b0` |
| `lock` | out | Locked. Falls with `ref_ok` at once, without the clock |
| `cal_fail` | out | Calibration failed |

## Sequence

Reset leaves the logic in OFF with the mode register at off. A write of run (mode 1) or boost (mode 2) starts the sequence, and a write of off (mode 0 or 3) returns to OFF from any state. The sequencer reacts to the mode, not to the write, so a write that leaves the mode unchanged does nothing. The band returns to code 8 once `en` is low.

| State | Code | Leaves when | Next |
|---|---|---|---|
| OFF | 0 | Mode is run or boost | BIAS_UP |
| BIAS_UP | 1 | 64 cycles have passed | AMP_CHECK |
| AMP_CHECK | 2 | `amp_ok` is high, or 128 cycles have passed | SEARCH, or FAILED |
| SEARCH | 3 | The fourth trial ends | CLOSE, or FAILED if the end code misses |
| CLOSE | 4 | A window passes, the eighth fails, or the reference is lost | STEP, FAILED, or SEARCH |
| STEP | 5 | A window passes, the eighth fails, the reference is lost, or `amp_ok` is lost | LOCKED, FAILED, SEARCH, or BIAS_UP (FAILED the second time) |
| LOCKED | 6 | A window fails or the reference is lost, the mode changes between run and boost, or `amp_ok` is lost | SEARCH, STEP, or BIAS_UP (FAILED the second time) |
| FAILED | 7 | Mode is off | OFF |

The outputs are registered from the state, so they follow it by one cycle.

| State | `en` | `sel_start` | `hold` | `cp_en` | `wide` | `lock` |
|---|---|---|---|---|---|---|
| OFF | 0 | 1 | 0 | 0 | 0 | 0 |
| BIAS_UP, AMP_CHECK, SEARCH | 1 | 1 | 1 | 0 | 0 | 0 |
| CLOSE | 1 | 1 | 0 | 1 | 0 | 0 |
| STEP | 1 | 0 in run, 1 in boost and while a band moves | 0 | 1 | 1 if entered from LOCKED, until a window fails | kept if entered from LOCKED, until a window fails |
| LOCKED | 1 | 0 in run, 1 in boost | 0 | 1 | 1 | 1 |
| FAILED | 1 | 1 | 1 | 0 | 0 | 0 |

The start bias is applied in every state before STEP, so a change between run and boost during calibration takes effect at STEP. `hold` ties `vctrl` to `vmid` until CLOSE, so the search runs and CLOSE starts with `vctrl` at the middle of the window. `cal_fail` is high in FAILED.

`rst_n` asserts at once in both clock domains and sets the lost-reference flag. The logic leaves reset on the second rise of `clk` after `rst_n` rises, so the release needs the reference running. The period gate is released on the second rise of `clk_count`, and that clock stands still while the oscillator is off, so the period gate stays in reset until the core runs after a write of run or boost. That is long before SEARCH asks for its first window.

## Count window

Each check of the frequency is a count window. The window asks the period gate for one gate of 64 counter-clock periods (1.71 us at lock) and counts the logic cycles for which the synchronized gate is high, 128 when the LO is at 4.8 GHz. One count is about 0.8% of the frequency, and a higher count means a slower LO.

```
window_start  _/‾\_______________________________________________
run           __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
gate          _______/‾‾‾‾‾‾ 64 periods of clk_count ‾‾‾\_________
counting      _________/‾‾‾‾‾ 128 cycles of clk ‾‾‾‾‾‾‾‾‾‾\_______
done          _________________________________________/‾\_______
```

The gate crosses into the logic clock through a synchronizer, so the count is good to one cycle. The window counts from a rise of the synchronized gate, because a gate still high from an earlier, timed-out window is not a fresh start. A window with no complete gate within 256 cycles of its start ends as a miss, and COUNT then reads 255, so a dead oscillator or divider cannot stall the sequence. The same limit keeps the 8-bit count from passing 255. After each window `run` stays low for 8 cycles, long enough for the period gate to see it through its own synchronizer. The period gate opens once for each request and stays shut until it has seen `run` low, and it is the only part of the counter that runs on the divided oscillator.

A window passes when all of these hold:

- the count is within 127 to 129 and the window did not miss,
- no `late` sample was seen while it was counting,
- neither `vc_lo` nor `vc_hi` was seen while it was counting.

The flags are ORed over the whole window. The fault `logic_late_window` keeps only the last `late` sample instead, and the logic bench then lets `lock` rise on an LO that is not locked.

## Band search

SEARCH waits until the start bias has been applied for 32 cycles and then runs a four-bit successive approximation from code 8. Each trial sets the bit under test, settles for 8 cycles and counts one window. The bit is kept when the count is at most 128, since the LO is then at or above 4.8 GHz and needs more capacitance. For example, with 4.8 GHz between codes 5 and 6:

| Trial | Code | LO against 4.8 GHz | Count | Result |
|---|---|---|---|---|
| 1 | 1000 | slow | above 128 | bit 3 cleared |
| 2 | 0100 | fast | 128 or less | bit 2 kept |
| 3 | 0110 | slow | above 128 | bit 1 cleared |
| 4 | 0101 | fast | 128 or less | bit 0 kept, end code 5 |

The end code misses, and the sequencer goes to FAILED, when it is 15 with a count under 125 (the LO still too fast at full capacitance) or 0 with a count over 134 or a miss (still too slow with none).

## Closing the loop

CLOSE releases `hold` and turns the pump on at the start bias, and its windows are judged on the inner vctrl window. The first window starts after 96 cycles. A failed window with `vc_lo` alone moves the band one code up and one with `vc_hi` alone one code down, within codes 0 to 15, and settles for 96 cycles again. A failed window with no flag to act on settles for 8 cycles and counts again.

STEP applies the mode's bias (class C in run) and judges its windows the same way, after 48 cycles. A band correction in STEP first restores the start bias for 32 cycles, then moves the band, waits 32 more cycles and returns to the mode's bias for 48 cycles before the next window, because a band step in run mode can stop the core (`../failures/vco-band-step-stops-core.md`). Eight failed windows in CLOSE or in STEP end in FAILED.

In LOCKED, `wide` moves the window monitor to the full vctrl window, so the class-C shift and a limited drift with temperature do not drop a healthy lock. LOCKED goes on counting windows 8 cycles apart, and a failed window drops `lock` and restarts SEARCH. The band is not moved in lock, so over a large part of the temperature range `vctrl` can leave the full window, and the failed window then drops `lock` and restarts SEARCH in the same way. A change between run and boost while locked enters STEP with `lock` held and `wide` kept. A band correction there would drop the lock anyway, so it runs only if `vctrl` leaves the full window.

Eight cycles of `amp_ok` low in STEP or LOCKED count as a lost oscillation. The first one sets the STATUS flag and restarts from BIAS_UP, and the second ends in FAILED. Note that this restart keeps `en` high, so the core starts again from an idle pair at the start bias with `vtank` already up. The regulator cannot take the load step, and the tank devices pass 1.95 V for a few ns (open item `amp-restart`, `../failures/bias-tank-load-step.md`). A restart through OFF would avoid it and is not built.

## Lost reference

The logic clock stops with the reference, so `ref_ok` acts without it. `lock` is the sequencer's lock gated with `ref_ok` and the lost-reference flag, and falls as soon as `ref_ok` does. The flag is set asynchronously by `rst_n` or `ref_ok` low. A glitch there can only set the flag, which costs one search and never a false lock. The flag is synchronized before use, since its release is asynchronous to `clk`. It holds `lock` low and sends CLOSE, STEP and LOCKED to SEARCH, and only SEARCH clears it, restarting its first trial until it reads clear, so a window cut short by a stopped clock is never used. Reset sets the flag, so STATUS bit 2 reads 1 until the first search.

## Serial port

A frame is 16 bits with `csn` low, most significant bit first. Bit 15 is 1 for a read, bits 14 to 8 are the address and bits 7 to 0 the data. `sdi` is taken at each rise of `sclk`.

```
sclk rise      1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16
sdi            R  A6  A5  A4  A3  A2  A1  A0  D7  D6  D5  D4  D3  D2  D1  D0
sdo, sampled   0   0   0   0   0   0   0   0  d7  d6  d5  d4  d3  d2  d1  d0
```

A write takes effect at the 16th rise (run is frame 0x0001, boost 0x0002, off 0x0000). `sclk`, `csn` and `sdi` reach the logic through synchronizers of equal depth, so the `sdi` sample keeps its place against the `sclk` rise. A rise takes effect two to three logic cycles after the pin, through the synchronizer and the edge detector, and `sdo` is registered once more. A read loads its register at the 8th rise, and `d7` reaches `sdo` four to five logic cycles (53 to 67 ns) after that rise, in time for the host to sample it at the 9th. After each rise from the 9th on, `sdo` moves to the next bit three to four logic cycles (40 to 53 ns) later, once the host has taken the bit, and the host samples that bit at the following rise. The first port moved `sdo` at the fall of `sclk`, which left some bits late at 10 MHz (`../failures/logic-serial-read-late.md`).

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | MODE | 1:0 | 0 | read-write | 0 off, 1 run, 2 boost, 3 reserved and treated as off |
| 0x01 | STATUS | 0 | 0 | read | Lock, the sequencer's lock gated with the synchronized lost-reference flag. It does not follow `ref_ok` without the clock, so after a loss of the reference it can still read 1 for up to two logic cycles once the clock runs again, while the pin is already low |
| 0x01 | STATUS | 1 | 0 | read | `cal_fail` |
| 0x01 | STATUS | 2 | 1 | read | Lost-reference flag |
| 0x01 | STATUS | 3 | 0 | read | `amp_ok` lost once in STEP or LOCKED since the last start |
| 0x01 | STATUS | 6:4 | 0 | read | State code, as in the state table |
| 0x02 | BAND | 3:0 | 8 | read | Bank code |
| 0x03 | COUNT | 7:0 | 0 | read | Count of the last window, 255 for a miss |

Writes to read-only and unused addresses are ignored, and unused addresses read 0.

## Sequencer parameters

| Parameter | Value | Use |
|---|---|---|
| `BIAS_CYCLES` | 64 | Length of BIAS_UP |
| `AMP_TIMEOUT` | 128 | Longest wait for `amp_ok` |
| `SEARCH_SETTLE` | 8 | Settling before each search trial |
| `CLOSE_SETTLE` | 96 | Settling before a window of CLOSE, and after a band move there |
| `STEP_SETTLE` | 48 | Settling before a window of STEP |
| `FLAG_SETTLE` | 8 | Settling after a passed window in LOCKED or a failed one without a move |
| `START_SETTLE` | 32 | Cycles of start bias before a search or a band move in STEP |
| `AMP_FILTER` | 8 | Cycles of `amp_ok` low that count as a loss |
| `WINDOWS` | 8 | Failed windows that end CLOSE or STEP in FAILED |
| `TARGET`, `TOLERANCE` | 128, 1 | Count of a passing window |
| `BAND_COUNTS` | 3 | Margin of the end-code check, in counts |

The window's `LIMIT` is 256 cycles and its `GAP` 8 cycles, and the period gate's `PERIODS` is 64.

## Results

The `logic` bench runs `komtra_ctrl` in Icarus against the real-number model, at the model's design parameters and at the spreads fitted at 1.71 V and 1.89 V, through 33 cases (cold starts, a dead pump, oscillator and counter, banks out of reach, lost references, lost amplitude, mode writes and the class-C shift from the window's edge). A separate reset test checks that every output of `komtra_ctrl` is known after reset. From the CI run of commit 10cb018:

| Row | Limit | tt_027C_1v80 |
|---|---|---|
| logic_bench | 0 failures | 0 |
| logic_reset | 0 unknowns | 0 |

All 33 cases pass on the spread fitted to the extracted core (run `logic-r3`, and the same CI run). The fault `logic_late_window` made logic_bench read 1 failure in that CI run. The logic's run through the OpenROAD flow, its constraints and its slack are in `flow.md`. Its power is not estimated, because the flow reports power only at a default activity.
