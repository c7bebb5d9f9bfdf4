#!/usr/bin/env python3
"""Detector testbench: late flag with the feedback leading, lagging and aligned, and the reset pulse."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from komtra import ngspice
from komtra import pump

REFERENCE_HZ = 150e6
CYCLES = 8
CASES = (("lead", -1e-9), ("lag", 1e-9), ("aligned", 0.0))


def deck(header, netlist, vdd):
    period = 1 / REFERENCE_HZ
    stop = CYCLES * period
    lines = [
        "* detector testbench",
        f".include {header}",
        f".include {netlist}",
        ".param lag=0",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* bias in run mode, with the buffer's input diode on icml_ref",
        f"Vbias_en bias_en 0 {vdd}",
        "Vsel sel_start 0 0",
        f"Vwide wide 0 {vdd}",
        "Xbias bias_en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp",
        "+ vwin_lo vwin_hi vdd vss bias",
        "XMcml icml_ref icml_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Camp vref_amp vss 5f",
        "",
        "* pump output held at mid-rail",
        f"Vctrl vctrl 0 {vdd / 2}",
        "",
        "* clocks through 50 ohm and an inverter for the previous stage",
        f"Vref refsrc 0 pulse({vdd} 0 1n 50p 50p {period / 2 - 50e-12} {period})",
        f"Vfb fbsrc 0 pulse({vdd} 0 {{1n+lag}} 50p 50p {period / 2 - 50e-12} {period})",
        "Rref refsrc refin 50",
        "Rfb fbsrc fbin 50",
        "XMrp ref refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMrn ref refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XMfp fb fbin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMfn fb fbin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* detector with the pump as its load",
        "Xpfd ref fb up upb dn dnb late vdd vss pfd",
        "Xcp up upb dn dnb vdd vdd vss icp_ref vmid vctrl vdd vss cp",
        "* logic flip-flop input",
        "Clate late vss 5f",
        "* start the detector idle",
        ".ic v(xpfd.qu)=0 v(xpfd.qd)=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, lag in CASES:
        lines += [
            f"alterparam lag={lag}",
            "reset",
            f"tran 10p {stop} 0 10p",
            f"wrdata {name}.txt v(up) v(dn) v(late)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    header, netlist = ngspice.signoff_files()
    text = Path(netlist).read_text().lower()
    for cell in ("pfd", "cp", "bias"):
        if f".subckt {cell} " not in text:
            raise ngspice.SimulationError(f"{cell} is not among the bench's cells")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = ngspice.work_dir()
    period = 1 / REFERENCE_HZ
    names = [f"{name}.txt" for name, _ in CASES]
    ngspice.run(deck(header, netlist, vdd), folder, "pfd", expect=names)

    # read the flag where the 75 MHz logic could sample it, over the last four cycles
    edges = 1e-9 + period * np.arange(CYCLES - 4, CYCLES)
    instants = np.concatenate((edges - 0.3e-9, edges + period / 2))
    for name, _ in CASES:
        wave = ngspice.read_wrdata(folder / f"{name}.txt", ["v(late)"])
        level = np.interp(instants, wave["time"], wave["v(late)"])
        print(f"late_{name} = {pump.flag_state(level, vdd / 2):g}")

    # reset pulse, aligned inputs, mean of the up and dn widths
    wave = ngspice.read_wrdata(folder / "aligned.txt", ["v(up)", "v(dn)"])
    start = 1e-9 + period * (CYCLES - 5)
    widths = []
    for key in ("v(up)", "v(dn)"):
        found = pump.pulse_widths(wave["time"], wave[key], vdd / 2, start=start)
        if len(found) < 3:
            raise ngspice.SimulationError(f"only {len(found)} {key} pulses with aligned inputs")
        widths.extend(found)
    print(f"reset_pulse_ps = {np.mean(widths) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, pump.MeasurementError, KeyError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
