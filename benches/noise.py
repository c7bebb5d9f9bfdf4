#!/usr/bin/env python3
"""Noise budget of the loop: integrated jitter and phase noise by source, all estimates.

Every jitter and phase-noise figure printed here is an estimate from simulated sensitivities
(the oscillator's kick response and frequency steps) and .noise of the blocks. ngspice's devices
are silent in a transient, so no transient's jitter is given as random jitter.
"""

import concurrent.futures
import csv
import math
import multiprocessing
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from komtra import loop, model, ngspice, noise  # noqa: E402
from komtra.netlist import NetlistError, read_netlist  # noqa: E402
from komtra.waveform import cycle_frequencies, zero_crossings  # noqa: E402
from komtra.presets import PRESETS  # noqa: E402

REFERENCE_HZ = model.REFERENCE_HZ
DIVIDE = model.DIVIDE
NOMINAL_PERIOD = 1 / model.TARGET_HZ
COIL = ROOT / "models" / "coil.spice"

# ISF transient, 200 steps a cycle throughout
STEPS_PER_CYCLE = 200
CLASSC_STEP = 15e-9
FIRST_KICK = 65e-9
KICKS = 24
# golden-ratio share of a cycle between kicks, so the phases spread evenly whatever the frequency
KICK_SPACING = 12.618 * NOMINAL_PERIOD
KICK_CHARGE = 3e-15
KICK_WIDTH = 10e-12
SETTLE = 1.2e-9
BIAS_POINTS = 32

# frequency steps after the kicks; vb_run settles through the gate resistors in about 9 ns
SENSE_STEP = 0.01
VTANK_DWELL = 10e-9
VB_DWELL = 14e-9

# offsets of the budget
LOW, HIGH = 1e4, 40e6
SWEEP = "dec 10 1e4 1e8"

VCO_SOURCES = ["pair", "coil", "bank", "varactor", "bias", "vtank", "other", "filter"]
REFERENCE_SOURCES = ["pump", "pfd", "divider", "refbuf"]
OUTPUT_SOURCES = ["buffer"]
SOURCES = VCO_SOURCES + REFERENCE_SOURCES + OUTPUT_SOURCES


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def step(at, level):
    return pwl([(0.0, 0.0), (at, 0.0), (at + 100e-12, level)])


def bit_sources(vdd, band, resistor):
    lines = []
    for bit in range(4):
        level = vdd if (band >> bit) & 1 else 0.0
        if resistor:
            lines += [f"Vb{bit} b{bit}_src 0 {level}", f"Rb{bit} b{bit}_src b{bit} 1k"]
        else:
            lines.append(f"Vb{bit} b{bit} 0 {level}")
    return lines


# buffer with the first divider stage, the peak detector and the pump's reference load
TANK_LOADS = (
    "Xbuf tank_p tank_n icml_ref en lo vdd 0 cml2cmos",
    "Xdiv lo q vdd 0 tspc_div2_fast",
    "cw_q q 0 5f",
    "cw_port lo 0 6f",
    "Xpeak tank_p tank_n vref_amp en amp_ok vdd 0 peakdet",
    "cw_amp amp_ok 0 2f",
    "XMicp icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
)


def read_prints(log, names):
    """Values that ngspice printed as 'name = value', one for each of NAMES."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise noise.NoiseError(f"ngspice printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


# ISF transient

def kick_plan():
    """Kick times and charges: evenly spread kicks, then two doubled ones near the last kick's phase
    and a quarter cycle on, for the linearity check."""
    times = [FIRST_KICK + k * KICK_SPACING for k in range(KICKS)]
    charges = [KICK_CHARGE] * KICKS
    times += [times[-1] + 13 * NOMINAL_PERIOD, times[-1] + 26.25 * NOMINAL_PERIOD]
    charges += [2 * KICK_CHARGE] * 2
    return np.array(times), np.array(charges)


def isf_deck(header, netlist, vdd, band, gates, kicks, charges):
    """Core with its coil, bias cell and loads as the vco bench drives them, in run mode at mid-window.

    The core's start kick builds the swing at the start bias and the class-C step follows. After
    the charge kicks, the centre tap and then vb_run are each stepped up by SENSE_STEP.
    """
    vtank_at = kicks[-1] + KICK_SPACING
    vb_at = vtank_at + VTANK_DWELL
    stop = vb_at + VB_DWELL
    tstep = NOMINAL_PERIOD / STEPS_PER_CYCLE
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = [
        "* noise bench: ISF transient",
        f".include {header}",
        f".include {netlist}",
        f".include {COIL}",
        f"Vdd vdd 0 {vdd}",
        "Xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        "* series sources that step the centre tap and the core's vb_run by +SENSE_STEP",
        f"Vct vtank ct {step(vtank_at, -SENSE_STEP)}",
        f"Vvb vb_run vb_core {step(vb_at, -SENSE_STEP)}",
        "Xcoil tank_p tank_n ct 0 coil",
        "Xdut tank_p tank_n vctrl vb_start vb_core vvar sel_start en b0 b1 b2 b3 vdd 0 vco_core",
        "",
        "* tank loads",
        *TANK_LOADS,
        "",
        "* vctrl at mid-window from a stiff bench source with C2 at the node",
        f"Vvc vc_src 0 {vdd / 2}",
        "Rvc vc_src vctrl 100",
        "Cvc vctrl 0 2.4p",
        "",
        "* controls from logic through 1 kohm",
        f"Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
        "Vwide wide_src 0 0",
        "Rwide wide_src wide 1k",
        f"Vsel sel_src 0 {pwl([(0.0, vdd), (CLASSC_STEP, vdd), (CLASSC_STEP + 100e-12, 0.0)])}",
        "Rsel sel_src sel_start 1k",
        *bit_sources(vdd, band, True),
        "",
        "* start-up kick, then the charge kicks into tank_p",
        "Ikick tank_n tank_p pwl(0 0 0.2n 0 0.3n 40u 0.4n 0)",
    ]
    for index, (time, charge) in enumerate(zip(kicks, charges)):
        points = [(0.0, 0.0), (time - KICK_WIDTH / 2, 0.0), (time, peak * charge / KICK_CHARGE),
                  (time + KICK_WIDTH / 2, 0.0)]
        lines.append(f"Ik{index} 0 tank_p {pwl(points)}")
    vectors = "v(tank_p) v(tank_n) v(vtank) i(Vct) v(lo) " + " ".join(f"v(xdut.{gate})" for gate in gates)
    lines += [
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {tstep:.4e} {stop:.6e} 0 {tstep:.4e}",
        f"wrdata isf.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors.split(), vtank_at, vb_at, stop


def read_isf_run(folder, vectors, kicks, charges, vdd, vtank_at, vb_at):
    wave = ngspice.read_wrdata(folder / "isf.txt", vectors)
    time = wave["time"]
    differential = wave["v(tank_p)"] - wave["v(tank_n)"]
    times, falling = zero_crossings(time, differential)
    rises = times[~falling]
    centres, cycle_frequency = cycle_frequencies(time, differential, 1)
    vtank_fit = noise.step_sensitivity(centres, cycle_frequency, vtank_at, SENSE_STEP, dwell=VTANK_DWELL)
    vb_fit = noise.step_sensitivity(centres, cycle_frequency, vb_at, SENSE_STEP, dwell=VB_DWELL)

    # A kick also starts a slow drift through the tank's common mode and the gate bias. It is
    # fitted with the gate bias line's own time constant from the vb_run step and kept apart.
    region = (times > kicks[0] - 2 * KICK_SPACING) & (times < kicks[-1] + 2 * KICK_SPACING)
    shifts, tails, residual = noise.kick_shifts(times[region], falling[region], kicks, SETTLE,
                                                guard=KICK_WIDTH / 2 + 1e-12, tail=vb_fit["tau"])
    phases, periods = noise.kick_phases(rises, kicks)

    # reference cycle just before the first kick
    before = rises[rises < kicks[0] - KICK_WIDTH]
    start, end = before[-2], before[-1]
    cycle = (time >= start) & (time <= end)
    amplitude = float(np.ptp(differential[cycle]) / 4)
    late = (time >= vtank_at - (end - start)) & (time <= vtank_at)
    drift = 100 * (float(np.ptp(differential[late]) / 4) / amplitude - 1)
    frequency = 1 / float(np.median(np.diff(before[-20:])))
    tank_current = loop.time_mean(time, wave["i(Vct)"], before[-21], end)
    if not tank_current > 0:
        raise noise.NoiseError(f"the core draws {tank_current:g} A from vtank, so i(Vct) is sensed backwards")
    lo_slope = noise.edge_slope(time, wave["v(lo)"], vdd, "rise", start=CLASSC_STEP + 20e-9)

    return {"wave": wave, "start": start, "end": end, "shifts": shifts, "tails": tails, "residual": residual,
            "phases": phases, "periods": periods, "charges": charges, "amplitude": amplitude,
            "amplitude_drift_pct": drift, "frequency": frequency, "tank_current": tank_current,
            "lo_slope": lo_slope, "vtank_fit": vtank_fit, "vb_fit": vb_fit}


# Pair at the bias points of the cycle

def pair_deck(header, pair, points):
    """Copies of each pair device held at the cycle's bias points, their drain noise summed into out."""
    lines = ["* noise bench: pair at the cycle's bias points", f".include {header}",
             "Vin in 0 dc 0 ac 1", "Rin in 0 1 noisy=0", "Rout out 0 1 noisy=0"]
    prints = []
    for k, (device, tank_v, gate_v) in enumerate(points):
        nets = []
        for net in device["nets"]:
            if net == device["tank"]:
                nets.append(f"d{k}")
            elif net == device["gate"]:
                nets.append(f"g{k}")
            else:
                nets.append("0")
        lines += [f"Xc{k} {' '.join(nets)} {device['model']} {device['parameters']}",
                  f"Vd{k} f{k} 0 {tank_v:.6f}", f"Vs{k} f{k} d{k} 0", f"Vg{k} g{k} 0 {gate_v:.6f}",
                  f"F{k} 0 out Vs{k} 1"]
        prints += [f"@m.xc{k}.m{device['model']}[vdsat]", f"i(vs{k})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"print {name}" for name in prints]
    lines += [f"noise v(out) Vin {SWEEP} 1", "setplot previous", "wrdata pair_noise.txt all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", prints


def pair_noise(folder, header, pair, run, gamma_phases, gamma):
    """Pair noise at each bias point of the cycle: its effective white and flicker densities through
    the ISF, and the low-frequency current noise that the pair draws from the centre tap."""
    wave = run["wave"]
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = run["start"] + phases / (2 * math.pi) * (run["end"] - run["start"])
    points = []
    for device in pair:
        tank = np.interp(times, wave["time"], wave[f"v({device['tank']})"])
        gate = np.interp(times, wave["time"], wave[f"v(xdut.{device['gate']})"])
        points += [(device, t, g) for t, g in zip(tank, gate)]
    deck, prints = pair_deck(header, pair, points)
    log = ngspice.run(deck, folder, "pair_noise", expect=["pair_noise.txt"])
    noise.check_noise_log(log, "pair_noise")
    values = read_prints(log, prints)
    frequency, columns = noise.read_noise(folder / "pair_noise.txt")
    devices = noise.device_noise(columns)

    rows = []
    effective_white = np.zeros(len(frequency))
    effective_flicker = np.zeros(len(frequency))
    drawn = np.zeros(len(frequency))
    for index, device in enumerate(pair):
        shift = 0.0 if device["tank"] == "tank_p" else math.pi
        local = noise.isf_at(gamma_phases, gamma, phases + shift)
        white, flicker = [], []
        for n in range(BIAS_POINTS):
            k = index * BIAS_POINTS + n
            _, tank_v, gate_v = points[k]
            name = f"m.xc{k}.m{device['model']}"
            if name not in devices:
                raise noise.NoiseError(f"the pair deck gave no noise for {name}")
            saturated = tank_v >= values[f"@m.xc{k}.m{device['model']}[vdsat]"]
            part = devices[name]
            kept = 1.0 if saturated else 0.0
            white.append(kept * np.clip(part["total"] - part["flicker"], 0, None))
            flicker.append(kept * part["flicker"])
            rows.append([device["name"], f"{phases[n]:.4f}", f"{tank_v:.4f}", f"{gate_v:.4f}",
                         f"{abs(values[f'i(vs{k})']):.5g}", int(saturated), f"{local[n]:.4f}",
                         f"{white[-1][0]:.4g}", f"{np.interp(1e6, frequency, flicker[-1]):.4g}"])
        effective_white += noise.cyclostationary_white(local, np.array(white))
        effective_flicker += noise.cyclostationary_flicker(local, np.array(flicker))
        ones = np.ones(BIAS_POINTS)
        drawn += (noise.cyclostationary_white(ones, np.array(white))
                  + noise.cyclostationary_flicker(ones, np.array(flicker)))
    with open(folder / "pair_bias.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "phase_rad", "v_tank", "v_gate", "id_a", "saturated", "gamma",
                         "white_a2_per_hz", "flicker_1mhz_a2_per_hz"])
        writer.writerows(rows)
    saturated = sum(row[5] for row in rows)
    return {"frequency": frequency, "white": effective_white, "flicker": effective_flicker,
            "drawn": drawn, "saturated": saturated, "points": len(rows)}


# Oscillator at its DC point in run mode

def mean_node(prefix, nodes):
    """VCVS chain whose last node carries the mean of NODES (inner nodes of xdut)."""
    lines = []
    previous = "0"
    for index, node in enumerate(nodes):
        here = f"{prefix}{index}" if index < len(nodes) - 1 else prefix
        lines.append(f"E{prefix}{index} {here} {previous} xdut.{node} 0 {1 / len(nodes):.8f}")
        previous = here
    return lines


def fm_network(sensitivities):
    """VCVS and RC chain whose node fm carries the frequency deviation in MHz.

    SENSITIVITIES lists (node, fit) with each fit as step_sensitivity gives it. The fast part of
    a fit goes through a noiseless high-pass of its time constant (1 ohm with tau farads).
    """
    lines = []
    previous = "0"
    terms = []
    for index, (node, fit) in enumerate(sensitivities):
        lines += [f"Eka{index} ka{index} 0 {node} 0 1",
                  f"Ckb{index} ka{index} kb{index} {max(fit['tau'], 1e-15):.6e}",
                  f"Rkb{index} kb{index} 0 1 noisy=0"]
        terms += [(f"ka{index}", fit["final"]), (f"kb{index}", fit["start"] - fit["final"])]
    for index, (node, value) in enumerate(terms):
        here = "fm" if index == len(terms) - 1 else f"fm{index}"
        lines.append(f"Efm{index} {here} {previous} {node} 0 {value / 1e6:.8g}")
        previous = here
    return lines


def vco_deck(header, netlist, vdd, band, sink, frequency, gates, varactor_gates, sensitivities):
    """Core, coil, bias cell and loads at the run-mode DC point, the core's mean current drawn from
    vtank. AC of the tank, its noise near the carrier, the noise at vtank, at the mean of the pair's
    gates and at the mean of the varactor gates, and the frequency deviation that they make
    together (with their correlation). The impedance at vtank is kept for the core's own current
    noise, which the pair draws through the centre tap."""
    lines = [
        "* noise bench: oscillator at its DC point",
        f".include {header}",
        f".include {netlist}",
        f".include {COIL}",
        f"Vdd vdd 0 {vdd}",
        "Xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        f"Isink vtank 0 dc {sink:.6e}",
        "Xcoil tank_p tank_n vtank 0 coil",
        "Xdut tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd 0 vco_core",
        *TANK_LOADS,
        "* ideal controls, so that no bench resistor adds noise",
        f"Vvc vctrl 0 {vdd / 2}",
        f"Ven en 0 {vdd}",
        "Vwide wide 0 0",
        "Vsel sel_start 0 0",
        *bit_sources(vdd, band, False),
        "Itest tank_n tank_p dc 0 ac 1",
        "Iload 0 vtank dc 0 ac 0",
        *mean_node("gmean", gates),
        *mean_node("vmean", varactor_gates),
        *fm_network(sensitivities),
    ]
    low, high = 0.6 * frequency, 1.4 * frequency
    # KLU breaks .noise, so these decks keep ngspice's default solver
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print v(vtank) v(gmean) v(vmean)",
        f"ac lin 161 {low:.6e} {high:.6e}",
        "let zr = real(v(tank_p) - v(tank_n))",
        "let zi = imag(v(tank_p) - v(tank_n))",
        "wrdata tank_ac.txt zr zi",
        "destroy all",
        "alter @itest[acmag]=0",
        "alter @iload[acmag]=1",
        f"ac {SWEEP}",
        "let zvr = real(v(vtank))",
        "let zvi = imag(v(vtank))",
        "wrdata vtank_ac.txt zvr zvi",
        "destroy all",
        "alter @iload[acmag]=0",
        "alter @itest[acmag]=1",
        f"noise v(tank_p,tank_n) Itest lin 3 {0.999 * frequency:.6e} {1.001 * frequency:.6e} 1",
        "setplot previous",
        "wrdata noise_tank.txt all",
    ]
    for name, output in (("vtank", "v(vtank)"), ("gates", "v(gmean)"), ("varactor", "v(vmean)"), ("fm", "v(fm)")):
        lines += ["destroy all", f"noise {output} Itest {SWEEP} 1", "setplot previous",
                  f"wrdata noise_{name}.txt all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_inductance(path):
    """Differential inductance (H) from the tank's admittance at its DC-point resonance."""
    frequency, columns = model.read_sweep(path, ["zr", "zi"])
    admittance = 1 / (columns["zr"] + 1j * columns["zi"])
    susceptance = admittance.imag
    crossing = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(crossing) != 1:
        raise noise.NoiseError(f"the tank's susceptance crosses zero {len(crossing)} times in the sweep")
    k = crossing[0]
    omega = 2 * math.pi * frequency
    slope = (susceptance[k + 1] - susceptance[k]) / (omega[k + 1] - omega[k])
    resonance = omega[k] - susceptance[k] / slope
    capacitance = slope / 2
    return 1 / (resonance ** 2 * capacitance), resonance / (2 * math.pi)


# Pump, filter and clock edges

def pump_deck(header, netlist, vdd):
    """Pump with both switches on, as during the reset pulse in lock, vctrl held at mid-window."""
    return "\n".join([
        "* noise bench: pump on",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vsel sel_start 0 0",
        f"Vwide wide 0 {vdd}",
        "Xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
        f"Vok ref_ok 0 {vdd}", "Vhold hold 0 0",
        "Xcp up upb dn dnb en ref_ok hold icp_ref vmid vc vdd 0 cp",
        f"Vf fv 0 {vdd / 2}", "Vs fv vc 0", "Hout out 0 Vs 1", "Rout out 0 1 noisy=0",
        "Vin in 0 dc 0 ac 1", "Rin in 0 1 noisy=0",
        ".control", "set wr_singlescale", "set wr_vecnames", "op", "print i(vs)",
        f"noise v(out) Vin {SWEEP} 1", "setplot previous", "wrdata noise_pump.txt all",
        ".endc", ".end"]) + "\n"


def filter_deck(header, netlist, vdd, load):
    """Filter on vctrl with the pump's switches off, the window monitor and the oscillator's load."""
    return "\n".join([
        "* noise bench: filter",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vsel sel_start 0 0",
        f"Vwide wide 0 {vdd}",
        "Xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
        f"Vok ref_ok 0 {vdd}", "Vhold hold 0 0",
        "Xcp up upb dn dnb en ref_ok hold icp_ref vmid vctrl vdd 0 cp",
        "Xlpf vctrl 0 lpf",
        "Xmon vctrl vwin_lo vwin_hi en vc_lo vc_hi vdd 0 vmon",
        f"Cload vctrl 0 {load:.6e}",
        "* holds the DC point only, far below the offsets",
        "Rdc vctrl vmid 1e12 noisy=0",
        "Vin in 0 dc 0 ac 1", "Rin in 0 1 noisy=0",
        ".control", "set wr_singlescale", "set wr_vecnames", "op", "print v(vctrl)",
        f"noise v(vctrl) Vin {SWEEP} 1", "setplot previous", "wrdata noise_filter.txt all",
        ".endc", ".end"]) + "\n"


def edges_deck(header, netlist, vdd, stop):
    """Divider chain, reference buffer, detector and pump running, for the edge slopes."""
    period = NOMINAL_PERIOD
    return "\n".join([
        "* noise bench: clock edges",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vsel sel_start 0 0",
        f"Vwide wide 0 {vdd}",
        "Xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        f"Vlo lo_src 0 pulse(0 {vdd} 0.1n 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
        "Rlo lo_src lo_pin 50",
        "Xlo1p lo_b lo_pin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xlo1n lo_b lo_pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xlo2p lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
        "Xlo2n lo lo_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xdiv1 lo d2 vdd 0 tspc_div2_fast",
        "Xdiv2 d2 d4 vdd 0 tspc_div2_fast",
        "Xdiv3 d4 d8 vdd 0 tspc_div2",
        "Xdiv4 d8 d16 vdd 0 tspc_div2",
        "Xdiv5 d16 fb vdd 0 tspc_div2",
        "cwfb fb 0 10f",
        f"Vref ref_src 0 pulse(0 {vdd} 1n 100p 100p {0.5 / REFERENCE_HZ - 100e-12:.6e} {1 / REFERENCE_HZ:.6e})",
        "Rref ref_src ref_in 50",
        "Xref ref_in ref ref_ok vdd 0 refbuf",
        "Xrdiv ref clk_logic vdd 0 refdiv2",
        "Xfdiv fb clk_count vdd 0 fbdiv4",
        "cload_logic clk_logic 0 50f",
        "cload_count clk_count 0 30f",
        "Xpfd ref fb up upb dn dnb late vdd 0 pfd",
        "Vhold hold 0 0",
        "Xcp up upb dn dnb en ref_ok hold icp_ref vmid vctrl vdd 0 cp",
        "Xlpf vctrl 0 lpf",
        f".ic v(vctrl)={vdd / 2}",
        ".options method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(d2) v(d4) v(d8) v(d16) v(fb) v(ref) v(upb) v(dn)",
        f"tran 3p {stop:.6e} 0 3p",
        "wrdata edges.txt v(d2) v(d4) v(d8) v(d16) v(fb) v(ref) v(upb) v(dn)",
        ".endc", ".end"]) + "\n"


# Each edge the loop compares: (block in the logic deck, its output, forced inner node and level,
# the edge's sense at the output, the node whose slope is measured)
EDGES = [
    ("buffer", "xb", "lo", ("xb.xon", 0), "rise", "lo"),
    ("divider", "xd1", "d2", ("xd1.qb", 0), "rise", "d2"),
    ("divider", "xd2", "d4", ("xd2.qb", 0), "rise", "d4"),
    ("divider", "xd3", "d8", ("xd3.qb", 0), "rise", "d8"),
    ("divider", "xd4", "d16", ("xd4.qb", 0), "rise", "d16"),
    ("divider", "xd5", "fb", ("xd5.qb", 0), "rise", "fb"),
    ("refbuf", "xr", "ref", ("xr.refb", 0), "rise", "ref"),
    ("pfd", "xpr.xou", "upb_r", ("xpr.xou.n2", 1), "fall", "upb"),
    ("pfd", "xpr.xod", "dn_r", ("xpr.xod.n3", 0), "rise", "dn"),
    ("pfd", "xpf.xou", "upb_f", ("xpf.xou.n2", 0), "rise", "upb"),
    ("pfd", "xpf.xod", "dn_f", ("xpf.xod.n3", 1), "fall", "dn"),
]
INNER_NODES = {"cml2cmos": ["xon"], "tspc_div2_fast": ["qb"], "tspc_div2": ["qb"], "refbuf": ["refb"],
               "pfd_outs": ["n2", "n3"]}


def logic_deck(header, netlist, vdd):
    """Each edge's output held at mid-rail with its driver on (the inner node before it forced to a
    rail), and the current noise of the drivers summed into out."""
    lines = [
        "* noise bench: edge drivers at mid-rail",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vsel sel_start 0 0",
        f"Vwide wide 0 {vdd}",
        "Xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        "Xb vtank vtank icml_ref en lo vdd 0 cml2cmos",
        f"Xd1 vdd d2 vdd 0 tspc_div2_fast",
        f"Xd2 vdd d4 vdd 0 tspc_div2_fast",
        f"Xd3 vdd d8 vdd 0 tspc_div2",
        f"Xd4 vdd d16 vdd 0 tspc_div2",
        f"Xd5 vdd fb vdd 0 tspc_div2",
        "Xr 0 ref ref_ok vdd 0 refbuf",
        "Xpr 0 0 up_r upb_r dn_r dnb_r late_r vdd 0 pfd",
        "Xpf 0 0 up_f upb_f dn_f dnb_f late_f vdd 0 pfd",
        "Vin in 0 dc 0 ac 1", "Rin in 0 1 noisy=0", "Rout out 0 1 noisy=0",
    ]
    for index, (_, _, output, (inner, level), _, _) in enumerate(EDGES):
        lines += [f"Vn{index} {inner} 0 {level * vdd}",
                  f"Vf{index} f{index} 0 {vdd / 2}", f"Vs{index} f{index} {output} 0",
                  f"F{index} 0 out Vs{index} 1"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"print i(vs{index})" for index in range(len(EDGES))]
    lines += ["noise v(out) Vin dec 1 1e8 1e9 1", "setplot previous", "wrdata noise_edges.txt all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_budget(folder, header, netlist, cells, vdd, lo_slope):
    """Time noise of each compared edge from its driver's noise and its slope."""
    for cell, nodes in INNER_NODES.items():
        missing = [node for node in nodes if node not in cells.subcircuit(cell).inner_nodes()]
        if missing:
            raise noise.NoiseError(f"{cell} has no node {', '.join(missing)} to hold its driver on")

    stop = 1 / REFERENCE_HZ + 3.5e-9
    ngspice.run(edges_deck(header, netlist, vdd, stop), folder, "edges", expect=["edges.txt"])
    names = ["v(d2)", "v(d4)", "v(d8)", "v(d16)", "v(fb)", "v(ref)", "v(upb)", "v(dn)"]
    wave = ngspice.read_wrdata(folder / "edges.txt", names)
    slopes = {"lo": lo_slope}
    for source, _, _, _, edge, node in EDGES:
        if node != "lo":
            slopes[(node, edge)] = noise.edge_slope(wave["time"], wave[f"v({node})"], vdd, edge, start=1e-9)

    log = ngspice.run(logic_deck(header, netlist, vdd), folder, "edge_noise", expect=["noise_edges.txt"])
    noise.check_noise_log(log, "edge_noise")
    currents = read_prints(log, [f"i(vs{index})" for index in range(len(EDGES))])
    _, columns = noise.read_noise(folder / "noise_edges.txt")
    devices = noise.device_noise(columns)

    variances = {}
    rows = []
    for index, (source, block, output, _, edge, node) in enumerate(EDGES):
        path = block.split(".")
        density = sum(float(part["total"][-1] - part["flicker"][-1]) for name, part in devices.items()
                      if noise.instance_path(name)[:len(path)] == path)
        slope = slopes["lo"] if node == "lo" else slopes[(node, edge)]
        sigma = noise.edge_jitter(density, abs(currents[f"i(vs{index})"]), slope, vdd)
        variances[source] = variances.get(source, 0.0) + sigma ** 2
        rows.append([source, output, edge, f"{slope:.5g}", f"{abs(currents[f'i(vs{index})']):.5g}",
                     f"{density:.5g}", f"{sigma * 1e15:.3f}"])
    with open(folder / "edges.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "output", "edge", "slope_v_per_s", "on_current_a", "white_a2_per_hz",
                         "sigma_fs"])
        writer.writerows(rows)
    return variances


# Budget

def interpolate(frequency, values, at):
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(values))))


def write_table(path, frequency, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + list(columns))
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}"] + [f"{columns[name][index]:.6g}" for name in columns])


def device_group(name, groups, bias_lines):
    """Source that a device contribution belongs to: the core's own group, the bias cell's line
    (from BIAS_LINES, vtank where none is given), the coil, or other."""
    path = noise.instance_path(name)
    if path[0] == "xdut":
        return groups.get(path[1], "other") if len(path) > 1 else "other"
    if path[0] == "xcoil":
        return "coil"
    if path[0] == "xbias":
        return bias_lines.get(name, "vtank")
    return "other"


def main():
    header, netlist = (path.resolve() for path in ngspice.signoff_files())
    folder = ngspice.work_dir("build/dev/noise/bench").resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt_027C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    cells = read_netlist(netlist)

    _, devices = noise.core_devices(cells)
    pair = noise.pair_devices(devices)
    groups = noise.core_groups(devices, pair)
    gates = sorted({device["gate"] for device in pair})
    varactor_gates = sorted({nets[1] for _, model_name, nets, _ in devices
                             if "fet" in model_name and len(nets) == 4 and nets[0] == nets[2] == "vctrl"})
    if not varactor_gates:
        raise noise.NoiseError("the core has no varactor with its channel on vctrl")

    # the model's fit runs in its own process beside the ISF transient
    pool = concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork"))
    fitting = pool.submit(model.fit, header, netlist, folder / "model", corner, vdd, every_band=False)
    try:
        if corner in PRESETS:
            band = int(PRESETS[corner]["band"])
        else:
            band = int(fitting.result()["fit_band"])

        # ISF transient
        kicks, charges = kick_plan()
        deck, vectors, vtank_at, vb_at, _ = isf_deck(header, netlist, vdd, band, gates, kicks, charges)
        ngspice.run(deck, folder, "isf", expect=["isf.txt"])
        run = read_isf_run(folder, vectors, kicks, charges, vdd, vtank_at, vb_at)
        f0 = run["frequency"]

        # pump and clock edges
        log = ngspice.run(pump_deck(header, netlist, vdd), folder, "pump_noise", expect=["noise_pump.txt"])
        noise.check_noise_log(log, "pump_noise")
        frequency, columns = noise.read_noise(folder / "noise_pump.txt")
        pump_flicker = sum(part["flicker"] for part in noise.device_noise(columns).values())
        pump_white = columns["onoise_spectrum"] ** 2 - pump_flicker
        variances = edge_budget(folder, header, netlist, cells, vdd, run["lo_slope"])

        params = fitting.result()
    finally:
        pool.shutdown()

    # loop from the model's fit at mid-window
    vmid = vdd / 2
    point = model.loop_point(params, int(params["fit_band"]), vmid)
    kvco, icp = point["kvco_hz_per_v"], point["icp_a"]
    gain = model.open_loop_gain(frequency, icp, kvco, params["lpf_r"], params["lpf_c1"], params["lpf_c2"],
                                params["varactor_pole_tau"], params["varactor_zero_tau"],
                                0.5 / params["ref_frequency"])
    lag = (1 + 2j * math.pi * frequency * params["varactor_zero_tau"]) / (
        1 + 2j * math.pi * frequency * params["varactor_pole_tau"])

    # oscillator at its DC point: inductance for q_max, noise near the carrier and at baseband.
    # A varactor gate that rises lowers the gate-to-channel voltage, so it counts as -Kvco.
    lines = [("vtank", run["vtank_fit"]), ("gmean", run["vb_fit"]),
             ("vmean", {"final": -kvco, "start": -kvco, "tau": 0.0})]
    log = ngspice.run(vco_deck(header, netlist, vdd, band, run["tank_current"], f0, gates, varactor_gates, lines),
                      folder, "vco_noise", expect=["tank_ac.txt", "noise_tank.txt", "noise_vtank.txt",
                                                   "noise_gates.txt", "noise_varactor.txt", "noise_fm.txt",
                                                   "vtank_ac.txt"])
    noise.check_noise_log(log, "vco_noise")
    inductance, dc_resonance = tank_inductance(folder / "tank_ac.txt")
    # q_max of one tank node: twice the differential capacitance that tunes the coil to the carrier,
    # times the node's peak swing
    q_max = 2 / ((2 * math.pi * f0) ** 2 * inductance) * run["amplitude"]

    # ISF
    normal = slice(0, KICKS)
    gamma_all = noise.isf_samples(run["shifts"], run["periods"], run["charges"], q_max)
    phases, gamma = run["phases"][normal], gamma_all[normal]
    gamma_rms, gamma_dc = noise.isf_rms(phases, gamma), noise.isf_dc(phases, gamma)
    expected = noise.isf_at(phases, gamma, run["phases"][KICKS:])
    linearity = 100 * float(np.max(np.abs(gamma_all[KICKS:] - expected))) / float(np.max(np.abs(gamma)))
    tail = noise.isf_samples(run["tails"], run["periods"], run["charges"], q_max)[normal]
    differential = gamma - noise.isf_at(phases, gamma, phases + math.pi)
    differential_rms = noise.isf_rms(phases, differential)
    with open(folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kick", "time_ns", "phase_rad", "charge_fc", "shift_fs", "gamma", "tail_fs",
                         "doubled"])
        for index in range(len(kicks)):
            writer.writerow([index, f"{kicks[index] * 1e9:.4f}", f"{run['phases'][index]:.4f}",
                             f"{charges[index] * 1e15:.2f}", f"{run['shifts'][index] * 1e15:.3f}",
                             f"{gamma_all[index]:.5f}", f"{run['tails'][index] * 1e15:.3f}",
                             int(index >= KICKS)])

    # pair through the ISF at the cycle's bias points, and through vtank with the current it draws
    pair_run = pair_noise(folder, header, pair, run, phases, gamma)
    if not np.allclose(pair_run["frequency"], frequency, rtol=1e-6):
        raise noise.NoiseError("the pair's noise has another frequency grid")
    L = {source: np.zeros(len(frequency)) for source in SOURCES}
    pair_white = noise.white_current_noise(1.0, pair_run["white"], q_max, frequency)
    pair_flicker = noise.flicker_current_noise(1.0, pair_run["flicker"], q_max, frequency)
    above = np.nonzero(pair_flicker < pair_white)[0]
    pair_corner = frequency[above[0]] if len(above) and above[0] > 0 else None
    L["pair"] = pair_white + pair_flicker
    found, columns = model.read_sweep(folder / "vtank_ac.txt", ["zvr", "zvi"])
    if not np.allclose(found, frequency, rtol=1e-6):
        raise noise.NoiseError("vtank_ac.txt has another frequency grid")
    supply = np.abs(columns["zvr"] + 1j * columns["zvi"])
    L["pair"] += noise.fm_noise(noise.sensitivity_at(run["vtank_fit"], frequency),
                                supply ** 2 * pair_run["drawn"], frequency)

    # stationary sources on the tank, as a differential current near the carrier
    _, columns = noise.read_noise(folder / "noise_tank.txt")
    impedance = columns["onoise_spectrum"][1] / columns["inoise_spectrum"][1]
    for name, part in noise.device_noise(columns).items():
        group = device_group(name, groups, {})
        if group != "pair":
            L[group] += noise.white_current_noise(differential_rms, float(part["total"][1]) / impedance ** 2,
                                                  q_max, frequency)

    # baseband noise of vtank, the pair's gates and the varactors, turned into frequency together
    per_line = {}
    for name in ("vtank", "gates", "varactor"):
        found, columns = noise.read_noise(folder / f"noise_{name}.txt")
        if not np.allclose(found, frequency, rtol=1e-6):
            raise noise.NoiseError(f"noise_{name}.txt has another frequency grid")
        per_line[name] = noise.device_noise(columns)
    weights = {"vtank": abs(noise.sensitivity_at(run["vtank_fit"], 1e6)) ** 2,
               "gates": abs(noise.sensitivity_at(run["vb_fit"], 1e6)) ** 2, "varactor": kvco ** 2}
    at = int(np.argmin(np.abs(frequency - 1e6)))
    carrier_line = {}
    for name in per_line["vtank"]:
        share = {line: weights[line] * per_line[line].get(name, {"total": np.zeros(len(frequency))})["total"][at]
                 for line in weights}
        carrier_line[name] = {"vtank": "vtank", "gates": "bias", "varactor": "varactor"}[max(share, key=share.get)]
    _, columns = noise.read_noise(folder / "noise_fm.txt")
    for name, part in noise.device_noise(columns).items():
        group = device_group(name, groups, carrier_line)
        if group != "pair":
            L[group] += part["total"] * 1e12 / frequency ** 2 / 2

    # filter
    log = ngspice.run(filter_deck(header, netlist, vdd, params["vctrl_load"]), folder, "filter_noise",
                      expect=["noise_filter.txt"])
    noise.check_noise_log(log, "filter_noise")
    found, columns = noise.read_noise(folder / "noise_filter.txt")
    if not np.allclose(found, frequency, rtol=1e-6):
        raise noise.NoiseError("the filter's noise has another frequency grid")
    L["filter"] = noise.fm_noise(kvco * lag, columns["onoise_spectrum"] ** 2, frequency)

    duty = params["pfd_reset_delay"] * params["ref_frequency"]
    L["pump"] = noise.pump_noise(noise.gated_pump_psd(pump_white, pump_flicker, duty), icp)
    for source in ("pfd", "divider", "refbuf"):
        L[source] = np.full(len(frequency), noise.edge_noise(variances[source], params["ref_frequency"]))
    L["buffer"] = np.full(len(frequency), noise.edge_noise(variances["buffer"], f0))

    # shaping and jitter
    shaping = {"vco": noise.vco_shaping(gain), "reference": noise.reference_shaping(gain, DIVIDE)}
    shaped = {}
    for source in SOURCES:
        if source in VCO_SOURCES:
            shaped[source] = L[source] * shaping["vco"]
        elif source in REFERENCE_SOURCES:
            shaped[source] = L[source] * shaping["reference"]
        else:
            shaped[source] = L[source]
    total = sum(shaped.values())
    free = sum(L[source] for source in VCO_SOURCES if source != "filter")
    jitter = noise.integrated_jitter(frequency, total, f0, LOW, HIGH)

    write_table(folder / "sources.csv", frequency,
                {**{f"{name}_ssb": L[name] for name in SOURCES}, "vco_free_ssb": free,
                 "vco_shaping": shaping["vco"], "reference_shaping": shaping["reference"]})
    write_table(folder / "shaped.csv", frequency, {**{name: shaped[name] for name in SOURCES}, "total": total})
    with open(folder / "sensitivity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "start_hz_per_v", "final_hz_per_v", "tau_s"])
        for name in ("vtank_fit", "vb_fit"):
            fit = run[name]
            writer.writerow([name[:-4], f"{fit['start']:.5g}", f"{fit['final']:.5g}", f"{fit['tau']:.4g}"])

    pool.shutdown()
    usage = resource.getrusage(resource.RUSAGE_SELF)
    cpu = ngspice.children_cpu_s() + usage.ru_utime + usage.ru_stime

    print("note: every jitter and phase-noise figure is an estimate from simulated sensitivities "
          "and device noise")
    figures = [
        ("jitter_ps", jitter * 1e12),
        ("isf_rms", gamma_rms),
        ("isf_dc", gamma_dc),
        ("isf_differential_rms", differential_rms),
        ("isf_linearity_pct", linearity),
        ("isf_tail_rms", noise.isf_rms(phases, tail)),
        ("isf_tail_dc", noise.isf_dc(phases, tail)),
        ("isf_fit_residual_fs", run["residual"] * 1e15),
        ("isf_kicks", len(phases)),
        ("q_max_fc", q_max * 1e15),
        ("tank_inductance_nh", inductance * 1e9),
        ("dc_resonance_ghz", dc_resonance / 1e9),
        ("carrier_ghz", f0 / 1e9),
        ("amplitude_v", run["amplitude"]),
        ("amplitude_drift_pct", abs(run["amplitude_drift_pct"])),
        ("tank_current_ma", run["tank_current"] * 1e3),
        ("pair_saturated_points", pair_run["saturated"]),
        ("pair_bias_points", pair_run["points"]),
        ("vtank_impedance_1mhz_ohm", float(np.interp(1e6, frequency, supply))),
        ("kvtank_mhz_per_v", abs(run["vtank_fit"]["final"]) / 1e6),
        ("kvtank_fast_mhz_per_v", abs(run["vtank_fit"]["start"]) / 1e6),
        ("kvb_mhz_per_v", abs(run["vb_fit"]["final"]) / 1e6),
        ("kvb_tau_ns", run["vb_fit"]["tau"] * 1e9),
        ("kvco_mhz_per_v", kvco / 1e6),
        ("icp_ua", icp * 1e6),
        ("bandwidth_mhz", point["bandwidth_hz"] / 1e6),
        ("pump_duty_pct", 100 * duty),
    ]
    if pair_corner is not None:
        figures.append(("pair_flicker_corner_mhz", pair_corner / 1e6))
    else:
        print("note: the pair's upconverted flicker noise does not cross its white noise inside 10 kHz to 100 MHz")
    for offset, label in ((1e6, "1mhz"), (10e6, "10mhz")):
        for source in SOURCES:
            figures.append((f"pn_{label}_{source}_dbc", 10 * math.log10(interpolate(frequency, shaped[source], offset))))
        figures.append((f"pn_{label}_total_dbc", 10 * math.log10(interpolate(frequency, total, offset))))
        figures.append((f"pn_{label}_vco_free_dbc", 10 * math.log10(interpolate(frequency, free, offset))))
    for source in SOURCES:
        figures.append((f"jitter_{source}_fs", noise.integrated_jitter(frequency, shaped[source], f0, LOW, HIGH) * 1e15))
    figures.append(("noise_cpu_s", cpu))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, noise.NoiseError, model.ModelError, loop.LoopError,
            NetlistError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
