# Control logic through OpenROAD

The control logic `komtra_ctrl` goes from the SystemVerilog in `rtl/` to a routed sky130hd layout through the stock OpenROAD flow (ORFS) as installed in `$FLOW_HOME`. `flow/flow.py` runs the flow's own make targets with `flow/config.mk` and `flow/constraint.sdc`: synthesis (Yosys with the slang front end), floorplan, placement, clock tree, global and detailed routing, and finish. It then opens the final odb in OpenROAD (`flow/slack.tcl`) and reads the worst setup and hold slack at each corner. Nothing is written under `$FLOW_HOME`.

`make flow` runs it into `build/flow`. The `flow` bench of `signoff/komtra.toml` runs the same script into its own run folder (`orfs/` beside `command.log`). Every run starts from an empty folder, so a change of the SDC or the configuration is never masked by an earlier result.

The script prints five judged figures and fails, without the figure concerned, when a make target fails, a report is missing or a line cannot be read:

| Figure | Read from |
|---|---|
| `route_violations` | `5_route_drc.rpt` of detailed routing. An empty report is 0, otherwise each `violation type` entry with its box counts once |
| `setup_slack_slow_ns`, `hold_slack_slow_ns` | `sta::worst_slack -max` and `-min` at the slow corner, on `6_final.odb` with `6_final.sdc` and `6_final.spef` |
| `setup_slack_fast_ns`, `hold_slack_fast_ns` | the same at the fast corner |

The slack figures are withheld when `check_setup` in that session reports an input without a delay or an endpoint without a constraint, since a path that is not timed has no slack. The reading is unit tested in `tests/test_flow.py`.

## Corners and settings

| Corner | Liberty (sky130_fd_sc_hd) | Used for |
|---|---|---|
| slow | `ss_n40C_1v60` | setup and hold |
| fast | `ff_n40C_1v95` | setup and hold |

At 1.60 V the kit's ss cells are slower cold than hot, so the slow corner takes the −40 °C view. The kit has no view at 125 °C or at 1.71 V, and 1.60 V covers the lower supply. Both corners are repaired in the same run (`CORNERS = slow fast`). The SDC sets a derate of 5% early and late (`set_timing_derate -early 0.95`, `-late 1.05`), which the flow carries to every stage. Note that OpenRCX extracts one nominal RC corner, which serves both slow and fast, so the wire delays are not the minimum and maximum RC that a full sign-off would use.

| Setting | Value |
|---|---|
| Core utilization | 40% |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns |
| `ABC_CLOCK_PERIOD_IN_PS` | 13333, set by hand because the flow would copy 13.333 from the SDC as ps |
| `NUM_CORES` | 2 (OpenROAD's threads; Yosys and KLayout use one) |

## Clocks and constraints

The logic clock `clk` is the 150 MHz reference divided by 2. The count clock `clk_count` is the oscillator divided by 128, which is 37.5 MHz at 4.8 GHz. The two have no fixed phase, and during the band search not even a fixed ratio, so we treat them as asynchronous. Their only crossings are `run` into the period gate and `gate` back into the count window, each into a two-flop synchronizer. Each direction is bounded to one logic period with `set_max_delay -ignore_clock_latency` and has no hold check.

| Clock | Port | Period | Uncertainty (setup, hold) |
|---|---|---|---|
| `clk` | `clk` | 13.333 ns (75 MHz) | 0.2 ns, 0.05 ns |
| `clk_count` | `clk_count` | 26.667 ns (37.5 MHz) | 0.2 ns, 0.05 ns |

Every input except the clocks is asynchronous to both clocks. The serial clock `sclk` is sampled by `clk` as data, like `csn` and `sdi`, and the flags from the analog side (`late`, `amp_ok`, `vc_lo`, `vc_hi`) each go into a two-flop synchronizer. These inputs carry an input delay of 0 on `clk` only so that their paths have a start. The real limit is a bound from the pin, with no hold check. Every input is driven by a `sky130_fd_sc_hd__buf_2`. Outputs are levels to the analog blocks or the pins and get 30% of the logic period outside (4.0 ns), with a minimum of 0.

| Port | Clock or exception | Budget | Reason |
|---|---|---|---|
| `sclk`, `csn`, `sdi` | asynchronous, no hold | 2 ns from the pin to the synchronizer's first stage | The three arrive within 2 ns of each other, against the 50 ns for which `sdi` is stable around an `sclk` rise at 10 MHz |
| `late`, `amp_ok`, `vc_lo`, `vc_hi` | asynchronous, no hold | 2 ns to the first stage | Two-flop synchronizers on `clk` |
| `rst_n` | asynchronous, no hold | 2 ns to the reset synchronizers and the lost-reference flag (recovery) | Asserted asynchronously, released by a synchronizer in each domain |
| `ref_ok` | asynchronous, no hold | one logic period to the lost-reference flag, 2 ns plus the output budget to `lock` | Sets the lost-reference flag at its asynchronous set, whose release is synchronized, and clears `lock` through gates with the clock stopped |
| `sdo` | `clk` | 4.0 ns outside, 0.02 pF | It moves three to four logic cycles (40 to 53 ns) after an `sclk` rise, and the host samples it at the next rise |
| `band[3:0]` | `clk` | 4.0 ns outside, 0.25 pF | Each bit drives its bank switches and a 0.1 pF MIM in `vco_core` |
| `en` | `clk` | 4.0 ns outside, 0.05 pF | Fans out to several analog blocks |
| `sel_start`, `wide`, `hold`, `cp_en`, `cal_fail` | `clk` | 4.0 ns outside, 0.02 pF | Registered levels |
| `lock` | `clk`, and the `ref_ok` bound above | 4.0 ns outside, 0.02 pF | Registered `lock_held` gated by `ref_ok` and the lost-reference flag |

OpenSTA takes an output's budget off a path delay that ends at that port, so the bound from `ref_ok` to `lock` is written as 6.0 ns, which leaves 2 ns inside the block. The lock bit of STATUS is read from the registered lock and the synchronized lost-reference flag, so `ref_ok` reaches no register other than that flag.

## Results

The figures below are from the run `signoff sim signoff/komtra.toml flow --corner tt_027C_1v80 --out build/dev/lead-flow`, made on 2026-12-23 on the working tree on top of commit 05b1f09, with the STATUS lock bit read from synchronized flags. They come from the routed layout with OpenRCX parasitics.

| Figure | Value | Limit | Worst path |
|---|---|---|---|
| `route_violations` | 0 | at most 0 | |
| `setup_slack_slow_ns` | 0.477 | at least 0 | the `ref_ok` to `lock` bound |
| `hold_slack_slow_ns` | 0.334 | at least 0 | removal of the logic reset at `window.state` |
| `setup_slack_fast_ns` | 1.535 | at least 0 | the `ref_ok` to `lock` bound |
| `hold_slack_fast_ns` | 0.109 | at least 0 | removal of the logic reset at `window.state` |

Both setup figures sit on the bound that we chose for `ref_ok`, not on the clock period. In the `clk` group the worst setup slack is 5.48 ns at slow and 8.03 ns at fast (paths to the `band` and `en` outputs), and in the `clk_count` group 23.55 ns and 25.65 ns (from `make_slack.log` of the same run).

| Design figure | Value |
|---|---|
| Standard cells (with tap cells, without fillers) | 1191 |
| Cell area | 9798 µm² |
| Die | 146.27 µm square (20,365 µm² of core), 48% utilization |
| Clock skew (setup) | 0.26 ns |
| Wall time of the flow | 223 s |
| CPU time of the flow | 265 CPU-seconds |
