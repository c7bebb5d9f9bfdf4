# Phase-frequency detector

`pfd` is a tri-state detector. Two rising-edge flip-flops with `d` tied high are clocked by `ref` and `fb`. The earlier edge sets its flip-flop, the later one sets the other, and a NAND of the two outputs resets both through a delay stage. Both pump branches therefore see a pulse at least as long as the reset pulse, and the pump has no dead zone. With `ref` ahead of `fb`:

```
ref   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
fb    _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__
up    __/‾‾‾‾‾‾‾‾‾‾‾‾\___________   falls one reset delay after fb
dn    _______/‾‾‾‾‾‾‾\___________   the reset pulse alone
```

Each channel drives the pump through a complementary output stage (`up` and `upb`, `dn` and `dnb`). Beside the detector, two samplers raise `late` when a pulse outlasts the reset pulse by about 0.5 ns. The logic requires `late` clear over a whole count window before it calls the loop locked.

| Inputs | `late` |
|---|---|
| Aligned, or within about 0.5 ns | 0 |
| `ref` ahead of `fb` by more than about 0.5 ns | 1 |
| `fb` ahead of `ref` by more than about 0.5 ns | 1 |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `ref` | in | CMOS, 150 MHz | Squared reference from `refbuf` |
| `fb` | in | CMOS, 150 MHz | Feedback from the last divider stage |
| `up`, `upb` | out | CMOS | Up pulse to the pump and its complement |
| `dn`, `dnb` | out | CMOS | Down pulse to the pump and its complement |
| `late` | out | CMOS | Last sample found a pulse still high |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

The flip-flop is a transmission-gate master-slave with an asynchronous reset. Its master resets through its NAND as well as the slave through its NOR. With `d` tied high, a plain master would set `q` again as soon as `rst` falls while `clk` is still high. The slave's NOR is twice minimum, because `q` drives the reset NAND and the output stage. In the NAND2 and NOR2 the series devices are doubled, and each series pair shares one diffusion strip, so each side carries half of its area.

The reset path is one delay stage (two inverters at l = 0.3 um, about 75 ps each at tt) and two inverters that drive the reset lines of both flip-flops. The reset pulse must outlast the pump switches' turn-on. At ss_125C_1v71 both switch currents reach 0.4 mA about 75 ps after their gates cross mid-rail (scratch run `sw_ss`). The first detector put two stages at l = 0.5 um in this path and gave 860 ps pulses with aligned inputs (scratch run `pfd1`), more than a tenth of the reference period (`../failures/pump-reset-pulse-long.md`).

In each output stage the negative output goes through three inverters and the positive output through two inverters and a pass gate, so both polarities see two stages from `n1` and switch together. The last inverters (1.5 and 3 um) each drive one pump switch gate and its wire, about 25 fF in the dn channel. The pump's up pair is three times as wide, so the up outputs switch more slowly and `upb` falls about 23 ps after `dn` rises at tt_027C_1v80 (`../failures/pump-full-window-match.md`). The pass gate is 0.5/1 um on purpose. At 0.84/1.68 um, `dn` rose 17 ps before `upb` fell (scratch run `edges`), and the pump then took 10.5 fC more up than dn charge each cycle with aligned inputs (`../failures/pump-output-skew.md`).

Each sampler is clocked by its own input delayed by seven delay stages, about the reset pulse plus 0.5 ns, so only a pulse that outlasts the reset pulse by that margin is still high when it is sampled. The `ref` sampler takes `up` and the `fb` sampler takes `dn`, and `late` is the OR of the two. We need the `fb` sampler because a leading `fb` is reset by the next `ref` edge before a sample at the delayed `ref` edge could see it. With five stages the flag was set by pulses only 0.2 ns past the reset pulse (scratch runs `dchain` and `late_sweep`, `../failures/pump-late-threshold.md`). The samplers are the same flip-flop with the reset held off.

The wire loads are estimates at 0.1 fF a micron: 20 um on each flip-flop output, 30 um on each reset line and 50 um on each output to the pump.

## Start state

Fed two clocks of the same frequency, a tri-state detector has two steady states. It can read a lead of L as a lag of one period less L, and it stays in whichever state the first edge after an idle state chose. The benches start the detector idle with `.ic` on both flip-flop outputs, and the loop deck starts the reference after the feedback is running, so that the first edge is a feedback edge (`../failures/pump-detector-start-state.md`, `../failures/loop-detector-start.md`).

## Results

The rows of the `pfd` bench in the CI run of commit 10cb018 (schematic):

| Row | Expected | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| late_on_lead, late_on_lag, late_clear_aligned | 1, 1, 0 | right | right | right |

The crossing runs of the `pfd` bench outside CI (schematic) found `late` right on lead, lag and aligned edges at the slow corner and -40 °C with a reset pulse of 485 ps, and at the fast corner, 125 °C and 1.71 V with 370 ps. The `noise` bench of the CI run puts an estimated 22 fs of jitter on the detector.
