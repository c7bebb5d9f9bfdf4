#!/usr/bin/env python3
"""Testbench for the tank peak detector and the vctrl window monitor, fed by the bias cell."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from komtra import ngspice  # noqa: E402

F_TANK = 4.8e9
F_RIPPLE = 150e6
RIPPLE_V = 0.005

# The tank swings around vtank, which the core loads with about 3 mA. The run amplitude is
# 0.5 to 0.7 V single-ended peak, and the start bias swings up to about 0.8 V.
CORE_LOAD_OHMS = 200
RUN_AMPLITUDE_MIN = 0.5
START_AMPLITUDE = 0.8

# Tank amplitude profile (ns, single-ended peak in V). The first 30 ns run with en low at
# the start swing. The slow parts of the ramps (0.4 V/us) pass through both thresholds. The
# dwells hold the smallest run amplitude, the start swing and the class-C step down to the
# run amplitude, then the tank stops. The hold node needs the 50 ns dwell at 0.20 V to come
# down from the larger swings before the falling threshold is measured.
AMPLITUDE = [(0, START_AMPLITUDE), (30, START_AMPLITUDE), (31, 0.10), (80, 0.10), (100, 0.17),
             (450, 0.31), (480, RUN_AMPLITUDE_MIN), (530, RUN_AMPLITUDE_MIN),
             (560, START_AMPLITUDE), (600, START_AMPLITUDE), (630, RUN_AMPLITUDE_MIN),
             (670, RUN_AMPLITUDE_MIN), (700, 0.20), (750, 0.20), (1000, 0.10), (1020, 0.0),
             (1100, 0.0)]
EN_RISE_NS = 30
PEAK_WINDOWS_NS = {"on": (80, 480), "off": (700, 1100)}
HELD_WINDOWS_NS = {"run": [(500, 530), (650, 670)], "start": [(580, 600)]}
STOPPED_WINDOW_NS = (1040, 1100)
PEAK_POWER_NS = (60, 80)

# Enable with no oscillation: the bias, vtank and the detector start together.
QUIET_STOP_US = 2.0

WINDOWS = {"inner": (0, 0.35), "full": (1, 0.5)}


def window_levels(vdd, share):
    vmid = vdd / 2
    return vmid - share * (vdd - 0.9), vmid + share * (vdd - 0.9)


def vctrl_profile(low, high):
    """Ramp (us, V) across the window, slow within 30 mV of each level."""
    span = 0.03
    below, above = low - 0.1, high + 0.1
    return [(0, below), (1.0, below), (1.3, low - span), (4.3, low + span), (4.8, high - span),
            (7.8, high + span), (8.2, above), (8.6, above), (8.9, high + span), (11.9, high - span),
            (12.4, low + span), (15.4, low - span), (15.8, below), (16.0, below)]


def pwl(points, time_scale):
    return " ".join(f"{t * time_scale:.6g} {v:.6g}" for t, v in points)


def load_inverter(name, node):
    """Minimum kit inverter and 10 fF of wire, standing in for the logic input."""
    return (f"X{name}p {name}_y {node} vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
            f"ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n"
            f"X{name}n {name}_y {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
            f"ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
            f"c{name} {node} 0 10f\n")


def bias_block(enable, wide):
    """The bias cell on its own supply, with the loads of the blocks that are not in the bench."""
    return f"""* bias cell and its other loads
vbias vdd_bias 0 {{vdd}}
vbsel sel_src 0 {{vdd}}
rbsel sel_src sel_start 50
vbwide wide_src 0 {wide}
rbwide wide_src wide 50
xbias {enable} sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd_bias 0 bias
rcore vtank 0 {CORE_LOAD_OHMS}
XLcp1 icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcp2 icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcml icml_ref icml_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def bias_deck(header, netlist):
    return f"""* bias cell operating point for the peak detector
.include {header}
.include {netlist}
.param probe=0

vbias_en bias_en 0 {{vdd}}
{bias_block("bias_en", "{vdd}")}
iprobe 0 vref_amp {{probe}}
.control
op
let vref = v(vref_amp)
let vtank = v(vtank)
echo vref_amp $&vref
echo vtank $&vtank
alterparam probe=1e-6
reset
op
let probed = v(vref_amp)
echo vref_probed $&probed
.endc
.end
"""


def peakdet_deck(header, netlist, bias):
    stop = AMPLITUDE[-1][0]
    return f"""* peak detector amplitude ramp
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
ven en_src 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.1}n {{vdd}})
ren en_src en 50

* vref_amp and vtank at the bias cell's operating point, behind its output resistance
vref vref_src 0 {bias["vref_amp"]:.6f}
rref vref_src vref_amp {bias["vref_rout"]:.6g}

* differential tank drive around vtank, 150 ohm a side
vamp amp 0 pwl({pwl(AMPLITUDE, 1e-9)})
bp tank_p_src 0 v = {bias["vtank"]:.6f} + v(amp)*sin(2*pi*{F_TANK:g}*time)
bn tank_n_src 0 v = {bias["vtank"]:.6f} - v(amp)*sin(2*pi*{F_TANK:g}*time)
rp tank_p_src tank_p 150
rn tank_n_src tank_n 150

xdut tank_p tank_n vref_amp en amp_ok vdd 0 peakdet
{load_inverter("lok", "amp_ok")}
.options method=trap
.tran 7p {stop}n
.save v(amp) v(tank_p) v(tank_n) v(amp_ok) i(vsup) v(xdut.gatep) v(xdut.gaten) v(xdut.ddet) v(xdut.hold)
.control
set wr_singlescale
set wr_vecnames
run
wrdata peakdet.txt v(amp) v(tank_p) v(tank_n) v(amp_ok) i(vsup) v(xdut.gatep) v(xdut.gaten) v(xdut.ddet) v(xdut.hold)
.endc
.end
"""


def quiet_deck(header, netlist):
    return f"""* peak detector and bias enabled together, no oscillation
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
ven en_src 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.1}n {{vdd}})
ren en_src en 50
{bias_block("en", "{vdd}")}
* the stopped tank sits on vtank through the coil
rp vtank tank_p 150
rn vtank tank_n 150

xdut tank_p tank_n vref_amp en amp_ok vdd 0 peakdet
{load_inverter("lok", "amp_ok")}
.options method=trap
.tran 0.1n {QUIET_STOP_US}u 0 1n
.save v(amp_ok) v(vref_amp) v(vtank)
.control
set wr_singlescale
set wr_vecnames
run
wrdata quiet.txt v(amp_ok) v(vref_amp) v(vtank)
.endc
.end
"""


def vmon_deck(header, netlist, vdd, wide, share):
    low, high = window_levels(vdd, share)
    profile = vctrl_profile(low, high)
    stop = profile[-1][0]
    step = 1 / F_RIPPLE / 16
    return f"""* vctrl window monitor ramp, wide = {wide}
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
ven en_src 0 pwl(0 0 0.5u 0 0.5001u {{vdd}})
ren en_src en 50
vbias_en bias_en 0 {{vdd}}
{bias_block("bias_en", wide * vdd)}
* vctrl with the reference ripple, from the pump node
vramp ramp 0 pwl({pwl(profile, 1e-6)})
bvc vctrl_src 0 v = v(ramp) + {RIPPLE_V:g}*sin(2*pi*{F_RIPPLE:g}*time)
rvc vctrl_src vctrl 200

xdut vctrl vwin_lo vwin_hi en vc_lo vc_hi vdd 0 vmon
{load_inverter("llo", "vc_lo")}
{load_inverter("lhi", "vc_hi")}
.options method=trap
.tran {step:.4g} {stop}u
.save v(ramp) v(vc_lo) v(vc_hi) i(vsup) v(vwin_lo) v(vwin_hi)
.control
set wr_singlescale
set wr_vecnames
run
wrdata vmon.txt v(ramp) v(vc_lo) v(vc_hi) i(vsup) v(vwin_lo) v(vwin_hi)
.endc
.end
"""


def load_deck(header, netlist, bias):
    return f"""* tank load of the peak detector
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vref vref_src 0 {bias["vref_amp"]:.6f}
rref vref_src vref_amp {bias["vref_rout"]:.6g}
vtp tank_p 0 dc {bias["vtank"]:.6f} ac 1
vtn tank_n 0 dc {bias["vtank"]:.6f}
xdut tank_p tank_n vref_amp en amp_ok vdd 0 peakdet
.control
ac lin 1 {F_TANK:g} {F_TANK:g}
let load_ff = abs(imag(i(vtp))) / (2*pi*{F_TANK:g}) * 1e15
print load_ff
.endc
.end
"""


def measure_load(folder, header, netlist, bias):
    log = ngspice.run(load_deck(header, netlist, bias), folder, "load")
    found = re.findall(r"^load_ff\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ngspice.SimulationError("load deck printed no load_ff")
    return float(found[0])


def single_edge(mid, kind, label):
    picked = [t for t, edge in mid if edge == kind]
    if not picked:
        raise ngspice.SimulationError(f"{label}: no {kind} edge")
    return picked[0]


def interpolate(points, scale, at):
    times = np.array([t for t, _ in points]) * scale
    values = np.array([v for _, v in points])
    return float(np.interp(at, times, values))


def inside(time, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise ngspice.SimulationError(f"too few samples between {start:g} and {stop:g} s")
    return window


def echoed(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == name:
            return float(words[1])
    raise ngspice.SimulationError(f"the deck printed no {name}")


def measure_bias(folder, header, netlist):
    log = ngspice.run(bias_deck(header, netlist), folder, "bias")
    bias = {name: echoed(log, name) for name in ("vref_amp", "vtank", "vref_probed")}
    bias["vref_rout"] = (bias["vref_probed"] - bias["vref_amp"]) / 1e-6
    if not 1e3 < bias["vref_rout"] < 1e7:
        raise ngspice.SimulationError(f"vref_amp output resistance of {bias['vref_rout']:g} ohm")
    return bias


def measure_peakdet(folder, header, netlist, vdd, bias):
    ngspice.run(peakdet_deck(header, netlist, bias), folder, "peakdet", expect=["peakdet.txt"])
    followers = ["v(xdut.gatep)", "v(xdut.gaten)", "v(xdut.ddet)", "v(xdut.hold)"]
    wave = ngspice.read_wrdata(folder / "peakdet.txt",
                               ["v(amp)", "v(tank_p)", "v(tank_n)", "v(amp_ok)", "i(vsup)"] + followers)
    time = wave["time"]
    flag = wave["v(amp_ok)"]
    half_diff = (wave["v(tank_p)"] - wave["v(tank_n)"]) / 2
    period = 1 / F_TANK

    figures = {}
    glitches = 0
    for name, kind, key in (("on", "rise", "amp_trip_v"), ("off", "fall", "amp_release_v")):
        start, stop = (x * 1e-9 for x in PEAK_WINDOWS_NS[name])
        mid, count = ngspice.flag_edges(time, flag, vdd, start, stop)
        glitches += max(count - 1, 0)
        at = single_edge(mid, kind, f"amp_ok {name}")
        figures[key] = ngspice.amplitude_at(time, half_diff, at, period)
    figures["amp_run_margin_v"] = RUN_AMPLITUDE_MIN - figures["amp_trip_v"]

    # amp_ok must hold through the run and start swings and the step between them
    held_start = PEAK_WINDOWS_NS["on"][1] * 1e-9
    held_stop = PEAK_WINDOWS_NS["off"][0] * 1e-9
    _, count = ngspice.flag_edges(time, flag, vdd, held_start, held_stop)
    glitches += count
    for name, windows in HELD_WINDOWS_NS.items():
        lowest = min(float(np.min(flag[inside(time, a * 1e-9, b * 1e-9)])) for a, b in windows)
        figures[f"amp_ok_held_{name}"] = 1 if lowest > 0.9 * vdd else 0
    stopped = inside(time, *(x * 1e-9 for x in STOPPED_WINDOW_NS))
    figures["amp_ok_clear_stopped"] = 1 if np.max(flag[stopped]) < 0.1 * vdd else 0

    # en low with a large swing holds amp_ok low and draws no current
    disabled = inside(time, 5e-9, (EN_RISE_NS - 2) * 1e-9)
    figures["amp_ok_disabled_max_v"] = float(np.max(flag[disabled]))
    figures["peakdet_off_na"] = float(abs(np.mean(wave["i(vsup)"][disabled])) * 1e9)

    # largest terminal-pair voltage on the followers, which see the whole swing
    gates = (wave["v(xdut.gatep)"], wave["v(xdut.gaten)"])
    pairs = [wave["v(xdut.ddet)"] - gate for gate in gates] + [wave["v(xdut.hold)"] - gate for gate in gates]
    figures["peakdet_stress_v"] = float(max(np.max(np.abs(pair)) for pair in pairs))

    window = inside(time, *(x * 1e-9 for x in PEAK_POWER_NS))
    figures["peakdet_power_uw"] = float(abs(np.mean(wave["i(vsup)"][window])) * vdd * 1e6)
    figures["vref_amp_v"] = bias["vref_amp"]
    figures["tank_common_mode_v"] = bias["vtank"]
    return figures, glitches


def measure_quiet(folder, header, netlist, vdd):
    ngspice.run(quiet_deck(header, netlist), folder, "quiet", expect=["quiet.txt"])
    wave = ngspice.read_wrdata(folder / "quiet.txt", ["v(amp_ok)", "v(vref_amp)", "v(vtank)"])
    time = wave["time"]
    after = inside(time, EN_RISE_NS * 1e-9, QUIET_STOP_US * 1e-6)
    highest = float(np.max(wave["v(amp_ok)"][after]))
    return {"amp_ok_quiet_max_v": highest,
            "amp_ok_clear_quiet": 1 if highest < 0.1 * vdd else 0}


def measure_vmon(folder, header, netlist, vdd, wide, share, label):
    ngspice.run(vmon_deck(header, netlist, vdd, wide, share), folder, "vmon", expect=["vmon.txt"])
    wave = ngspice.read_wrdata(folder / "vmon.txt",
                               ["v(ramp)", "v(vc_lo)", "v(vc_hi)", "i(vsup)", "v(vwin_lo)", "v(vwin_hi)"])
    time = wave["time"]
    low, high = window_levels(vdd, share)
    profile = vctrl_profile(low, high)

    figures = {}
    glitches = 0
    errors = []
    up = (1.0e-6, 8.2e-6)
    down = (8.6e-6, 15.8e-6)
    steady = inside(time, 4.4e-6, 4.7e-6)
    for flag, level, up_edge, down_edge in (("vc_lo", low, "fall", "rise"), ("vc_hi", high, "rise", "fall")):
        trips = []
        for (start, stop), kind in ((up, up_edge), (down, down_edge)):
            mid, count = ngspice.flag_edges(time, wave[f"v({flag})"], vdd, start, stop)
            glitches += max(count - 1, 0)
            at = single_edge(mid, kind, f"{flag} ({label})")
            trips.append(interpolate(profile, 1e-6, at))
        errors += [abs(trip - level) for trip in trips]
        figures[f"{flag}_trip_{label}_v"] = float(np.mean(trips))
        figures[f"{flag}_hysteresis_{label}_mv"] = abs(trips[1] - trips[0]) * 1e3
        tap = "v(vwin_lo)" if flag == "vc_lo" else "v(vwin_hi)"
        figures[f"{flag}_tap_error_{label}_mv"] = abs(float(np.mean(wave[tap][steady])) - level) * 1e3

    disabled = inside(time, 0.05e-6, 0.45e-6)
    figures[f"vmon_disabled_max_{label}_v"] = float(max(np.max(wave["v(vc_lo)"][disabled]),
                                                        np.max(wave["v(vc_hi)"][disabled])))
    figures[f"vmon_off_{label}_na"] = float(abs(np.mean(wave["i(vsup)"][disabled])) * 1e9)
    figures[f"vmon_power_{label}_uw"] = float(abs(np.mean(wave["i(vsup)"][steady])) * vdd * 1e6)
    figures[f"vmon_error_{label}_mv"] = max(errors) * 1e3
    return figures, glitches


def main():
    header, netlist = (path.resolve() for path in ngspice.signoff_files())
    folder = ngspice.work_dir("build/dev/mon/bench")
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        bias = measure_bias(folder, header, netlist)
        peak, glitches = measure_peakdet(folder, header, netlist, vdd, bias)
        peak.update(measure_quiet(folder, header, netlist, vdd))
        peak["tank_load_ff"] = measure_load(folder, header, netlist, bias)
        window = {}
        for label, (wide, share) in WINDOWS.items():
            figures, count = measure_vmon(folder / label, header, netlist, vdd, wide, share, label)
            window.update(figures)
            glitches += count
    except ngspice.SimulationError as error:
        print(f"monitors: {error}", file=sys.stderr)
        return 1

    window["vmon_error_mv"] = max(window[f"vmon_error_{label}_mv"] for label in WINDOWS)
    figures = {**peak, **window, "flag_glitches": glitches}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
