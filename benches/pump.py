#!/usr/bin/env python3
"""Detector, pump and filter testbench: static phase error, pump currents and reference spur."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from komtra import ngspice
from komtra import pump

REFERENCE_HZ = 150e6
TARGET_HZ = 4.8e9
SEARCH_CYCLES = 6
SPUR_CYCLES = 16
RIPPLE_CYCLES = 4
SEARCH_RUNS = 8
SEARCH_STEP = 40e-12
SEARCH_LIMIT = 3e-9
KVCO_STEP = 0.05
# first reference edge, late enough for the feedback to lead by the whole search range
EDGE = 4e-9


class BenchError(RuntimeError):
    pass


def loop_deck(header, netlist, vdd, cycles, name, lag, rhold):
    """Detector, pump and filter. A bench source holds vctrl at mid-rail through
    rhold; the same netlist serves the free-running spur run with rhold opened,
    so every run of one mismatch sample draws the same devices."""
    period = 1 / REFERENCE_HZ
    stop = EDGE + cycles * period
    return "\n".join([
        "* detector, pump and filter testbench",
        f".include {header}",
        f".include {netlist}",
        f".param lag={lag:.4e} rhold={rhold:g}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Iref vdd icp_ref 20u",
        f"Vmid vmid 0 {vdd / 2}",
        f"Vhold hold_src 0 {vdd / 2}",
        "Rhold hold_src vctrl {rhold}",
        "",
        "* clocks through 50 ohm and an inverter for the previous stage",
        f"Vref refsrc 0 pulse({vdd} 0 {EDGE} 50p 50p {period / 2 - 50e-12} {period})",
        f"Vfb fbsrc 0 pulse({vdd} 0 {{{EDGE}+lag}} 50p 50p {period / 2 - 50e-12} {period})",
        "Rref refsrc refin 50",
        "Rfb fbsrc fbin 50",
        "XMrp ref refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMrn ref refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XMfp fb fbin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMfn fb fbin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "Xpfd ref fb up upb dn dnb late vdd vss pfd",
        "Xcp up upb dn dnb vdd vdd vss icp_ref vmid vctrl vdd vss cp",
        "Xlpf vctrl vss lpf",
        "Clate late vss 5f",
        "* Start the detector idle. A flip-flop left set by the operating point can make it",
        "* read a lag L as a lead of one period less L, with long dn pulses.",
        f".ic v(vctrl)={vdd / 2} v(xlpf.mid)={vdd / 2} v(xpfd.qu)=0 v(xpfd.qd)=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop} 0 10p",
        f"wrdata {name}.txt i(vhold) v(vctrl)",
        ".endc",
        ".end",
        "",
    ])


def current_deck(header, netlist, vdd):
    """Pump alone with its switches held, for the dc currents at mid-rail."""
    return "\n".join([
        "* pump currents at mid-rail",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Iref vdd icp_ref 20u",
        f"Vmid vmid 0 {vdd / 2}",
        f"Vctrl vctrl 0 {vdd / 2}",
        f"Vup up 0 {vdd}",
        "Vupb upb 0 0",
        "Vdn dn 0 0",
        f"Vdnb dnb 0 {vdd}",
        "Xcp up upb dn dnb vdd vdd vss icp_ref vmid vctrl vdd vss cp",
        ".control",
        "op",
        "let up_current = i(vctrl)",
        "echo icp_up_amps $&up_current",
        "alter vup dc=0",
        f"alter vupb dc={vdd}",
        f"alter vdn dc={vdd}",
        "alter vdnb dc=0",
        "op",
        "let dn_current = -i(vctrl)",
        "echo icp_dn_amps $&dn_current",
        ".endc",
        ".end",
        "",
    ])


def oscillator_deck(header, netlist, coil, vdd, vctrl, code, name):
    """Core and coil at the start bias; a small kick on the tank starts it at once."""
    bits = [(code >> index) & 1 for index in range(4)]
    period = 1 / TARGET_HZ
    return "\n".join([
        "* oscillator gain point",
        f".include {header}",
        f".include {netlist}",
        f".include {coil}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vctrl vctrl 0 {vctrl}",
        "Vstart vb_start 0 1.3",
        "Vrun vb_run 0 0.6",
        f"Vvar vvar 0 {vdd / 2 + 0.45}",
        f"Vsel sel_start 0 {vdd}",
        f"Ven en 0 {vdd}",
        *[f"Vb{index} b{index} 0 {vdd * bit}" for index, bit in enumerate(bits)],
        "Xcore tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss vco_core",
        "Xcoil tank_p tank_n vdd vss coil",
        f".ic v(tank_p)={vdd + 0.1} v(tank_n)={vdd - 0.1}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {period / 50} 30n 0 {period / 50}",
        f"wrdata {name}.txt v(tank_p) v(tank_n)",
        ".endc",
        ".end",
        "",
    ])


def static_offset(header, netlist, vdd, folder):
    """Offset of fb behind ref at which the pump's net charge per cycle is zero."""
    period = 1 / REFERENCE_HZ
    start = EDGE + (SEARCH_CYCLES - 2.5) * period
    stop = start + 2 * period
    offsets, charges = [], []
    lag = 0.0
    for run in range(SEARCH_RUNS):
        name = f"offset{run}"
        ngspice.run(loop_deck(header, netlist, vdd, SEARCH_CYCLES, name, lag, 1.0), folder, name,
                    expect=[f"{name}.txt"])
        wave = ngspice.read_wrdata(folder / f"{name}.txt", ["i(vhold)"])
        # current into vctrl from the pump leaves through the holding source
        charge = pump.net_charge(wave["time"], wave["i(vhold)"], start, stop) / 2
        offsets.append(lag)
        charges.append(charge)
        print(f"# offset {lag * 1e12:8.2f} ps  net charge {charge * 1e15:8.3f} fC per cycle")

        # done once the zero is bracketed and the last try is within 0.4 fC, 1 ps at 0.4 mA
        if len(offsets) >= 2 and abs(charge) < 0.4e-15:
            try:
                return pump.zero_crossing(offsets, charges)
            except pump.MeasurementError:
                pass
        lag = pump.next_offset(offsets, charges, SEARCH_STEP, SEARCH_LIMIT)
        if any(abs(lag - seen) < 0.1e-12 for seen in offsets):
            return pump.zero_crossing(offsets, charges)
    return pump.zero_crossing(offsets, charges)


def pump_currents(header, netlist, vdd, folder):
    log = ngspice.run(current_deck(header, netlist, vdd), folder, "currents")
    values = {}
    for key in ("icp_up_amps", "icp_dn_amps"):
        match = re.findall(rf"^{key}\s+(\S+)\s*$", log, re.MULTILINE)
        if len(match) != 1:
            raise BenchError(f"could not read {key} from the current run")
        values[key] = float(match[0])
    return values["icp_up_amps"], values["icp_dn_amps"]


def ripple(header, netlist, vdd, folder, lag):
    name = "spur"
    ngspice.run(loop_deck(header, netlist, vdd, SPUR_CYCLES, name, lag, 1e12), folder, name,
                expect=[f"{name}.txt"])
    wave = ngspice.read_wrdata(folder / f"{name}.txt", ["v(vctrl)"])
    settled = wave["v(vctrl)"][wave["time"] > wave["time"][-1] - RIPPLE_CYCLES / REFERENCE_HZ]
    print(f"# vctrl over the last cycles {settled.min():.4f} to {settled.max():.4f} V")
    if abs(np.mean(settled) - vdd / 2) > 0.05:
        raise BenchError(f"vctrl drifted to {np.mean(settled):.3f} V, away from mid-rail")
    return pump.fundamental(wave["time"], wave["v(vctrl)"], REFERENCE_HZ, RIPPLE_CYCLES)


def oscillator_frequency(header, netlist, coil, vdd, vctrl, code, folder, name):
    ngspice.run(oscillator_deck(header, netlist, coil, vdd, vctrl, code, name),
                folder, name, expect=[f"{name}.txt"])
    wave = ngspice.read_wrdata(folder / f"{name}.txt", ["v(tank_p)", "v(tank_n)"])
    difference = wave["v(tank_p)"] - wave["v(tank_n)"]
    swing = np.ptp(difference[wave["time"] > 20e-9])
    if swing < 0.2:
        raise BenchError(f"oscillator swing of {swing:.3f} V at code {code} is too small to count")
    return ngspice.frequency(wave["time"], difference, 0.0, start=20e-9)


def oscillator_gain(header, netlist, vdd, folder):
    """Kvco at mid-rail in the band nearest the target, found by a four-step search."""
    coil = ROOT / "models" / "coil.spice"
    if not coil.is_file():
        raise BenchError("models/coil.spice is missing, so Kvco cannot be measured")
    if ".subckt vco_core" not in Path(netlist).read_text().lower():
        raise BenchError("vco_core is not among the bench's cells, so Kvco cannot be measured")

    # successive approximation, code 15 is the lowest band
    seen = {}

    def band(trial):
        if trial not in seen:
            seen[trial] = oscillator_frequency(header, netlist, coil, vdd, vdd / 2, trial,
                                               folder, f"band{trial}")
            print(f"# band {trial:2d} at mid-rail {seen[trial] / 1e9:.4f} GHz")
        return seen[trial]

    code = 0
    for bit in (8, 4, 2, 1):
        if band(code | bit) > TARGET_HZ:
            code |= bit
    candidates = [code] + ([code + 1] if code < 15 else [])
    code = min(candidates, key=lambda trial: abs(band(trial) - TARGET_HZ))

    low = oscillator_frequency(header, netlist, coil, vdd, vdd / 2 - KVCO_STEP, code, folder, "gain_low")
    high = oscillator_frequency(header, netlist, coil, vdd, vdd / 2 + KVCO_STEP, code, folder, "gain_high")
    print(f"# band {code} gives {low / 1e9:.4f} and {high / 1e9:.4f} GHz at mid-rail -+{KVCO_STEP} V")
    return pump.gain(low, high, vdd / 2 - KVCO_STEP, vdd / 2 + KVCO_STEP)


def main():
    header, netlist = ngspice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = ngspice.work_dir()

    up, down = pump_currents(header, netlist, vdd, folder)
    print(f"icp_up_ua = {up * 1e6:.2f}")
    print(f"icp_dn_ua = {down * 1e6:.2f}")

    lag = static_offset(header, netlist, vdd, folder)
    print(f"# zero net charge with fb {lag * 1e12:.2f} ps behind ref")
    print(f"static_phase_error_ps = {abs(lag) * 1e12:.2f}")

    amplitude = ripple(header, netlist, vdd, folder, lag)
    print(f"# 150 MHz ripple on vctrl {amplitude * 1e3:.4f} mV peak")

    kvco = oscillator_gain(header, netlist, vdd, folder)
    print(f"# Kvco {kvco / 1e6:.1f} MHz/V")
    print(f"ref_spur_dbc = {pump.spur_dbc(kvco, amplitude, REFERENCE_HZ):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, pump.MeasurementError, BenchError, KeyError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
