#!/usr/bin/env python3
"""Detector, pump and filter testbench: balance point, reference spur, pump currents and enable."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from komtra import ngspice
from komtra import pump
from komtra.netlist import read_netlist
from komtra.waveform import fundamental

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 4.8e9
EDGE = 2e-9
# Each cycle's charge is taken from a quarter period before its reference edge, so that the
# falling clock edges half a period later never sit on a window's end.
WINDOW_LEAD = PERIOD / 4
LOOP_STEP = 10e-12
# The trapezoidal rule slows the tank by (2 pi f h)^2 / 12, so the gain run corrects every
# frequency for its step. Corrected, 30 steps a cycle gave the frequencies of 50 steps within
# 0.01% and Kvco within 0.3% at tt.
VCO_STEP = 1 / TARGET_HZ / 30

# Balance search, one run of three lags per try. The lags stay within 20 ps of each other,
# because the pump's current at 150 MHz is interpolated between them as well. A run needs no
# warm-up cycle, because the detector starts idle and the pump's bias lines at DC. Without
# one the charges at typical moved by at most 0.16 fC and the balance by 0.15 ps.
# A run pauses after its second cycle and takes the third only when the first two leave zero
# unbracketed. The first guesses at the low and high points lay above their balance at tt
# and ff, so the second cycle looks below the first.
SWEEP = (0.0, -20e-12, 20e-12)
SEARCH_RUNS = 6
# a feedback edge ahead of the first reference edge must still fall after time zero
SEARCH_LIMIT = EDGE - 0.2e-9
# A feedback edge behind the reference has no such bound: its up pulse and the reset after
# it must only end inside the cycle's window, which closes 5 ns after the reference edge.
# A pump whose up tail is a third of its dn tail balanced 1.6 to 2.1 ns behind over the
# window at ss (scratch run of the pump fault on the extracted core).
LATE_LIMIT = PERIOD / 2
# A working pump balanced between 28 ps ahead and 5 ps behind at the lock point, over the
# three corners and ten mismatch samples at typical, so its search starts 10 ps ahead.
LOCK_BALANCE = -10e-12
# At a fixed lag the net charge per cycle moves by about 90 fC per volt of vctrl at every
# corner (schematic). Over the slope of the charge against lag at the lock point that
# gives the first guess of how far the balance moves with vctrl.
CHARGE_PER_VOLT = 90e-15

# Pump enable, 1.5 ns ahead of the first reference edge. Its runs may take steps of up to
# 20 ps, because the enable error compares two runs with the same pulses. Against 10 ps the
# charges moved by up to 0.8 fC of 410 fC and the errors by less than 0.02 points at tt and ff.
ENABLE_LAG = 1e-9
ENABLE_LEAD = 1.5e-9
ENABLE_STEP = 20e-12

# Oscillator gain, run mode after the class-C step. Each level still settles 7 ns after its
# step, and levels of 9 ns measured over their last 2 ns, at 30 corrected steps a cycle, kept
# Kvco within 1% of 12 ns levels measured over 5 ns at 50 steps at tt, ss and ff. The first
# level waits 60 ns for the class-C step, because 45 ns moved Kvco at the lock point by 2.2%
# at ss.
SELECT_AT = 12e-9
CLASSC_SETTLE = 60e-9
KVCO_STEP = 0.05
DWELL = 9e-9
MEASURE = 2e-9
# The drift between the two lower levels of a point may be as large as the step itself,
# because only its curvature over two dwells enters the gain, a few percent at most.
DRIFT_LIMIT = 1.0


class BenchError(RuntimeError):
    pass


def window_points(vdd, lock):
    """Lock point and both ends of the inner window."""
    half = 0.35 * (vdd - 0.9)
    return {"lock": lock, "low": vdd / 2 - half, "high": vdd / 2 + half}


def lock_point(corner):
    try:
        from komtra import presets
    except ImportError as error:
        raise BenchError(f"the loop presets cannot be read ({error})")
    if corner not in presets.PRESETS:
        raise BenchError(f"komtra/presets.py holds no lock point for corner {corner}")
    entry = presets.PRESETS[corner]
    band, vctrl = int(entry["band"]), float(entry["vctrl_v"])
    if not 0 <= band <= 15:
        raise BenchError(f"preset band {band} is outside 0 to 15")
    return band, vctrl


def corners(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def pwl(points):
    return f"pwl({corners(points)})"


def steps(levels, vdd, edge=100e-12):
    """Logic level from a list of (time, high) changes, through a real edge."""
    points = [(0.0, vdd * levels[0][1])]
    for at, high in levels[1:]:
        points += [(at, points[-1][1]), (at + edge, vdd * high)]
    return points


def feedback_source(vdd, lags, cycles):
    """Feedback pulses one reference period apart, each with its own lag.

    The source is inverted by the previous stage, so fb rises where it falls.
    """
    points = [(0.0, vdd)]
    for k in range(cycles):
        lag = lags[min(k, len(lags) - 1)]
        fall = EDGE + k * PERIOD + lag
        rise = fall + PERIOD / 2
        points += [(fall, vdd), (fall + 50e-12, 0.0), (rise, 0.0), (rise + 50e-12, vdd)]
    return points


def deck(header, netlist, coil, vdd, name, stop, step, code, vctrl, *, loop=True,
         lags=None, cycles=0, pump_on=None, core_on=False, start_ic=None, nodeset=None, kick=False,
         vectors=("i(vhold)", "v(vctrl)"), analysis=None, control=True, klu=True):
    """The bench netlist. Without LOOP it stops after the oscillator and its bias.

    Every kit device of the oscillator deck comes first and in the same order in the
    loop deck, so that a mismatch sample draws the same devices in every run. Only the
    sources and the initial state change between runs.

    VCTRL is a level or a list of (time, level) for the source that holds vctrl through 1 ohm.
    LAGS gives the feedback lag of each cycle (none for still clocks), PUMP_ON a list of
    (time, high) for the pump's enable, START_IC the (up, dn) detector state at the
    transient's operating point, NODESET the state at any other operating point (START_IC
    unless given), and ANALYSIS control lines in place of the transient. Without CONTROL
    the deck holds the circuit only, for a session that sends its own commands. KLU gives
    the default solver's transients in less time, but not its ac results, so an ac run
    goes without it.
    """
    bits = [(code >> index) & 1 for index in range(4)]
    hold_source = pwl(vctrl) if isinstance(vctrl, list) else f"dc {vctrl} ac 1"
    select = pwl(steps([(0.0, 0), (SELECT_AT, 1)] if core_on else [(0.0, 1)], vdd))
    kick_source = "pwl(0 0 0.2n 0 0.3n 20u 0.4n 0)" if kick else "dc 0"
    lines = [
        "* detector, pump and filter testbench",
        f".include {header}",
        f".include {netlist}",
        f".include {coil}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* logic pins, locked state in run mode",
        f"Vbias_en bias_en 0 {vdd}",
        f"Vwide wide 0 {vdd}",
        f"Vcore_en core_en 0 {vdd if core_on else 0}",
        *[f"Vb{index} b{index} 0 {vdd * bit}" for index, bit in enumerate(bits)],
        f"Vsel selsrc 0 {select}",
        "Rsel selsrc sel_in 50",
        "",
        "* bias, with the buffer's input diode on icml_ref",
        "Xbias bias_en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp",
        "+ vwin_lo vwin_hi vdd vss bias",
        "XMcml icml_ref icml_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Camp vref_amp vss 5f",
        "",
        "* oscillator on vctrl, coil on vtank",
        "Xcore tank_p tank_n vctrl vb_start vb_run vvar sel_start core_en b0 b1 b2 b3 vdd vss vco_core",
        "Xcoil tank_p tank_n vtank vss coil",
        f"Ikick tank_n tank_p {kick_source}",
        "XMsp sel_start sel_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMsn sel_start sel_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* vctrl held through 1 ohm",
        f"Vhold hold_src 0 {hold_source}",
        "Rhold hold_src vctrl 1",
        "",
    ]
    if loop:
        if lags is None:
            ref = fb = f"dc {vdd}"
        else:
            ref = f"pulse({vdd} 0 {EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})"
            fb = pwl(feedback_source(vdd, lags, cycles))
        up, dn = start_ic or (0, 0)
        set_up, set_dn = nodeset or (up, dn)
        lines += [
            "* window monitor on vctrl, flip-flop inputs on its flags",
            "Xmon vctrl vwin_lo vwin_hi bias_en vc_lo vc_hi vdd vss vmon",
            "Clo vc_lo vss 5f",
            "Chi vc_hi vss 5f",
            "",
            "* pump enable from the logic, reference present",
            f"Vpen pensrc 0 {pwl(steps(pump_on or [(0.0, 1)], vdd))}",
            "Rpen pensrc pen_in 50",
            "XMpp cp_en_b pen_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XMpn cp_en_b pen_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
            "XMqp cp_en cp_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XMqn cp_en cp_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
            f"Vref_ok ref_ok 0 {vdd}",
            "Vhold_pin hold 0 0",
            "",
            "* clocks through 50 ohm and an inverter for the previous stage",
            f"Vref refsrc 0 {ref}",
            f"Vfb fbsrc 0 {fb}",
            "Rref refsrc refin 50",
            "Rfb fbsrc fbin 50",
            "XMrp ref refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XMrn ref refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XMfp fb fbin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XMfn fb fbin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "",
            "Xpfd ref fb up upb dn dnb late vdd vss pfd",
            "Xcp up upb dn dnb cp_en ref_ok hold icp_ref vmid vctrl vdd vss cp",
            "Xlpf vctrl vss lpf",
            "Clate late vss 5f",
            "",
            "* Start the detector in a known state. A flip-flop left set by the operating point can",
            "* make it read a lag L as a lead of one period less L, with long dn pulses.",
            f".ic v(xpfd.qu)={vdd * up} v(xpfd.qd)={vdd * dn}",
            f".nodeset v(xpfd.qu)={vdd * set_up} v(xpfd.qd)={vdd * set_dn}",
            "",
        ]
    if klu:
        lines += [".options klu", ""]
    if control:
        run = analysis or [
            f"save {' '.join(vectors)}",
            f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
            f"wrdata {name}.txt {' '.join(vectors)}",
        ]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", *run, ".endc"]
    lines += [".end", ""]
    return "\n".join(lines)


class Bench:
    def __init__(self, header, netlist, vdd, folder, code):
        self.header, self.netlist, self.vdd, self.folder, self.code = header, netlist, vdd, folder, code
        self.session = None
        self.coil = ROOT / "models" / "coil.spice"
        if not self.coil.is_file():
            raise BenchError("models/coil.spice is missing")
        cells = read_netlist(netlist)
        for cell in ("pfd", "cp", "lpf", "vco_core", "bias", "vmon"):
            if not cells.has(cell):
                raise BenchError(f"{cell} is not among the bench's cells")

    def run(self, name, stop, step, vctrl, vectors, **options):
        text = deck(self.header, self.netlist, self.coil, self.vdd, name, stop, step, self.code,
                    vctrl, vectors=vectors, **options)
        ngspice.run(text, self.folder, name, expect=[f"{name}.txt"])
        return ngspice.read_wrdata(self.folder / f"{name}.txt", list(vectors))

    def open_session(self, vctrl):
        """Session on the loop deck for the enable and balance runs, detector idle at the start."""
        text = deck(self.header, self.netlist, self.coil, self.vdd, "loop", 0, LOOP_STEP, self.code,
                    vctrl, lags=[0.0], cycles=1, control=False)
        self.session = ngspice.Session(text, self.folder, "loop")
        self.session.send("loop_vectors", ["save i(vhold)"])
        return self.session

    def loop_run(self, name, stop, vctrl, lags, pump_on=((0.0, 1),), step=LOOP_STEP, pause=None):
        """Pump current into vctrl held at VCTRL, one feedback lag of LAGS a cycle, in the open
        session. With PAUSE the transient halts there, and resume() takes it on to STOP."""
        commands = [
            f"alter @vfb[pwl] = [ {corners(feedback_source(self.vdd, lags, len(lags)))} ]",
            f"alter @vpen[pwl] = [ {corners(steps(list(pump_on), self.vdd))} ]",
            f"alter vhold dc={vctrl:.6g}",
            "delete all",
        ]
        if pause is not None:
            commands.append(f"stop when time > {pause:.6e}")
        commands += [f"tran {step:.4g} {stop:.6e} 0 {step:.4g}", f"wrdata {name}.txt i(vhold)"]
        self.session.send(name, commands, expect=[f"{name}.txt"])
        return ngspice.read_wrdata(self.folder / f"{name}.txt", ["i(vhold)"])

    def resume(self, name):
        """The rest of the paused transient NAME."""
        self.session.send(f"{name}_rest", ["delete all", "resume", f"wrdata {name}.txt i(vhold)"],
                          expect=[f"{name}.txt"])
        return ngspice.read_wrdata(self.folder / f"{name}.txt", ["i(vhold)"])

    # pump currents

    def currents(self, vctrl, points):
        """Up and dn currents at VCTRL, the detector held in each state from the operating point,
        and the impedance at vctrl at the reference frequency at each of POINTS.

        Each state starts at DC, because a tail whose branch has just switched after a long
        pulse kicks its bias line through its gate-drain capacitance for some 15 ns.

        The impedance comes from the up run's deck ahead of its transient, with the detector
        idle at the operating point, the filter and every load on vctrl and the pump enabled.
        The holding source drives vctrl through its 1 ohm, so an impedance Z to ground sets
        v(vctrl) to Z / (Z + 1 ohm) for a unit source. These runs keep the default solver,
        because KLU moves the ac results and takes longer over their operating points.
        """
        impedance = []
        for name, value in points.items():
            impedance += [
                f"alter vhold dc={value:.6g}",
                f"ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}",
                "let zr = real(v(vctrl) / (1 - v(vctrl)))",
                "let zi = imag(v(vctrl) / (1 - v(vctrl)))",
                f"echo impedance_ohm {name} $&zr $&zi",
            ]
        values, log = [], ""
        for label, state in (("up", (1, 0)), ("dn", (0, 1))):
            name = f"current_{label}_{vctrl:.3f}"
            analysis = [
                "save i(vhold) v(vctrl)",
                *(impedance if label == "up" else []),
                f"alter vhold dc={vctrl:.6g}",
                "tran 1e-10 2e-9 0 1e-10",
                f"wrdata {name}.txt i(vhold)",
            ]
            text = deck(self.header, self.netlist, self.coil, self.vdd, name, 0, 0, self.code, vctrl,
                        start_ic=state, nodeset=(0, 0) if label == "up" else None, analysis=analysis,
                        klu=False)
            log += ngspice.run(text, self.folder, name, expect=[f"{name}.txt"])
            wave = ngspice.read_wrdata(self.folder / f"{name}.txt", ["i(vhold)"])
            # current into vctrl from the pump leaves through the holding source
            values.append(abs(float(wave["i(vhold)"][-1])))

        impedances = {}
        for name in points:
            match = re.findall(rf"^impedance_ohm {name}\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
            if len(match) != 1:
                raise BenchError(f"could not read the impedance at the {name} point")
            impedances[name] = complex(float(match[0][0]), float(match[0][1]))
        return values, impedances

    # balance point and pump current at the reference frequency

    @staticmethod
    def cycles_end(count):
        return EDGE + count * PERIOD - WINDOW_LEAD + 0.1e-9

    @staticmethod
    def charges(wave, count):
        """Net pump charge and current phasor in each of the first COUNT cycles of WAVE."""
        charges, phasors = [], []
        for k in range(count):
            start = EDGE + k * PERIOD - WINDOW_LEAD
            # current into vctrl from the pump leaves through the holding source
            charges.append(pump.net_charge(wave["time"], wave["i(vhold)"], start, start + PERIOD))
            phasors.append(fundamental(wave["time"], wave["i(vhold)"], REFERENCE_HZ, start, start + PERIOD))
        return charges, phasors

    def balance(self, label, vctrl, centre):
        """Feedback lag at which the pump's net charge per cycle is zero, searched from
        CENTRE, the pump's current at the reference frequency there and the slope of the
        charge against lag in the last run."""
        offsets, charges, phasors = [], [], []
        for run in range(SEARCH_RUNS):
            name = f"balance_{label}{run}"
            lags = [centre + step for step in SWEEP]
            wave = self.loop_run(name, self.cycles_end(len(lags)), vctrl, lags, pause=self.cycles_end(2))
            found, currents = self.charges(wave, 2)
            try:
                pump.zero_crossing(offsets + lags[:2], charges + found)
                lags = lags[:2]
            except pump.MeasurementError:
                found, currents = self.charges(self.resume(name), len(lags))
            for lag, charge in zip(lags, found):
                print(f"# {label} {vctrl:.3f} V  lag {lag * 1e12:8.2f} ps  net charge {charge * 1e15:8.3f} fC")
            offsets += lags
            charges += found
            phasors += currents
            try:
                lag = pump.zero_crossing(offsets, charges)
            except pump.MeasurementError:
                # the slope of the last run only, since the charge is not linear far from balance
                centre = pump.next_offset(lags, found, max(SWEEP), SEARCH_LIMIT, LATE_LIMIT)
                continue
            order = np.argsort(offsets)
            sorted_offsets = np.asarray(offsets)[order]
            sorted_phasors = np.asarray(phasors)[order]
            current = (np.interp(lag, sorted_offsets, sorted_phasors.real)
                       + 1j * np.interp(lag, sorted_offsets, sorted_phasors.imag))
            return lag, complex(current), float(np.polyfit(lags, found, 1)[0])
        raise BenchError(f"no zero of the net charge at {vctrl:.3f} V after {SEARCH_RUNS} runs")

    # enable

    def enable(self, vctrl):
        """Charge of the first cycle after the pump is enabled, against the same cycle of a
        pump that was enabled from the start.

        The pump is enabled 1.5 ns ahead of the first reference edge, so its first pulse
        starts within 5 ns of the enable. The charges of the pump that was on from the start
        come back as well, by lag.
        """
        stop = EDGE + PERIOD - WINDOW_LEAD + 0.1e-9
        start = EDGE - WINDOW_LEAD
        errors, references = {}, {}
        for label, lag in (("up", ENABLE_LAG), ("dn", -ENABLE_LAG)):
            charges = []
            for case, enable in (("on", [(0.0, 1)]), ("enabled", [(0.0, 0), (EDGE - ENABLE_LEAD, 1)])):
                wave = self.loop_run(f"enable_{label}_{case}", stop, vctrl, [lag], pump_on=enable,
                                     step=ENABLE_STEP)
                charges.append(pump.net_charge(wave["time"], wave["i(vhold)"], start, start + PERIOD))
            errors[label] = pump.relative_error_pct(charges[1], charges[0])
            references[lag] = charges[0]
            print(f"# enable {label}: first cycle {charges[1] * 1e15:.1f} fC, "
                  f"{charges[0] * 1e15:.1f} fC with the pump on from the start")
        return errors, references

    # oscillator gain

    def gain(self, points):
        """Kvco in run mode at each point, and the capacitance that the running core's vctrl
        pin presents there, from one staircase of vctrl after the class-C step.

        Each point takes three levels, below, above and below again, so that a slow drift of
        the oscillator left from the class-C step drops out of the difference.
        """
        levels = []
        for value in points.values():
            levels += [value - KVCO_STEP, value + KVCO_STEP, value - KVCO_STEP]
        start = SELECT_AT + CLASSC_SETTLE
        staircase = [(0.0, levels[0])]
        for index, level in enumerate(levels[1:], start=1):
            at = start + index * DWELL
            staircase += [(at, staircase[-1][1]), (at + 0.2e-9, level)]
        stop = start + len(levels) * DWELL
        wave = self.run("gain", stop, VCO_STEP, staircase, ("v(tank_p)", "v(tank_n)", "i(vhold)"),
                        loop=False, core_on=True, kick=True)
        time = wave["time"]
        difference = wave["v(tank_p)"] - wave["v(tank_n)"]
        edges = ngspice.crossings(time, difference, 0.0, "rise")

        frequencies = []
        for index, level in enumerate(levels):
            end = start + (index + 1) * DWELL
            window = (time > end - MEASURE) & (time <= end)
            swing = np.ptp(difference[window]) / 2
            if swing < 0.1:
                raise BenchError(f"run-mode swing of {swing:.3f} V at vctrl {level:.3f} V, the core has stopped")
            try:
                step = pump.effective_step(time[window], VCO_STEP)
            except pump.MeasurementError as error:
                raise BenchError(f"at vctrl {level:.3f} V: {error}") from None
            simulated = ngspice.frequency(time, difference, 0.0, start=end - MEASURE, stop=end)
            frequencies.append(pump.trapezoidal_frequency(simulated, step))
            print(f"# vctrl {level:.3f} V  {frequencies[-1] / 1e9:.5f} GHz ({simulated / 1e9:.5f} as simulated, "
                  f"rms step {step * 1e12:.3f} ps)  differential swing {swing:.3f} V")

        gains, loads = {}, {}
        for k, name in enumerate(points):
            before, high, after = frequencies[3 * k: 3 * k + 3]
            low = (before + after) / 2
            if abs(after - before) > DRIFT_LIMIT * abs(high - low):
                raise BenchError(f"the oscillator drifted by {abs(after - before) / 1e6:.2f} MHz at the {name} "
                                 f"point, against a step of {abs(high - low) / 1e6:.2f} MHz, so it has not settled")
            gains[name] = pump.gain(low, high, points[name] - KVCO_STEP, points[name] + KVCO_STEP)

            # Charge into the pin over the step up, between tank edges, so that the pin's
            # current at the oscillation frequency and its harmonics adds up to nothing.
            at = start + (3 * k + 1) * DWELL
            first = edges[edges < at][-1]
            last = edges[edges < at + DWELL][-1]
            charge = -pump.net_charge(time, wave["i(vhold)"], first, last)
            loads[name] = charge / (2 * KVCO_STEP)
        return gains, loads


def main():
    header, netlist = ngspice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set, so the lock point cannot be chosen")
    folder = ngspice.work_dir()
    code, lock = lock_point(corner)
    points = window_points(vdd, lock)
    bench = Bench(header, netlist, vdd, folder, code)
    print(f"# band {code}, points " + ", ".join(f"{k} {v:.3f} V" for k, v in points.items()))

    clock = ngspice.children_cpu_s()
    (up, down), impedances = bench.currents(vdd / 2, points)
    print(f"icp_up_ua = {up * 1e6:.2f}")
    print(f"icp_dn_ua = {down * 1e6:.2f}")
    cpu = {"currents and impedance": ngspice.children_cpu_s() - clock}

    clock = ngspice.children_cpu_s()
    with bench.open_session(points["lock"]):
        errors, references = bench.enable(points["lock"])
        print(f"enable_up_error_pct = {errors['up']:.2f}")
        print(f"enable_dn_error_pct = {errors['dn']:.2f}")
        print(f"enable_current_error_pct = {pump.highest(errors)[1]:.2f}")

        # The pump that was on from the start gave the charge 1 ns either side of zero lag at
        # the lock point, which tells whether its balance lies far out, as with a broken tail.
        # The balance then moves about linearly with vctrl. CHARGE_PER_VOLT fits the side
        # above the lock point and the side below bends away from it, so the low point comes
        # last, on the line through the other two.
        centre = pump.balance_guess(-ENABLE_LAG, references[-ENABLE_LAG], ENABLE_LAG, references[ENABLE_LAG],
                                    up, down, LOCK_BALANCE, SEARCH_LIMIT, LATE_LIMIT)
        lags, currents = {}, {}
        for name in ("lock", "high", "low"):
            value = points[name]
            if name == "high":
                centre = lags["lock"] + CHARGE_PER_VOLT / slope * (value - points["lock"])
            elif name == "low":
                v0, v1, l0, l1 = points["lock"], points["high"], lags["lock"], lags["high"]
                centre = l0 + (l1 - l0) * (value - v0) / (v1 - v0)
            centre = float(np.clip(centre, -SEARCH_LIMIT, LATE_LIMIT))
            lags[name], currents[name], slope = bench.balance(name, value, centre)
            print(f"# {name} {value:.3f} V: balance with fb {lags[name] * 1e12:.2f} ps behind ref")
        worst, lag = pump.highest({name: abs(value) for name, value in lags.items()})
        print(f"# worst balance at the {worst} point")
        print(f"static_phase_error_ps = {lag * 1e12:.2f}")
    cpu["loop"] = ngspice.children_cpu_s() - clock

    clock = ngspice.children_cpu_s()
    gains, loads = bench.gain(points)
    cpu["gain"] = ngspice.children_cpu_s() - clock
    spurs = {}
    for name, value in points.items():
        ripple = abs(currents[name] * impedances[name])
        shunt = (1 / impedances[name]).imag / (2 * np.pi * REFERENCE_HZ)
        spurs[name] = pump.spur_dbc(gains[name], ripple, REFERENCE_HZ)
        print(f"# {name} {value:.3f} V: pump current {abs(currents[name]) * 1e6:.3f} uA and impedance "
              f"{abs(impedances[name]):.1f} ohm at 150 MHz, ripple {ripple * 1e3:.4f} mV, Kvco "
              f"{gains[name] / 1e6:.1f} MHz/V, spur {spurs[name]:.2f} dBc, shunt at vctrl {shunt * 1e12:.3f} pF "
              f"with the core idle, running core's pin {loads[name] * 1e12:.3f} pF")
        if name == "lock":
            print(f"vctrl_shunt_pf = {shunt * 1e12:.3f}")
    worst, spur = pump.highest(spurs)
    print(f"# worst spur at the {worst} point")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"kvco_mhz_per_v = {gains['lock'] / 1e6:.1f}")
    print("# ngspice CPU time: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items()))
    print(f"pump_cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, pump.MeasurementError, BenchError, KeyError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
