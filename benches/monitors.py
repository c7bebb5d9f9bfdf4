#!/usr/bin/env python3
"""Testbench for the tank peak detector and the vctrl window monitor."""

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

# Tank amplitude profile (ns, single-ended peak in V). The first 30 ns run with en low
# at a large swing, the slow parts of the ramp (0.4 V/us) pass through both thresholds,
# and 1.0 V stands for the start bias. The hold node needs the 50 ns dwell at 0.22 V to
# come down from the start-bias swing before the falling threshold is measured.
AMPLITUDE = [(0, 0.45), (30, 0.45), (31, 0.10), (120, 0.10), (150, 0.20), (450, 0.32),
             (480, 1.00), (520, 1.00), (550, 0.22), (600, 0.22), (900, 0.10), (920, 0.05), (930, 0.05)]
EN_RISE_NS = 30
PEAK_WINDOWS_NS = {"on": (130, 540), "off": (540, 930)}
PEAK_POWER_NS = (100, 120)


def window_levels(vdd):
    vmid = vdd / 2
    return vmid - 0.35 * (vdd - 0.9), vmid + 0.35 * (vdd - 0.9)


def vctrl_profile(vdd):
    """Ramp (us, V) across the window, slow within 40 mV of each level."""
    low, high = window_levels(vdd)
    span = 0.04
    return [(0, 0.40), (1.0, 0.40), (1.5, low - span), (5.5, low + span), (6.0, high - span),
            (10.0, high + span), (10.5, 1.45), (11.0, 1.45), (11.5, high + span), (15.5, high - span),
            (16.0, low + span), (20.0, low - span), (20.5, 0.40), (21.0, 0.40)]


def pwl(points, time_scale):
    return " ".join(f"{t * time_scale:.6g} {v:.6g}" for t, v in points)


def load_inverter(name, node):
    """Minimum kit inverter and 10 fF of wire, standing in for the logic input."""
    return (f"X{name}p {name}_y {node} vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
            f"ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n"
            f"X{name}n {name}_y {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
            f"ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
            f"c{name} {node} 0 10f\n")


def peakdet_deck(header, netlist):
    stop = AMPLITUDE[-1][0]
    return f"""* peak detector amplitude ramp
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
ven en_src 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.1}n {{vdd}})
ren en_src en 50

* vref_amp as the bias divider gives it, about 100 kohm
vref vref_src 0 {{0.4*vdd}}
rref vref_src vref_amp 100k
cref vref_amp 0 50f

* differential tank drive around vdd, 150 ohm a side
vamp amp 0 pwl({pwl(AMPLITUDE, 1e-9)})
bp tank_p_src 0 v = {{vdd}} + v(amp)*sin(2*pi*{F_TANK:g}*time)
bn tank_n_src 0 v = {{vdd}} - v(amp)*sin(2*pi*{F_TANK:g}*time)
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


def vmon_deck(header, netlist, vdd):
    low, high = window_levels(vdd)
    profile = vctrl_profile(vdd)
    stop = profile[-1][0]
    step = 1 / F_RIPPLE / 25
    return f"""* vctrl window monitor ramp
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
ven en_src 0 pwl(0 0 0.5u 0 0.5001u {{vdd}})
ren en_src en 50

* window levels behind the bias divider's impedance
vlo vwin_lo_src 0 {low:.6f}
vhi vwin_hi_src 0 {high:.6f}
rlo vwin_lo_src vwin_lo 100k
rhi vwin_hi_src vwin_hi 100k
clo vwin_lo 0 50f
chi vwin_hi 0 50f

* vctrl with the reference ripple, from the pump node
vramp ramp 0 pwl({pwl(profile, 1e-6)})
bvc vctrl_src 0 v = v(ramp) + {RIPPLE_V:g}*sin(2*pi*{F_RIPPLE:g}*time)
rvc vctrl_src vctrl 200

xdut vctrl vwin_lo vwin_hi en vc_lo vc_hi vdd 0 vmon
{load_inverter("llo", "vc_lo")}
{load_inverter("lhi", "vc_hi")}
.options method=trap
.tran {step:.4g} {stop}u
.save v(ramp) v(vc_lo) v(vc_hi) i(vsup)
.control
set wr_singlescale
set wr_vecnames
run
wrdata vmon.txt v(ramp) v(vc_lo) v(vc_hi) i(vsup)
.endc
.end
"""


def load_deck(header, netlist):
    return f"""* tank load of the peak detector
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vref vref_src 0 {{0.4*vdd}}
rref vref_src vref_amp 100k
vtp tank_p 0 dc {{vdd}} ac 1
vtn tank_n 0 dc {{vdd}}
xdut tank_p tank_n vref_amp en amp_ok vdd 0 peakdet
.control
ac lin 1 {F_TANK:g} {F_TANK:g}
let load_ff = abs(imag(i(vtp))) / (2*pi*{F_TANK:g}) * 1e15
print load_ff
.endc
.end
"""


def measure_load(folder, header, netlist):
    log = ngspice.run(load_deck(header, netlist), folder, "load")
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


def measure_peakdet(folder, header, netlist, vdd):
    ngspice.run(peakdet_deck(header, netlist), folder, "peakdet", expect=["peakdet.txt"])
    followers = ["v(xdut.gatep)", "v(xdut.gaten)", "v(xdut.ddet)", "v(xdut.hold)"]
    wave = ngspice.read_wrdata(folder / "peakdet.txt",
                               ["v(amp)", "v(tank_p)", "v(tank_n)", "v(amp_ok)", "i(vsup)"] + followers)
    time = wave["time"]
    flag = wave["v(amp_ok)"]
    half_diff = (wave["v(tank_p)"] - wave["v(tank_n)"]) / 2
    period = 1 / F_TANK

    figures = {}
    glitches = 0
    for name, kind in (("on", "rise"), ("off", "fall")):
        start, stop = (x * 1e-9 for x in PEAK_WINDOWS_NS[name])
        mid, count = ngspice.flag_edges(time, flag, vdd, start, stop)
        glitches += max(count - 1, 0)
        at = single_edge(mid, kind, f"amp_ok {name}")
        figures[f"amp_{name}_v"] = ngspice.amplitude_at(time, half_diff, at, period)

    # en low with a large swing holds amp_ok low and draws no current
    disabled = (time > 5e-9) & (time < (EN_RISE_NS - 2) * 1e-9)
    figures["amp_ok_disabled_max_v"] = float(np.max(flag[disabled]))
    figures["peakdet_off_na"] = float(abs(np.mean(wave["i(vsup)"][disabled])) * 1e9)

    # largest terminal-pair voltage on the followers, which see the whole swing
    gates = (wave["v(xdut.gatep)"], wave["v(xdut.gaten)"])
    pairs = [wave["v(xdut.ddet)"] - gate for gate in gates] + [wave["v(xdut.hold)"] - gate for gate in gates]
    figures["peakdet_stress_v"] = float(max(np.max(np.abs(pair)) for pair in pairs))

    start, stop = (x * 1e-9 for x in PEAK_POWER_NS)
    window = (time >= start) & (time <= stop)
    figures["peakdet_power_uw"] = float(abs(np.mean(wave["i(vsup)"][window])) * vdd * 1e6)
    return figures, glitches


def measure_vmon(folder, header, netlist, vdd):
    ngspice.run(vmon_deck(header, netlist, vdd), folder, "vmon", expect=["vmon.txt"])
    wave = ngspice.read_wrdata(folder / "vmon.txt", ["v(ramp)", "v(vc_lo)", "v(vc_hi)", "i(vsup)"])
    time = wave["time"]
    low, high = window_levels(vdd)
    profile = vctrl_profile(vdd)

    figures = {}
    glitches = 0
    errors = []
    up = (1.0e-6, 10.5e-6)
    down = (11.0e-6, 20.5e-6)
    for flag, level, up_edge, down_edge in (("vc_lo", low, "fall", "rise"), ("vc_hi", high, "rise", "fall")):
        trips = []
        for (start, stop), kind in ((up, up_edge), (down, down_edge)):
            mid, count = ngspice.flag_edges(time, wave[f"v({flag})"], vdd, start, stop)
            glitches += max(count - 1, 0)
            at = single_edge(mid, kind, flag)
            trips.append(interpolate(profile, 1e-6, at))
        errors += [abs(trip - level) for trip in trips]
        figures[f"{flag}_trip_v"] = float(np.mean(trips))
        figures[f"{flag}_hysteresis_mv"] = abs(trips[1] - trips[0]) * 1e3

    disabled = (time > 0.05e-6) & (time < 0.45e-6)
    figures["vmon_disabled_max_v"] = float(max(np.max(wave["v(vc_lo)"][disabled]), np.max(wave["v(vc_hi)"][disabled])))
    figures["vmon_off_na"] = float(abs(np.mean(wave["i(vsup)"][disabled])) * 1e9)

    # supply power with vctrl inside the window
    window = (time >= 5.6e-6) & (time <= 5.9e-6)
    figures["power_uw"] = float(abs(np.mean(wave["i(vsup)"][window])) * vdd * 1e6)
    figures["vmon_error_mv"] = max(errors) * 1e3
    return figures, glitches


def main():
    header, netlist = (path.resolve() for path in ngspice.signoff_files())
    folder = ngspice.work_dir("build/dev/mon/bench")
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        peak, peak_glitches = measure_peakdet(folder, header, netlist, vdd)
        window, window_glitches = measure_vmon(folder, header, netlist, vdd)
        peak["tank_load_ff"] = measure_load(folder, header, netlist)
    except ngspice.SimulationError as error:
        print(f"monitors: {error}", file=sys.stderr)
        return 1

    figures = {**peak, **window, "flag_glitches": peak_glitches + window_glitches}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
