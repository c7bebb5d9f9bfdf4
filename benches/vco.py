#!/usr/bin/env python3
"""Oscillator core with its coil, bias, buffer and detector: tuning, Kvco, class-C step, power and stress."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from komtra import ngspice, vco  # noqa: E402
from komtra.netlist import NetlistError, parse_netlist, read_netlist  # noqa: E402
from komtra.waveform import cycle_frequencies  # noqa: E402

TARGET_GHZ = 4.8
CODES = list(range(16))
REPLICA = "xmrep"

# timing of each transient, ns
KICK = 0.2
FIRST_START = 20.0
BAND_START = 6.0
BAND_RUN = 24.0
FIRST_RUN = 80.0
BAND_HIGH = 16.0
START_LONG = 20.0
RUN_SETTLE = 150.0
STAIR_SETTLE = 12.0
WINDOW = 3.0
EDGE = 0.1

# A band counts as running when its swing at the end of its run is at least this, and has fallen
# by no more than the share below over the last 10 ns. A core that cannot hold below threshold
# decays for tens of ns before it collapses, so the trend matters as much as the level.
RUNNING_V = 0.2
RUNNING_DROP = 0.02

# class-C settling: per-cycle frequency averaged over 16 cycles, held within 0.1%
SETTLE_CYCLES = 16
SETTLE_TOLERANCE = 1e-3


def pwl(points):
    return " ".join(f"{t:.4f}n {v:.4f}" for t, v in points)


def steps_to_pwl(changes, edge):
    """PWL points of a level that takes each (time in ns, level) of CHANGES in turn."""
    points = []
    for time, level in changes:
        if not points:
            points.append((0.0, level))
        elif level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return points


def bench_circuit(vdd, codes, select, vctrl, kicks):
    """Core, coil, bias, buffer with its first divider and detector, and the bench sources.

    CODES, SELECT and VCTRL list (time in ns, level) changes. KICKS lists times of start kicks.
    """
    bits = []
    for bit in range(4):
        changes = [(time, vdd if (code >> bit) & 1 else 0.0) for time, code in codes]
        bits.append(f"Vb{bit} b{bit}_src 0 pwl({pwl(steps_to_pwl(changes, EDGE))})\nRb{bit} b{bit}_src b{bit} 1k")
    kick = "\n".join(f"Ikick{k} tank_n tank_p pwl(0 0 {t:.4f}n 0 {t + 0.1:.4f}n 40u {t + 0.2:.4f}n 0)"
                     for k, t in enumerate(kicks))
    return f"""
Vdd vdd 0 {vdd}
Xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias
Vct vtank ct 0
Xcoil tank_p tank_n ct 0 coil
Xdut tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd 0 vco_core

* tank loads: buffer with the first divider stage, and the peak detector
Xbuf tank_p tank_n icml_ref en lo vdd 0 cml2cmos
Xdiv lo q vdd 0 tspc_div2_fast
* second divider stage, about 3 fF of clock gate and 20 um of wire
cw_q q 0 5f
* LO port, 60 um of wire to its next stage
cw_port lo 0 6f
Xpeak tank_p tank_n vref_amp en amp_ok vdd 0 peakdet
* amp_ok to the logic input, one gate
cw_amp amp_ok 0 2f

* pump reference diode, two units of the pump's own
XMicp icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* vctrl from a stiff bench source with C2 at the node, so that a step settles within the
* varactor gates' own 5 ns instead of the loop filter's 13 ns
Vvc vc_src 0 pwl({pwl(steps_to_pwl(vctrl, 0.5))})
Rvc vc_src vctrl 100
Cvc vctrl 0 2.4p

* control inputs from logic, 1 kohm and 100 ps edges
Ven en_src 0 {vdd}
Ren en_src en 1k
Vwide wide_src 0 0
Rwide wide_src wide 1k
Vsel sel_src 0 pwl({pwl(steps_to_pwl(select, EDGE))})
Rsel sel_src sel_start 1k
{chr(10).join(bits)}

* start-up kicks, about 1 mV across the tank
{kick}
"""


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


def run_transient(folder, name, header, netlist, vdd, plan, pairs, tstep):
    """Run one transient and return its waveforms and the stress in each mode.

    PLAN holds the level changes (codes, select, vctrl, kicks) and the stop time in ns. The stress
    is the largest voltage across any terminal pair of a 1.8 V device of the core, taken in run
    mode (sel_start low) and in boost (sel_start high), after the first 2 ns.
    """
    stress = [f"let run_mode = v(sel_start) lt {vdd / 2:.4f}", "let boost_mode = 1 - run_mode"]
    for k, (a, b) in enumerate(pairs):
        expression = "-".join(node for node in (a, b) if node is not None)
        stress.append(f"let pair{k} = abs({expression})")
        for mode in ("run", "boost"):
            stress.append(f"let {mode}{k} = pair{k} * {mode}_mode")
            stress.append(f"meas tran st_{mode}_{k} max {mode}{k} from=2n to={plan['stop']:.4f}n")
    vectors = "v(tank_p) v(tank_n) v(vtank) i(Vct) v(vb_run) v(sel_start)"
    nodes = sorted({node for pair in pairs for node in pair if node} | set(vectors.split()))
    deck = f"""* vco bench {name}
.include {header}
.include {netlist}
.include {ROOT / 'models' / 'coil.spice'}
{bench_circuit(vdd, plan['codes'], plan['select'], plan['vctrl'], plan['kicks'])}
.options klu method=trap
.control
set wr_singlescale
set wr_vecnames
save {' '.join(nodes)}
tran {tstep:.4g} {plan['stop']:.4f}n 0 {tstep:.4g}
wrdata {name}.dat {vectors}
{chr(10).join(stress)}
.endc
.end
"""
    log = ngspice.run(deck, folder, name, expect=[f"{name}.dat"])
    wave = ngspice.read_wrdata(folder / f"{name}.dat", vectors.split())
    selected = wave["v(sel_start)"][wave["time"] >= 2e-9]
    modes = [mode for mode, present in (("run", np.any(selected < vdd / 2)), ("boost", np.any(selected >= vdd / 2)))
             if present]
    peaks = stress_from_log(log, len(pairs), modes)
    with open(folder / "stress.txt", "a") as handle:
        for mode, (value, index) in peaks.items():
            handle.write(f"{name} {mode} {value:.4f} {' - '.join(str(node) for node in pairs[index])}\n")
    return wave, {mode: value for mode, (value, _) in peaks.items()}


def stress_from_log(log, count, modes):
    """Largest stress measure of each mode that the run visited, and the index of its pair."""
    values = dict(re.findall(r"^st_(\w+?_\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    peaks = {}
    for mode in modes:
        found = [float(values[f"{mode}_{k}"]) for k in range(count) if f"{mode}_{k}" in values]
        if len(found) != count:
            raise ngspice.SimulationError(f"read {len(found)} of {count} stress measures in {mode} mode")
        peaks[mode] = (max(found), int(np.argmax(found)))
    return peaks


def window(wave, t0, t1):
    inside = (wave["time"] >= t0 * 1e-9) & (wave["time"] <= t1 * 1e-9)
    if np.count_nonzero(inside) < 20:
        raise ngspice.SimulationError(f"too few samples between {t0} and {t1} ns")
    return {key: value[inside] for key, value in wave.items()}


def measure(wave, t0, t1):
    """Frequency, single-ended swing and power from vtank over one window."""
    part = window(wave, t0, t1)
    swing = vco.single_ended_peak(part["v(tank_p)"])
    if swing < 0.05:
        return dict(freq=None, amplitude=swing, power=vco.supply_power(part["v(vtank)"], part["i(Vct)"]))
    freq = ngspice.frequency(part["time"], part["v(tank_p)"] - part["v(tank_n)"], 0.0)
    return dict(freq=freq, amplitude=swing, power=vco.supply_power(part["v(vtank)"], part["i(Vct)"]))


def band_plan(vdd, low, high, plan_codes=CODES):
    """Each band of PLAN_CODES set and started at the start bias, stepped to the run bias at the
    low window end, then moved to the high end."""
    codes, select, vctrl, kicks, windows = [], [], [], [], []
    time = 0.0
    for code in plan_codes:
        select.append((time, vdd))
        vctrl.append((time, low))
        codes.append((time + 1.0, code))
        kicks.append(time + 1.0 + KICK)
        # The first band also waits out vtank's settling after the swing builds from rest, and
        # the first class-C step moves the gates by the whole start-to-run step, so its run is
        # longer too. Later bands start from a running core for only a few ns.
        time += FIRST_START if code == plan_codes[0] else BAND_START
        select.append((time, 0.0))
        time += FIRST_RUN if code == plan_codes[0] else BAND_RUN
        windows.append((code, "low", time))
        vctrl.append((time, high))
        time += BAND_HIGH
        windows.append((code, "high", time))
    return dict(codes=codes, select=select, vctrl=vctrl, kicks=kicks, stop=time, windows=windows)


def run_bands(folder, header, netlist, vdd, low, high, pairs, tstep, plan_codes=CODES):
    plan = band_plan(vdd, low, high, plan_codes)
    wave, stress = run_transient(folder, "bands", header, netlist, vdd, plan, pairs, tstep)
    bands = {code: {} for code in plan_codes}
    for code, end, stop in plan["windows"]:
        late = measure(wave, stop - WINDOW, stop)
        early = measure(wave, stop - 10.0 - WINDOW, stop - 10.0)
        running = vco.keeps_running(early["amplitude"], late["amplitude"], RUNNING_V, RUNNING_DROP)
        bands[code][end] = dict(late, running=running)
    return bands, stress


def replica_margin(folder, header, netlist, vdd):
    """Replica's own threshold, vb_run and vtank at the operating point in run mode."""
    replica = read_netlist(netlist).subcircuit("bias").instance(REPLICA)
    model = replica.model.lower()
    if not model.startswith("sky130_fd_pr__"):
        raise vco.MeasurementError(f"{REPLICA} in bias is not a kit device ({replica.model})")
    vth = f"@m.xbias.{REPLICA}.m{model}[vth]"
    plan = dict(codes=[(0.0, 8)], select=[(0.0, 0.0)], vctrl=[(0.0, vdd / 2)], kicks=[])
    deck = f"""* vco bench replica
.include {header}
.include {netlist}
.include {ROOT / 'models' / 'coil.spice'}
{bench_circuit(vdd, plan['codes'], plan['select'], plan['vctrl'], plan['kicks'])}
.control
op
print {vth} v(vb_run) v(vb_start) v(vtank)
.endc
.end
"""
    log = ngspice.run(deck, folder, "replica")
    values = {}
    for key, label in ((re.escape(vth), "vth"), (r"v\(vb_run\)", "vb_run"), (r"v\(vb_start\)", "vb_start"),
                       (r"v\(vtank\)", "vtank")):
        found = re.findall(rf"^{key}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ngspice.SimulationError(f"replica deck printed {len(found)} values of {label}")
        values[label] = float(found[0])
    return values


def bench_netlist(folder, netlist, blocks):
    """The cells' netlist, with BLOCKS added from their schematics in analog/.

    The drawn core's own configuration lists the core alone, and the bias, buffer, first divider
    and detector around it are its bench's surroundings, judged in the configuration of the whole
    loop. Each must be missing from the netlist signoff gives, so that no block is read twice.
    """
    if not blocks:
        return netlist
    text = netlist.read_text()
    cells = parse_netlist(text, str(netlist))
    if not cells.has("vco_core"):
        raise ngspice.SimulationError(f"{netlist} holds no vco_core")
    parts = [text]
    for block in blocks:
        if cells.has(block):
            raise ngspice.SimulationError(f"{block} is in {netlist} and is asked for from its schematic too")
        path = ROOT / "analog" / f"{block}.spice"
        if not path.is_file():
            raise ngspice.SimulationError(f"no schematic {path}")
        parts.append(path.read_text())
    combined = folder / "bench_cells.spice"
    combined.write_text("\n".join(parts))
    return combined


def top_band(folder, header, netlist, vdd, low, high, pairs, tstep):
    """Top of the tuning range: code 0, which holds no bank capacitor, at both window ends in run mode."""
    bands, _ = run_bands(folder, header, netlist, vdd, low, high, pairs, tstep, plan_codes=[0])
    running = all(bands[0][end]["running"] for end in ("low", "high"))
    print(f"top_band_running = {int(running)}")
    if not running:
        print("note: code 0 stops in run mode, so fmax_ghz is not printed")
        return
    print(f"fmax_ghz = {max(bands[0][end]['freq'] for end in ('low', 'high')) / 1e9:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top-band", action="store_true",
                        help="measure only the top of the tuning range (code 0 in run mode)")
    parser.add_argument("--schematic-blocks", default="",
                        help="blocks around the core to read from analog/, with commas between them")
    options = parser.parse_args()

    header, signoff_netlist = ngspice.signoff_files()
    folder = ngspice.work_dir("build/dev/vco/bench")
    blocks = [block for block in options.schematic_blocks.split(",") if block]
    netlist = bench_netlist(folder, signoff_netlist, blocks)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    vmid = vdd / 2
    width = vdd - 0.9
    low, high = vmid - width / 2, vmid + width / 2
    spacing = width / 8
    grid = [vmid + spacing * j for j in range(-4, 5)]
    tstep = 1 / (50 * 5.45e9)

    devices = vco.thin_oxide_devices(read_netlist(signoff_netlist), "vco_core")
    pairs = pair_names(devices)
    stress = {"run": [], "boost": []}
    (folder / "stress.txt").unlink(missing_ok=True)

    if options.top_band:
        top_band(folder, header, netlist, vdd, low, high, pairs, tstep)
        return

    bias = replica_margin(folder, header, netlist, vdd)
    print(f"run_bias_margin_mv = {1e3 * (bias['vth'] - bias['vb_run']):.6g}")
    print(f"vtank_v = {bias['vtank']:.6g}")

    # every band started at the start bias, then stepped to class-C, at both window ends
    bands, peak = run_bands(folder, header, netlist, vdd, low, high, pairs, tstep)
    for mode, value in peak.items():
        stress[mode].append(value)
    running = [code for code in CODES if all(bands[code][end]["running"] for end in ("low", "high"))]
    print(f"bands_running = {len(running)}")
    stopped = [code for code in CODES if code not in running]
    if stopped:
        # The count is the figure of the running-bands rows; the rest of the bench needs every
        # band, so it prints nothing more, and each row it would have fed reads no value.
        print(f"note: bands {stopped} stop in run mode, so the tuning, Kvco and class-C figures "
              f"cannot be measured and are not printed")
        return

    curves = {code: ([low, high], [bands[code]["low"]["freq"] / 1e9, bands[code]["high"]["freq"] / 1e9])
              for code in CODES}
    ranges = {code: tuple(sorted(curves[code][1])) for code in CODES}
    band, _ = vco.locked_band(curves, TARGET_GHZ, vmid)

    # locked band: settled start at vmid, class-C step, then a vctrl staircase over the grid
    step_at = START_LONG
    settled = step_at + RUN_SETTLE
    changes = [(0.0, vmid), (settled, grid[0])]
    windows = [("start", step_at - WINDOW, step_at), ("run", settled - WINDOW, settled)]
    time = settled + STAIR_SETTLE
    windows.append((grid[0], time - WINDOW, time))
    for vctrl in grid[1:]:
        changes.append((time, vctrl))
        time += STAIR_SETTLE
        windows.append((vctrl, time - WINDOW, time))
    plan = dict(codes=[(0.0, band)], select=[(0.0, vdd), (step_at, 0.0)], vctrl=changes, kicks=[KICK], stop=time)
    wave, peak = run_transient(folder, "locked", header, netlist, vdd, plan, pairs, tstep)
    for mode, value in peak.items():
        stress[mode].append(value)
    start_point = measure(wave, step_at - WINDOW, step_at)
    run_point = measure(wave, settled - WINDOW, settled)
    staircase = [(v, measure(wave, t0, t1)) for v, t0, t1 in windows[2:]]
    if start_point["freq"] is None or run_point["freq"] is None or any(p["freq"] is None for _, p in staircase):
        raise vco.MeasurementError(f"band {band} does not keep running through the locked-band run")

    # Settling is taken to the frequency at the end of the record, and the drift over its last
    # 20 ns is printed beside it, so that a record too short for the bias is seen as such.
    part = window(wave, step_at, settled)
    times, freqs = cycle_frequencies(part["time"], part["v(tank_p)"] - part["v(tank_n)"], SETTLE_CYCLES)
    settle = ngspice.settle_time(times, freqs, times[0], SETTLE_TOLERANCE, hold=0.0) + times[0] - step_at * 1e-9
    tail = freqs[times >= times[-1] - 20e-9]
    drift = 100 * abs(tail[-1] - tail[0]) / tail[-1]

    # boost: start bias held, at the low window end where the varactors see most
    boost_plan = dict(codes=[(0.0, 0), (12.0, band), (20.0, 15)], select=[(0.0, vdd)], vctrl=[(0.0, low)],
                      kicks=[KICK], stop=28.0)
    _, peak = run_transient(folder, "boost", header, netlist, vdd, boost_plan, pairs, tstep)
    stress["boost"].append(peak["boost"])

    fine = [(v, p["freq"] / 1e9) for v, p in staircase]
    gain, spread = vco.kvco([v for v, _ in fine], [f for _, f in fine], vmid, 0.35 * width)
    vctrl_lock = vco.crossing_vctrl([v for v, _ in fine], [f for _, f in fine], TARGET_GHZ)
    if vctrl_lock is None:
        raise vco.MeasurementError(f"band {band} does not pass {TARGET_GHZ} GHz on the fine grid in run mode")

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "vctrl_v", "freq_ghz"])
        rows = {(code, round(vctrl, 6)): freq for code in CODES for vctrl, freq in zip(*curves[code])}
        rows.update({(band, round(v, 6)): f for v, f in fine})
        for (code, vctrl), freq in sorted(rows.items()):
            writer.writerow([corner, code, f"{vctrl:.4f}", f"{freq:.5f}"])

    at_low = {code: bands[code]["low"]["freq"] for code in CODES}
    steps = [100 * (at_low[code] - at_low[code + 1]) / at_low[code] for code in CODES[:-1]]

    figures = [
        ("fmin_ghz", min(r[0] for r in ranges.values())),
        ("fmax_ghz", max(r[1] for r in ranges.values())),
        ("overlap_pct", vco.band_overlap_pct(ranges)),
        ("peak_thin_oxide_v", max(stress["run"] + stress["boost"])),
        ("peak_thin_oxide_run_v", max(stress["run"])),
        ("peak_thin_oxide_boost_v", max(stress["boost"])),
        ("kvco_mhz_per_v", gain * 1e3),
        ("kvco_spread_pct", spread),
        ("classc_shift_pct", abs(100 * (run_point["freq"] - start_point["freq"]) / start_point["freq"])),
        ("classc_settle_ns", settle * 1e9),
        ("classc_drift_end_pct", drift),
        ("amplitude_run_v", run_point["amplitude"]),
        ("amplitude_boost_v", start_point["amplitude"]),
        ("amplitude_run_min_v", min(bands[code][end]["amplitude"] for code in CODES for end in ("low", "high"))),
        ("core_power_mw", run_point["power"] * 1e3),
        ("boost_power_mw", start_point["power"] * 1e3),
        ("locked_band", band),
        ("vctrl_lock_v", vctrl_lock),
        ("fine_range_pct", 100 * (ranges[band][1] - ranges[band][0]) / (at_low[band] / 1e9)),
        ("band_step_max_pct", max(steps)),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, vco.MeasurementError, NetlistError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
