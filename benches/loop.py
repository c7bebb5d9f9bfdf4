#!/usr/bin/env python3
"""Closed loop on transistors from a preset band and vctrl with a phase error, and the model beside it."""

import argparse
import concurrent.futures
import math
import multiprocessing
import os
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from komtra import loop, ngspice  # noqa: E402
from komtra.netlist import NetlistError, parse_netlist  # noqa: E402
from komtra.presets import PRESETS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

START_STEP = 20e-9      # class-C step, after the amplitude has built at the start bias
CLOSE_AT = 40e-9        # pump enable when the presets give no class-C settle time
PHASE_ERROR = 0.4e-9    # reference edge after the feedback edge at the first compare
REFERENCE_LEAD = 3      # reference cycles at the detector before the pump enable
STOP = 0.8e-6
PROBE_CYCLES = 4        # feedback periods measured after the close in the probe run
PERIOD_LIMIT = 0.2e-2   # largest preset frequency error the probe accepts
MAX_STEP = 4e-12        # about 50 points a VCO cycle
EDGE = 100e-12

# nodes saved beside the loop's own waveforms, as (column, vector)
PROBES = [
    ("ref_ok", "v(ref_ok)"),
    ("up", "v(xpll.up)"),
    ("dn", "v(xpll.dn)"),
    ("vb_core", "v(xpll.xcore.vbias)"),
    ("vtank", "v(xpll.vtank)"),
    ("pump_nb", "v(xpll.icp_ref)"),
    ("pump_pb", "v(xpll.xcp.pb)"),
]
# inner nodes among them, by cell (the pump's nfet tails hang on icp_ref itself)
PROBE_OWNERS = {"vb_core": ("vco_core", "vbias"), "pump_pb": ("cp", "pb")}
DETECTOR_STATES = ("qu", "qd")


def control(name, node, source):
    """A pin of the logic, driven through 100 ohm."""
    return f"v{name} {node}_src 0 {source}\nr{name} {node}_src {node} 100\n"


def step(before, after, at, vdd):
    return f"pwl(0 {before * vdd} {at:.5e} {before * vdd} {at + EDGE:.5e} {after * vdd})"


def build_deck(header, cells, coil, vdd, entry, lpf_nodes, ref_start, close_at, stop, wave, probes, kick,
               detector=True):
    """The whole PLL in run mode. CLOSE_AT None leaves the pump disabled for the whole run."""
    period = loop.REFERENCE_PERIOD
    pump = "dc 0" if close_at is None else step(0, 1, close_at, vdd)
    lines = [
        "* Komtra closed loop",
        f".include {header}",
        f".include {cells}",
        f".include {coil}",
        f".include {ROOT / 'analog' / 'komtra_pll.spice'}",
        "",
        "* supply and reference pin",
        f"vdd vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {vdd} {ref_start:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{period / 2 - EDGE:.6e} {period:.6e})",
        "rref ref_src ref_in 50",
        "",
        "* pins of the logic, preset for run mode in the locked state",
        control("en", "en", f"dc {vdd}"),
        control("sel", "sel_start", step(1, 0, START_STEP, vdd)),
        control("wide", "wide", f"dc {vdd}"),
        control("hold", "hold", "dc 0"),
        control("cpen", "cp_en", pump),
    ]
    for index, bit in enumerate(loop.code_bits(entry["band"])):
        lines.append(control(f"b{index}", f"b{index}", f"dc {bit * vdd}"))
    lines += [
        "xpll ref_in lo en sel_start wide hold cp_en b0 b1 b2 b3 ref ref_ok fb late amp_ok",
        "+ vc_lo vc_hi clk_logic clk_count vctrl tank_p tank_n vdd 0 komtra_pll",
        "",
        "* next stages outside the IP",
        "cload_lo lo 0 20f",
        "cload_logic clk_logic 0 50f",
        "cload_count clk_count 0 30f",
        "",
    ]
    if kick:
        lines += ["* start-up kick, about 5 mV across the tank",
                  "ikick tank_n tank_p pwl(0 0 0.2n 0 0.3n 20u 0.4n 0)", ""]
    levels = [f"v(vctrl)={entry['vctrl_v']}"]
    levels += [f"v(xpll.xlpf.{node})={entry['filter_v'][node]}" for node in lpf_nodes]
    lines += ["* vctrl and every filter node at the lock voltage", ".ic " + " ".join(levels)]
    if detector:
        lines += [
            "* The detector starts idle. Its first edge after that is a feedback edge, because the",
            "* reference starts late, so it cannot settle in the steady state that reads a lead as a lag.",
            ".ic " + " ".join(f"v(xpll.xpfd.{node})=0" for node in DETECTOR_STATES),
        ]
    lines += [
        "",
        "* KLU cuts the CPU time of this deck by about a third against the default solver",
        ".options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6",
        ".control",
        "save v(ref) v(fb) v(vctrl) i(vdd) v(tank_p) v(tank_n) " + " ".join(vector for _, vector in probes),
        f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(ref) v(fb) v(vctrl) i(vdd) v(tank_p) v(tank_n)",
    ]
    if probes:
        lines.append("wrdata probes.txt " + " ".join(vector for _, vector in probes))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cells_text(netlist, behavioural):
    """The cells' netlist with any behavioural stand-ins, and the coil to include."""
    text = netlist.read_text()
    coil = ROOT / "models" / "coil.spice"
    if not behavioural:
        return text, coil
    text = parse_netlist(text, str(netlist)).without(behavioural)
    text += (ROOT / "models" / "behavioural" / "common.spice").read_text()
    for name in behavioural:
        if name != "coil":
            text += (ROOT / "models" / "behavioural" / f"{name}.spice").read_text()
    if "coil" in behavioural:
        coil = ROOT / "models" / "behavioural" / "coil.spice"
    return text, coil


def check_probes(circuit):
    """Fail when a saved inner node is missing from the cell that should hold it."""
    for column, (cell, node) in PROBE_OWNERS.items():
        if node not in circuit.subcircuit(cell).inner_nodes():
            raise SystemExit(f"loop bench: {cell} has no node {node} to save as {column}")


def check_detector(circuit):
    """Fail when the detector's flip-flop outputs, which the deck starts idle, are not there."""
    nodes = circuit.subcircuit("pfd").inner_nodes()
    for node in DETECTOR_STATES:
        if node not in nodes:
            raise SystemExit(f"loop bench: pfd has no node {node} to start idle")


def rising(wave, name, vdd):
    return ngspice.crossings(wave["time"], wave[name], vdd / 2, "rise")


def probe_phase(folder, run, vdd, close_at, probe_ref_start):
    """Feedback period and phase from the probe run, and the reference start for the loop run."""
    wave = ngspice.read_wrdata(folder / "probe.txt", ["v(ref)", "v(fb)"])
    period = loop.REFERENCE_PERIOD
    fb_edges = rising(wave, "v(fb)", vdd)
    ref_edges = rising(wave, "v(ref)", vdd)
    after = fb_edges[fb_edges > close_at]
    if len(fb_edges) == 0 or len(after) < PROBE_CYCLES + 1:
        raise SystemExit(f"loop bench: the feedback clock of the probe run ({run}) has "
                         f"{len(after)} edges after {close_at * 1e9:.1f} ns, {PROBE_CYCLES + 1} needed")
    if len(ref_edges) == 0:
        raise SystemExit(f"loop bench: no reference edge reached the detector in the probe run ({run})")

    fb_period = (after[PROBE_CYCLES] - after[0]) / PROBE_CYCLES
    error = fb_period / period - 1
    print(f"probe: feedback period {fb_period * 1e9:.5f} ns against {period * 1e9:.5f} ns "
          f"of the reference, first feedback edge at {fb_edges[0] * 1e9:.2f} ns")
    print(f"probe_period_error_pct = {abs(error) * 100:.4f}")
    if abs(error) > PERIOD_LIMIT:
        raise SystemExit(f"loop bench: the preset band and vctrl give a feedback period {error * 100:+.3f}% "
                         f"from the reference, beyond the {PERIOD_LIMIT * 100:.1f}% the loop can pull in "
                         f"within its run; renew komtra/presets.py from the vco bench of this core")

    # move the reference so that its edge at the detector trails the first feedback edge after the close
    target = after[0] + PHASE_ERROR
    nearest = ref_edges[np.argmin(np.abs(ref_edges - target))]
    shift = (target - nearest + period / 2) % period - period / 2
    ref_start = probe_ref_start + shift
    first_ref = ref_edges[0] + shift
    if fb_edges[0] > first_ref - 1e-9:
        raise SystemExit(f"loop bench: the feedback clock starts at {fb_edges[0] * 1e9:.2f} ns, after the "
                         f"first reference edge at {first_ref * 1e9:.2f} ns; the detector would start "
                         f"in its wrong steady state")
    return ref_start


def edge_pulses(time, value, vdd, start, stop):
    """(rise, width) of each pulse of a logic signal that rises between START and STOP."""
    rises = ngspice.crossings(time, value, vdd / 2, "rise")
    falls = ngspice.crossings(time, value, vdd / 2, "fall")
    pulses = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        pulses.append((rise, later[0] - rise if len(later) else math.nan))
    return pulses


def report_probes(folder, vdd, close_at, window_start, stop):
    """Figures of the saved inner nodes: pump enable, detector start, bias and tank supply in lock."""
    wave = ngspice.read_wrdata(folder / "probes.txt", [vector for _, vector in PROBES])
    time = wave["time"]
    columns = {column: wave[vector] for column, vector in PROBES}
    before = time < close_at
    settling = (time >= close_at) & (time <= close_at + 100e-9)
    lock = time >= window_start
    if not before.any() or not settling.any() or not lock.any():
        raise SystemExit("loop bench: the saved nodes do not cover the close and the lock window")

    print(f"ref_ok_at_close = {np.interp(close_at, time, columns['ref_ok']) / vdd:.3f}")
    period = loop.REFERENCE_PERIOD
    for name in ("up", "dn"):
        pulses = edge_pulses(time, columns[name], vdd, close_at, close_at + 2 * period)
        if pulses:
            print(f"first_{name}_after_close_ns = {(pulses[0][0] - close_at) * 1e9:.3f}")
            print(f"first_{name}_width_ns = {pulses[0][1] * 1e9:.3f}")
        else:
            print(f"note: no {name} pulse within two reference cycles of the pump enable")
        widths = [width for _, width in edge_pulses(time, columns[name], vdd, window_start, stop)]
        if widths:
            print(f"{name}_width_lock_ns = {np.nanmean(widths) * 1e9:.4f}")
    for name in ("pump_nb", "pump_pb"):
        level = columns[name][before][-1]
        shift = np.max(np.abs(columns[name][settling] - level))
        print(f"{name}_before_close_v = {level:.4f}")
        print(f"{name}_shift_after_close_mv = {shift * 1e3:.2f}")
    print(f"vb_core_close_v = {np.interp(close_at, time, columns['vb_core']):.4f}")
    print(f"vb_core_lock_v = {loop.time_mean(time, columns['vb_core'], window_start, stop):.4f}")
    print(f"vtank_close_v = {np.interp(close_at, time, columns['vtank']):.4f}")
    print(f"vtank_lock_v = {loop.time_mean(time, columns['vtank'], window_start, stop):.4f}")
    print(f"vtank_ripple_mv = {np.ptp(columns['vtank'][lock]) * 1e3:.2f}")


def tank_amplitude(wave, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    return float(np.ptp(wave["v(tank_p)"][inside] - wave["v(tank_n)"][inside]) / 4)


def report_oscillator(wave, fb_edges, close_at):
    """Tank amplitude at the close and at the end, and where the feedback clock stopped if it did."""
    time = wave["time"]
    period = loop.REFERENCE_PERIOD
    print(f"tank_amplitude_close_v = {tank_amplitude(wave, close_at - period, close_at):.4f}")
    print(f"tank_amplitude_end_v = {tank_amplitude(wave, time[-1] - period, time[-1]):.4f}")
    if len(fb_edges) == 0 or fb_edges[-1] < time[-1] - 2 * period:
        last = fb_edges[-1] * 1e9 if len(fb_edges) else 0.0
        print(f"note: the feedback clock stopped, its last edge is at {last:.1f} ns")


def model_module():
    """komtra.model with the functions the bench calls, or None with the reason printed."""
    try:
        from komtra import model
    except ImportError as error:
        print(f"note: model_agreement cannot be judged, komtra.model does not import ({error})")
        return None
    missing = [name for name in ("fit", "figures", "phase_step", "step_error_pct") if not hasattr(model, name)]
    if missing:
        print(f"note: model_agreement cannot be judged, komtra.model has no {', '.join(missing)}")
        return None
    return model


def run_model_bench(header, netlist, folder, corner, vdd):
    model = model_module()
    if model is None:
        raise SystemExit("model bench: komtra.model with fit() and figures() is needed")
    params = model.fit(header, netlist, folder / "model", corner, vdd)
    for name, value in model.figures(params, folder / "model").items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name}: {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="fit the block models and run the model only")
    parser.add_argument("--behavioural", default="", help="cells replaced by their behavioural models")
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()

    header, netlist = (path.resolve() for path in ngspice.signoff_files())
    folder = ngspice.work_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "tt_027C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.model:
        run_model_bench(header, netlist, folder, corner, vdd)
        return

    behavioural = [name.strip() for name in args.behavioural.split(",") if name.strip()]
    text, coil = cells_text(netlist, behavioural)
    cells = (folder / "loop_cells.spice").resolve()
    cells.write_text(text)
    circuit = parse_netlist(text, str(cells))
    lpf_nodes = circuit.subcircuit("lpf").inner_nodes()
    entry = loop.preset(PRESETS, corner, lpf_nodes)
    kick = "vco_core" not in behavioural
    probes = PROBES if not behavioural else []
    if probes:
        check_probes(circuit)
    detector = "pfd" not in behavioural
    if detector:
        check_detector(circuit)

    settle = entry.get("classc_settle_ns")
    if settle is None:
        close_at = CLOSE_AT
        print(f"note: the presets give no class-C settle time, so the pump is enabled at {close_at * 1e9:.0f} ns")
    else:
        close_at = START_STEP + math.ceil(settle) * 1e-9
    print(f"preset: band {entry['band']}, vctrl {entry['vctrl_v']:.4f} V, class-C step at "
          f"{START_STEP * 1e9:.0f} ns, pump enabled at {close_at * 1e9:.0f} ns")

    # the block fits of the model run beside the transistor deck
    model = model_module()
    pool = fitting = None
    if model is not None:
        pool = concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork"))
        fitting = pool.submit(model.fit, header, netlist, folder / "model", corner, vdd, every_band=False)

    # probe run, pump disabled: feedback period and phase at the close
    period = loop.REFERENCE_PERIOD
    probe_ref_start = close_at - REFERENCE_LEAD * period
    probe_stop = close_at + (PROBE_CYCLES + 1.5) * period
    clock = ngspice.children_cpu_s()
    deck = build_deck(header, cells, coil, vdd, entry, lpf_nodes, probe_ref_start, None, probe_stop,
                      "probe.txt", [], kick, detector)
    ngspice.run(deck, folder, "loop_probe", expect=["probe.txt"])
    print(f"probe_cpu_s = {ngspice.children_cpu_s() - clock:.1f}")
    ref_start = probe_phase(folder, "loop_probe", vdd, close_at, probe_ref_start)

    # loop run
    clock = ngspice.children_cpu_s()
    deck = build_deck(header, cells, coil, vdd, entry, lpf_nodes, ref_start, close_at, args.stop,
                      "loop.txt", probes, kick, detector)
    ngspice.run(deck, folder, "loop", expect=["loop.txt"] + (["probes.txt"] if probes else []))
    cpu = ngspice.children_cpu_s() - clock

    wave = ngspice.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(vctrl)", "i(vdd)", "v(tank_p)", "v(tank_n)"])
    time = wave["time"]
    ref_edges = rising(wave, "v(ref)", vdd)
    fb_edges = rising(wave, "v(fb)", vdd)
    report_oscillator(wave, fb_edges, close_at)
    compared = ref_edges[(ref_edges > close_at) & (ref_edges < time[-1] - period / 2)]
    figures = loop.lock_figures(compared, fb_edges, time, wave["v(vctrl)"])
    offsets = loop.edge_offsets(compared, fb_edges)
    np.savetxt(folder / "offsets.txt", np.column_stack([compared, offsets]),
               header="reference edge (s), feedback minus reference at the detector (s)")

    window_start = compared[-loop.LOCK_CYCLES]
    inside = time >= window_start
    power = -np.trapezoid(wave["i(vdd)"][inside], time[inside]) / (time[-1] - window_start) * vdd

    print(f"first offset {offsets[0] * 1e12:.1f} ps at {compared[0] * 1e9:.2f} ns, "
          f"last {offsets[-1] * 1e12:.1f} ps at {compared[-1] * 1e9:.2f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if "static_phase_error_ps" not in figures:
        print("note: the loop is not locked, so it has no settled mean to give as static_phase_error_ps")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctrl_final_v = {wave['v(vctrl)'][-1]:.4f}")
    print(f"loop_cpu_s = {cpu:.1f}")
    if probes:
        report_probes(folder, vdd, close_at, window_start, time[-1])
    sys.stdout.flush()

    if fitting is None:
        return
    try:
        params = fitting.result()
        model_edges, model_offsets = model.phase_step(params, folder / "model", entry["band"], entry["vctrl_v"],
                                                      PHASE_ERROR, close_at, args.stop)
        agreement = model.step_error_pct(model_edges, model_offsets, compared, offsets, PHASE_ERROR)
    except Exception as failure:
        # The traceback goes to a file, since signoff voids a run whose output holds an ngspice error line.
        (folder / "model").mkdir(parents=True, exist_ok=True)
        (folder / "model" / "failure.txt").write_text(traceback.format_exc())
        print(f"note: model_agreement cannot be judged, the model raised {type(failure).__name__} "
              f"(traceback in {folder / 'model' / 'failure.txt'})")
        return
    finally:
        pool.shutdown()
    print(f"model_cpu_s = {ngspice.children_cpu_s() - clock - cpu:.1f}")
    print(f"step_error_pct = {agreement:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, loop.LoopError, NetlistError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
