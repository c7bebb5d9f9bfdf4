#!/usr/bin/env python3
"""Oscillator core with its coil: tuning, Kvco, class-C step, amplitude, power and oxide stress."""

import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from komtra import ngspice, vco  # noqa: E402

# bias levels as shares of vdd (1.3 V, 0.954 V and 1.35 V at 1.8 V)
VB_START = 0.7222
VB_RUN = 0.53
VVAR = 0.75

TARGET_GHZ = 4.8
CODES = list(range(16))

# timing of each transient, ns
KICK = 0.2
START = 15.0
START_LONG = 50.0
RUN_SETTLE = 220.0
VCTRL_SETTLE = 60.0
STAIR_SETTLE = 45.0
DWELL = 8.0
WINDOW = 4.0
EDGE = 0.1


def pwl(points):
    return " ".join(f"{t:.4f}n {v:.4f}" for t, v in points)


def bench_circuit(vdd, segments, start, step):
    """Core, coil and bench sources for SEGMENTS, a list of (time in ns, code, vctrl)."""
    bits = []
    for bit in range(4):
        points = []
        for time, code, _ in segments:
            level = vdd if (code >> bit) & 1 else 0.0
            if not points:
                points.append((0.0, level))
            elif level != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, level)]
        bits.append(f"Vb{bit} b{bit}_src 0 pwl({pwl(points)})\nRb{bit} b{bit}_src b{bit} 1k")
    vctrl = []
    for time, _, level in segments:
        if not vctrl:
            vctrl.append((0.0, level))
        elif level != vctrl[-1][1]:
            vctrl += [(time, vctrl[-1][1]), (time + 1.0, level)]
    if step:
        select = f"Vsel sel_src 0 pwl(0 {vdd} {start:.4f}n {vdd} {start + EDGE:.4f}n 0)"
    else:
        select = f"Vsel sel_src 0 {vdd}"
    return f"""
Vdd vdd 0 {vdd}
Xcoil tank_p tank_n vdd 0 coil
Xdut tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd 0 vco_core

* buffer and peak detector inputs, estimated 40 fF a side
cw_load_p tank_p 0 40f
cw_load_n tank_n 0 40f

* bias block outputs: about 20 kohm from its res_high_po string, 1 pF of decoupling
Vbs vbs_src 0 {VB_START * vdd:.4f}
Rbs vbs_src vb_start 20k
Cbs vb_start 0 1p
Vbr vbr_src 0 {VB_RUN * vdd:.4f}
Rbr vbr_src vb_run 20k
Cbr vb_run 0 1p
Vvv vvar_src 0 {VVAR * vdd:.4f}
Rvv vvar_src vvar 20k
Cvv vvar 0 1p

* loop filter node: C1 held at vctrl behind R, C2 at the node
Vvc vc_src 0 pwl({pwl(vctrl)})
Rvc vc_src vctrl 5.3k
Cvc vctrl 0 2.4p

* control inputs from logic, 1 kohm and 100 ps edges
Ven en_src 0 {vdd}
Ren en_src en 1k
{select}
Rsel sel_src sel_start 1k
{chr(10).join(bits)}

* start-up kick, about 1 mV across the tank
Ikick tank_n tank_p pwl(0 0 {KICK}n 0 {KICK + 0.1}n 4u {KICK + 0.2}n 0)
"""


def plan(steps, start, step, start_window):
    """Segments (time, code, vctrl) and windows (code, vctrl, t0, t1, mode) of one transient.

    STEPS lists (code, vctrl, settle in ns). The first settles from the end of the start phase.
    """
    segments, windows = [], []
    if start_window:
        windows.append((steps[0][0], steps[0][1], start - WINDOW, start, "start"))
    time = start
    for index, (code, vctrl, settle) in enumerate(steps):
        segments.append((0.0 if index == 0 else time, code, vctrl))
        time += settle
        windows.append((code, vctrl, time - WINDOW, time, "run" if step else "boost"))
    return segments, windows, time


def pair_names(devices):
    """Unique node pairs across the 1.8 V devices, as top-level vector names."""
    ports = {"tank_p", "tank_n", "vctrl", "vb_start", "vb_run", "vvar", "sel_start", "en",
             "b0", "b1", "b2", "b3", "vdd"}

    def vector(net):
        if net == "vss":
            return None
        return f"v({net})" if net in ports else f"v(xdut.{net})"

    pairs = set()
    for _, nets in devices:
        for i in range(4):
            for j in range(i + 1, 4):
                if nets[i] != nets[j]:
                    pairs.add(tuple(sorted((nets[i], nets[j]))))
    return [(vector(a), vector(b)) for a, b in sorted(pairs)]


def run_transient(folder, name, header, netlist, vdd, steps, start, step, start_window, pairs, tstep):
    segments, windows, stop = plan(steps, start, step, start_window)
    stress = []
    for k, (a, b) in enumerate(pairs):
        expression = "-".join(node for node in (a, b) if node is not None)
        stress.append(f"let pair{k} = abs({expression})")
        for w, (_, _, t0, t1, _) in enumerate(windows):
            stress.append(f"meas tran st_{k}_{w} max pair{k} from={t0:.4f}n to={t1:.4f}n")
    deck = f"""* vco bench {name}
.include {header}
.include {netlist}
.include {ROOT / 'models' / 'coil.spice'}
{bench_circuit(vdd, segments, start, step)}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {tstep:.4g} {stop:.4f}n 0 {tstep:.4g}
wrdata {name}.dat v(tank_p) v(tank_n) i(Vdd)
{chr(10).join(stress)}
.endc
.end
"""
    log = ngspice.run(deck, folder, name, expect=[f"{name}.dat"])
    wave = ngspice.read_wrdata(folder / f"{name}.dat", ["v(tank_p)", "v(tank_n)", "i(Vdd)"])
    peak_stress = stress_from_log(log, len(pairs), len(windows))

    results = []
    for code, vctrl, t0, t1, mode in windows:
        inside = (wave["time"] >= t0 * 1e-9) & (wave["time"] <= t1 * 1e-9)
        time = wave["time"][inside]
        tank_p = wave["v(tank_p)"][inside]
        swing = vco.single_ended_peak(tank_p)
        if swing < 0.1:
            raise ngspice.SimulationError(f"{name}: code {code} has no oscillation ({swing:.3f} V) in {mode} mode")
        freq = ngspice.frequency(time, tank_p - wave["v(tank_n)"][inside], 0.0)
        power = -vdd * float(np.mean(wave["i(Vdd)"][inside]))
        results.append(dict(code=code, vctrl=vctrl, mode=mode, freq=freq, amplitude=swing, power=power))
    return results, peak_stress


def stress_from_log(log, count, windows):
    values = dict(re.findall(r"^(st_\d+_\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    expected = count * windows
    if len(values) != expected:
        raise ngspice.SimulationError(f"read {len(values)} of {expected} stress measures")
    return max(float(value) for value in values.values())


def main():
    header, netlist = ngspice.signoff_files()
    folder = ngspice.work_dir("build/dev/vco/bench")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    vmid = vdd / 2
    width = vdd - 0.9
    low, high = vmid - width / 2, vmid + width / 2
    spacing = width / 8
    grid = [vmid + spacing * j for j in range(-4, 5)]
    tstep = 1 / (50 * 5.45e9)

    devices = vco.thin_oxide_devices(netlist.read_text(), "vco_core")
    pairs = pair_names(devices)
    stress = []

    # every band at the low end, vmid and the high end of the window, after one class-C step
    sweep = [(code, low, RUN_SETTLE if code == 0 else DWELL) for code in CODES]
    sweep += [(code, vmid, VCTRL_SETTLE if code == 15 else DWELL) for code in reversed(CODES)]
    sweep += [(code, high, VCTRL_SETTLE if code == 0 else DWELL) for code in CODES]
    points, peak = run_transient(folder, "bands", header, netlist, vdd, sweep, START, True, False, pairs, tstep)
    stress.append(peak)

    curves = {}
    for code in CODES:
        chosen = sorted((p["vctrl"], p["freq"]) for p in points if p["code"] == code)
        curves[code] = ([v for v, _ in chosen], [f / 1e9 for _, f in chosen])
    ranges = {code: (min(curves[code][1]), max(curves[code][1])) for code in CODES}
    band, _ = vco.locked_band(curves, TARGET_GHZ, vmid)

    # locked band: settled start, class-C step at vmid, then a vctrl staircase over the inner grid.
    # The staircase climbs from the low end in equal steps so that every point lags its varactor
    # gates by the same amount.
    stair = [(band, vmid, RUN_SETTLE), (band, low, VCTRL_SETTLE)]
    stair += [(band, vctrl, STAIR_SETTLE) for vctrl in grid[1:8]]
    locked, peak = run_transient(folder, "locked", header, netlist, vdd, stair, START_LONG, True, True, pairs, tstep)
    stress.append(peak)
    start_point = locked[0]
    run_point = locked[1]
    staircase = locked[3:]

    # boost mode at the low window end, where the varactors see most, and at both bank ends
    _, peak = run_transient(folder, "boost", header, netlist, vdd,
                            [(0, low, 20.0), (band, low, 10.0), (15, low, 10.0)],
                            START, False, False, pairs, tstep)
    stress.append(peak)

    ends = [p for p in points if p["code"] == band and not np.isclose(p["vctrl"], vmid)]
    fine = sorted((p["vctrl"], p["freq"] / 1e9) for p in staircase)
    gain, spread = vco.kvco([v for v, _ in fine], [f for _, f in fine], vmid, 0.35 * width)
    locked_run = sorted(fine + [(p["vctrl"], p["freq"] / 1e9) for p in ends])
    lock_v = [v for v, _ in locked_run]
    lock_f = [f for _, f in locked_run]
    vctrl_lock = vco.crossing_vctrl(lock_v, lock_f, TARGET_GHZ)
    if vctrl_lock is None:
        raise vco.MeasurementError(f"band {band} does not pass {TARGET_GHZ} GHz on the fine grid")

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "vctrl_v", "freq_ghz"])
        rows = {(p["code"], round(p["vctrl"], 6)): p["freq"] for p in points + staircase}
        for (code, vctrl), freq in sorted(rows.items()):
            writer.writerow([corner, code, f"{vctrl:.4f}", f"{freq / 1e9:.5f}"])

    at_mid = {p["code"]: p["freq"] for p in points if np.isclose(p["vctrl"], vmid)}
    steps = [100 * (at_mid[code] - at_mid[code + 1]) / at_mid[code] for code in CODES[:-1]]

    figures = [
        ("fmin_ghz", min(r[0] for r in ranges.values())),
        ("fmax_ghz", max(r[1] for r in ranges.values())),
        ("overlap_pct", vco.band_overlap_pct(ranges)),
        ("peak_thin_oxide_v", max(stress)),
        ("kvco_mhz_per_v", gain * 1e3),
        ("kvco_spread_pct", spread),
        ("classc_shift_pct", abs(100 * (run_point["freq"] - start_point["freq"]) / start_point["freq"])),
        ("amplitude_run_v", run_point["amplitude"]),
        ("amplitude_boost_v", start_point["amplitude"]),
        ("core_power_mw", run_point["power"] * 1e3),
        ("boost_power_mw", start_point["power"] * 1e3),
        ("locked_band", band),
        ("vctrl_lock_v", vctrl_lock),
        ("fine_range_pct", 100 * (ranges[band][1] - ranges[band][0]) / (at_mid[band] / 1e9)),
        ("band_step_max_pct", max(steps)),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, vco.MeasurementError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
