#!/usr/bin/env python3
"""Closed loop on transistors: lock from a preset band and vctrl with a phase error."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from komtra import loop, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Preset band and vctrl for 4.8 GHz in run mode, from the vco bench at each corner
PRESETS = {
    "tt_027C_1v80": (6, 0.923),
    "ss_125C_1v71": (4, 0.866),
    "ff_n40C_1v89": (8, 0.958),
}

START_STEP = 20e-9      # class-C step, after the amplitude has built
CLOSE_AT = 40e-9        # pump enabled, first compared edges follow
PHASE_ERROR = 1e-9      # reference edge after the feedback edge at the close
STOP = 1.0e-6
MAX_STEP = 4e-12        # about 50 points a VCO cycle


def control(name, node, level_or_pwl, vdd):
    """A pin of the logic, driven through 100 ohm with 100 ps edges."""
    return (f"v{name} {node}_src 0 {level_or_pwl}\n"
            f"r{name} {node}_src {node} 100\n")


def pwl_step(before, after, at, vdd):
    return f"pwl(0 {before * vdd} {at:.4e} {before * vdd} {at + 100e-12:.4e} {after * vdd})"


def build_deck(header, netlist, coil, vdd, band, vctrl0, ref_delay, stop, lpf_nodes, wave, kick=True):
    bits = loop.code_bits(band)
    period = loop.REFERENCE_PERIOD
    lines = [
        "* Komtra closed loop",
        f".include {header}",
        f".include {netlist}",
        f".include {coil}",
        f".include {ROOT / 'analog' / 'komtra_pll.spice'}",
        "",
        "* supply and reference pin",
        f"vdd vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.5e} 100p 100p {period / 2 - 100e-12:.5e} {period:.5e})",
        "rref ref_src ref_in 50",
        "",
        "* pins of the logic, preset for run mode",
        control("en", "en", f"dc {vdd}", vdd),
        control("sel", "sel_start", pwl_step(1, 0, START_STEP, vdd), vdd),
        control("hold", "hold", "dc 0", vdd),
        control("cpen", "cp_en", pwl_step(0, 1, CLOSE_AT, vdd), vdd),
    ]
    for index, bit in enumerate(bits):
        lines.append(control(f"b{index}", f"b{index}", f"dc {bit * vdd}", vdd))
    lines += [
        "xpll ref_in lo en sel_start hold cp_en b0 b1 b2 b3 ref ref_ok fb late amp_ok",
        "+ vc_lo vc_hi clk_logic clk_count vctrl tank_p tank_n vdd 0 komtra_pll",
        "",
        "* next stages outside the IP",
        "cload_lo lo 0 20f",
        "cload_logic clk_logic 0 50f",
        "cload_count clk_count 0 30f",
        "",
        "* preset vctrl on every filter node, and a kick to start the core",
        ".ic " + " ".join([f"v(vctrl)={vctrl0}"] + [f"v(xpll.xlpf.{node})={vctrl0}" for node in lpf_nodes]
                          + ([f"v(tank_p)={vdd + 0.02}", f"v(tank_n)={vdd - 0.02}"] if kick else [])),
        "* KLU cuts the CPU time of this deck by about a third against the default solver",
        ".options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6",
        ".control",
        "save v(ref) v(fb) v(vctrl) i(vdd) v(tank_p) v(tank_n)",
        f"tran {MAX_STEP:.3e} {stop:.5e} 0 {MAX_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(ref) v(fb) v(vctrl) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="cells replaced by their behavioural models")
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()

    header, netlist = ngspice.signoff_files()
    folder = ngspice.work_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "tt_027C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if corner not in PRESETS:
        raise SystemExit(f"no preset band and vctrl for corner {corner}")
    band, vctrl0 = PRESETS[corner]

    text = netlist.read_text()
    if args.behavioural:
        names = [name.strip() for name in args.behavioural.split(",") if name.strip()]
        text = loop.drop_subckts(text, names)
        text += (ROOT / "models" / "behavioural" / "common.spice").read_text()
        for name in names:
            text += (ROOT / "models" / "behavioural" / f"{name}.spice").read_text()
    coil = ROOT / "models" / "coil.spice"
    if "coil" in args.behavioural.split(","):
        coil = ROOT / "models" / "behavioural" / "coil.spice"
        text = text.replace(coil.read_text(), "")
    cells = folder / "loop_cells.spice"
    cells.write_text(text)
    lpf_nodes = loop.subckt_nodes(text, "lpf")
    kick = "vco_core" not in args.behavioural.split(",")

    # first run finds the feedback phase at the close, second starts 1 ns away from it
    probe_stop = CLOSE_AT + 20e-9
    deck = build_deck(header, cells, coil, vdd, band, vctrl0, 0.0, probe_stop, lpf_nodes, "probe.txt", kick)
    ngspice.run(deck, folder, "loop_probe", expect=["probe.txt"])
    wave = ngspice.read_wrdata(folder / "probe.txt", ["v(ref)", "v(fb)"])
    fb_edges = ngspice.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    ref_edges = ngspice.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > CLOSE_AT]
    if len(fb_edges) < 2 or len(ref_edges) < 1:
        raise SystemExit(f"the feedback clock is not running by {probe_stop * 1e9:.0f} ns")
    buffer_delay = ref_edges[0]
    ref_delay = (fb_edges[0] + PHASE_ERROR - buffer_delay) % loop.REFERENCE_PERIOD
    print(f"probe: feedback period {np.mean(np.diff(fb_edges)) * 1e9:.4f} ns, "
          f"reference delay {ref_delay * 1e9:.3f} ns")

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck = build_deck(header, cells, coil, vdd, band, vctrl0, ref_delay, args.stop, lpf_nodes, "loop.txt", kick)
    ngspice.run(deck, folder, "loop", expect=["loop.txt"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    wave = ngspice.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(vctrl)", "i(vdd)"])
    time = wave["time"]
    ref_edges = ngspice.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    fb_edges = ngspice.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > CLOSE_AT]
    figures = loop.lock_figures(ref_edges, fb_edges)
    start = ref_edges[-loop.LOCK_CYCLES]
    inside = time >= start
    power = -np.trapezoid(wave["i(vdd)"][inside], time[inside]) / (time[-1] - start) * vdd
    offsets = loop.edge_offsets(ref_edges, fb_edges)
    np.savetxt(folder / "offsets.txt", np.column_stack([ref_edges, offsets]),
               header="reference edge (s), feedback minus reference (s)")

    print(f"first offset {offsets[0] * 1e12:.1f} ps, last {offsets[-1] * 1e12:.1f} ps, "
          f"spread over the last {loop.LOCK_CYCLES} {figures['offset_spread_ps']:.1f} ps")
    print(f"locked = {figures['locked']}")
    print(f"static_phase_error_ps = {figures['static_phase_error_ps']:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctrl_final_v = {wave['v(vctrl)'][-1]:.4f}")
    print(f"loop_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
