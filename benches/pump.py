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

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 4.8e9
EDGE = 2e-9
# Each cycle's charge is taken from a quarter period before its reference edge, so that the
# falling clock edges half a period later never sit on a window's end.
WINDOW_LEAD = PERIOD / 4
LOOP_STEP = 10e-12
VCO_STEP = 1 / TARGET_HZ / 50

# Balance search, one run of three lags per try. The lags stay within 20 ps of each other,
# because the pump's current at 150 MHz is interpolated between them as well.
WARM_CYCLES = 1
SWEEP = (-20e-12, 0.0, 20e-12)
SEARCH_RUNS = 6
# a feedback edge ahead of the first reference edge must still fall after time zero
SEARCH_LIMIT = EDGE - 0.2e-9
# At a fixed lag the net charge per cycle moves by about 90 fC per volt of vctrl at every
# corner (schematic). Over the pump current that gives the first guess of how far the
# balance moves with vctrl.
CHARGE_PER_VOLT = 90e-15

# pump enable, 1.5 ns ahead of the first reference edge
ENABLE_LAG = 1e-9
ENABLE_LEAD = 1.5e-9

# oscillator gain, run mode after the class-C step
SELECT_AT = 12e-9
CLASSC_SETTLE = 60e-9
KVCO_STEP = 0.05
DWELL = 12e-9
MEASURE = 5e-9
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


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(levels, vdd, edge=100e-12):
    """Logic level from a list of (time, high) changes, through a real edge."""
    points = [(0.0, vdd * levels[0][1])]
    for at, high in levels[1:]:
        points += [(at, points[-1][1]), (at + edge, vdd * high)]
    return pwl(points)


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
    return pwl(points)


def deck(header, netlist, coil, vdd, name, stop, step, code, vctrl, *, loop=True,
         lags=None, cycles=0, hold="held", pump_on=None, core_on=False, start_ic=None, kick=False,
         vectors=("i(vhold)", "v(vctrl)"), analysis=None):
    """The bench netlist. Without LOOP it stops after the oscillator and its bias.

    Every kit device of the oscillator deck comes first and in the same order in the
    loop deck, so that a mismatch sample draws the same devices in every run. Only the
    sources and the initial state change between runs.

    VCTRL is a level or a list of (time, level) for the holding source, and HOLD is held
    (through 1 ohm) or tee (held at DC only, for an ac run).
    LAGS gives the feedback lag of each cycle (none for still clocks), PUMP_ON a list of
    (time, high) for the pump's enable, START_IC the (up, dn) detector state at the
    operating point, and ANALYSIS control lines in place of the transient.
    """
    if hold not in ("held", "tee"):
        raise BenchError(f"unknown hold mode {hold}")
    bits = [(code >> index) & 1 for index in range(4)]
    hold_source = pwl(vctrl) if isinstance(vctrl, list) else f"dc {vctrl}"
    select = steps([(0.0, 0), (SELECT_AT, 1)] if core_on else [(0.0, 1)], vdd)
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
        "* vctrl held through 1 ohm, or at DC only through a choke",
        f"Vhold hold_src 0 {hold_source}",
        *(["Rhold hold_src hold_choke 1", "Lhold hold_choke vctrl 1", "Iprobe vss vctrl dc 0 ac 1"]
          if hold == "tee" else ["Rhold hold_src vctrl 1"]),
        "",
    ]
    if loop:
        if lags is None:
            ref = fb = f"dc {vdd}"
        else:
            ref = f"pulse({vdd} 0 {EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})"
            fb = feedback_source(vdd, lags, cycles)
        up, dn = start_ic or (0, 0)
        lines += [
            "* window monitor on vctrl, flip-flop inputs on its flags",
            "Xmon vctrl vwin_lo vwin_hi bias_en vc_lo vc_hi vdd vss vmon",
            "Clo vc_lo vss 5f",
            "Chi vc_hi vss 5f",
            "",
            "* pump enable from the logic, reference present",
            f"Vpen pensrc 0 {steps(pump_on or [(0.0, 1)], vdd)}",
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
            f".nodeset v(xpfd.qu)={vdd * up} v(xpfd.qd)={vdd * dn}",
            "",
        ]
    run = analysis or [
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        f"wrdata {name}.txt {' '.join(vectors)}",
    ]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *run, ".endc", ".end", ""]
    return "\n".join(lines)


class Bench:
    def __init__(self, header, netlist, vdd, folder, code):
        self.header, self.netlist, self.vdd, self.folder, self.code = header, netlist, vdd, folder, code
        self.coil = ROOT / "models" / "coil.spice"
        if not self.coil.is_file():
            raise BenchError("models/coil.spice is missing")
        text = Path(netlist).read_text().lower()
        for cell in ("pfd", "cp", "lpf", "vco_core", "bias", "vmon"):
            if f".subckt {cell} " not in text:
                raise BenchError(f"{cell} is not among the bench's cells")

    def run(self, name, stop, step, vctrl, vectors, **options):
        raw = options.pop("raw", False)
        text = deck(self.header, self.netlist, self.coil, self.vdd, name, stop, step, self.code,
                    vctrl, vectors=vectors, **options)
        if raw:
            return ngspice.run(text, self.folder, name)
        ngspice.run(text, self.folder, name, expect=[f"{name}.txt"])
        return ngspice.read_wrdata(self.folder / f"{name}.txt", list(vectors))

    # pump currents

    def currents(self, vctrl):
        """Up and dn currents at VCTRL, the detector held in each state from the operating point.

        Each state starts at DC, because a tail whose branch has just switched after a long
        pulse kicks its bias line through its gate-drain capacitance for some 15 ns.
        """
        values = []
        for label, state in (("up", (1, 0)), ("dn", (0, 1))):
            wave = self.run(f"current_{label}_{vctrl:.3f}", 2e-9, 0.1e-9, vctrl, ("i(vhold)",), start_ic=state)
            # current into vctrl from the pump leaves through the holding source
            values.append(abs(float(wave["i(vhold)"][-1])))
        return values

    # balance point and pump current at the reference frequency

    def charges(self, name, vctrl, lags, warm):
        """Net pump charge and current phasor in each cycle of LAGS, after warm-up cycles at WARM."""
        cycles = WARM_CYCLES + len(lags)
        stop = EDGE + (cycles - 1) * PERIOD + PERIOD - WINDOW_LEAD + 0.1e-9
        sequence = [warm] * WARM_CYCLES + list(lags)
        wave = self.run(name, stop, LOOP_STEP, vctrl, ("i(vhold)",), lags=sequence, cycles=cycles)
        charges, phasors = [], []
        for k in range(WARM_CYCLES, cycles):
            start = EDGE + k * PERIOD - WINDOW_LEAD
            # current into vctrl from the pump leaves through the holding source
            charges.append(pump.net_charge(wave["time"], wave["i(vhold)"], start, start + PERIOD))
            phasors.append(pump.phasor(wave["time"], wave["i(vhold)"], REFERENCE_HZ, start))
        return charges, phasors

    def balance(self, label, vctrl, centre):
        """Feedback lag at which the pump's net charge per cycle is zero, searched from
        CENTRE, and the pump's current at the reference frequency there."""
        offsets, charges, phasors = [], [], []
        for run in range(SEARCH_RUNS):
            lags = [centre + step for step in SWEEP]
            found, currents = self.charges(f"balance_{label}{run}", vctrl, lags, centre)
            for lag, charge in zip(lags, found):
                print(f"# {label} {vctrl:.3f} V  lag {lag * 1e12:8.2f} ps  net charge {charge * 1e15:8.3f} fC")
            offsets += lags
            charges += found
            phasors += currents
            try:
                lag = pump.zero_crossing(offsets, charges)
            except pump.MeasurementError:
                # the slope of the last run only, since the charge is not linear far from balance
                centre = pump.next_offset(lags, found, SWEEP[-1], SEARCH_LIMIT)
                continue
            order = np.argsort(offsets)
            sorted_offsets = np.asarray(offsets)[order]
            sorted_phasors = np.asarray(phasors)[order]
            current = (np.interp(lag, sorted_offsets, sorted_phasors.real)
                       + 1j * np.interp(lag, sorted_offsets, sorted_phasors.imag))
            return lag, complex(current)
        raise BenchError(f"no zero of the net charge at {vctrl:.3f} V after {SEARCH_RUNS} runs")

    def impedances(self, points):
        """Impedance at vctrl at the reference frequency at each point, with the filter and
        every load on it, the pump enabled and idle."""
        analysis = []
        for name, value in points.items():
            analysis += [
                f"alter vhold dc={value:.6g}",
                f"ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}",
                "let zr = real(v(vctrl))",
                "let zi = imag(v(vctrl))",
                f"echo impedance_ohm {name} $&zr $&zi",
            ]
        log = self.run("impedance", 0, LOOP_STEP, list(points.values())[0], (), hold="tee",
                       analysis=analysis, raw=True)
        values = {}
        for name in points:
            match = re.findall(rf"^impedance_ohm {name}\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
            if len(match) != 1:
                raise BenchError(f"could not read the impedance at the {name} point")
            values[name] = complex(float(match[0][0]), float(match[0][1]))
        return values

    # enable

    def enable(self, vctrl):
        """Charge of the first cycle after the pump is enabled, against the same cycle of a
        pump that was enabled from the start.

        The pump is enabled 1.5 ns ahead of the first reference edge, so its first pulse
        starts within 5 ns of the enable.
        """
        stop = EDGE + PERIOD - WINDOW_LEAD + 0.1e-9
        start = EDGE - WINDOW_LEAD
        errors = {}
        for label, lag in (("up", ENABLE_LAG), ("dn", -ENABLE_LAG)):
            charges = []
            for case, enable in (("on", [(0.0, 1)]), ("enabled", [(0.0, 0), (EDGE - ENABLE_LEAD, 1)])):
                wave = self.run(f"enable_{label}_{case}", stop, LOOP_STEP, vctrl, ("i(vhold)",),
                                lags=[lag], cycles=1, pump_on=enable)
                charges.append(pump.net_charge(wave["time"], wave["i(vhold)"], start, start + PERIOD))
            errors[label] = pump.relative_error_pct(charges[1], charges[0])
            print(f"# enable {label}: first cycle {charges[1] * 1e15:.1f} fC, "
                  f"{charges[0] * 1e15:.1f} fC with the pump on from the start")
        return errors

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
            frequencies.append(ngspice.frequency(time, difference, 0.0, start=end - MEASURE, stop=end))
            print(f"# vctrl {level:.3f} V  {frequencies[-1] / 1e9:.5f} GHz  differential swing {swing:.3f} V")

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

    up, down = bench.currents(vdd / 2)
    print(f"icp_up_ua = {up * 1e6:.2f}")
    print(f"icp_dn_ua = {down * 1e6:.2f}")

    errors = bench.enable(points["lock"])
    print(f"enable_up_error_pct = {errors['up']:.2f}")
    print(f"enable_dn_error_pct = {errors['dn']:.2f}")
    print(f"enable_current_error_pct = {pump.highest(errors)[1]:.2f}")

    lags, currents = {}, {}
    for name, value in points.items():
        # the balance moves about linearly with vctrl, so the points already seen give a start
        seen = [(points[key], lags[key]) for key in lags][-2:]
        centre = 0.0
        if len(seen) == 1:
            centre = seen[0][1] + CHARGE_PER_VOLT / ((up + down) / 2) * (value - seen[0][0])
        elif len(seen) == 2:
            (v0, l0), (v1, l1) = seen
            centre = l0 + (l1 - l0) * (value - v0) / (v1 - v0)
        centre = float(np.clip(centre, -SEARCH_LIMIT, SEARCH_LIMIT))
        lags[name], currents[name] = bench.balance(name, value, centre)
        print(f"# {name} {value:.3f} V: balance with fb {lags[name] * 1e12:.2f} ps behind ref")
    worst, lag = pump.highest({name: abs(value) for name, value in lags.items()})
    print(f"# worst balance at the {worst} point")
    print(f"static_phase_error_ps = {lag * 1e12:.2f}")

    gains, loads = bench.gain(points)
    impedances = bench.impedances(points)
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


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, pump.MeasurementError, BenchError, KeyError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
