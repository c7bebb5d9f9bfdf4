#!/usr/bin/env python3
"""Tank buffer and the five-stage divide-by-32 over the oscillator's frequency range."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from komtra import ngspice  # noqa: E402

TANK_OHMS = 150
IREF = 50e-6
STEPS_PER_CYCLE = 50

# From its operating point the first stage needs up to about 3 ns to settle into dividing by 2
# (ss at -40 C and 1.71 V, 6 GHz), so counting starts at 4 ns.
SETTLE = 4e-9
OUTPUT_PERIODS = 2.2
TOLERANCE = 0.25

SWEEP = [round(4.0 + 0.2 * step, 1) for step in range(14)]
LARGE_SWING = [4.0, 4.8, 5.6, 6.6]
POWER_POINT = 4.8
START_STATES = 3
SEED = 7

STAGES = ["d2", "d4", "d8", "d16", "fb"]
INTERNAL = ["n1", "n2", "qb", "q"]
INSTANCES = ["xdiv1", "xdiv2", "xdiv3", "xdiv4", "xdiv5"]
SUPPLIES = {"buffer": "i(vbuf)", "fast": "i(vfast)", "slow": "i(vslow)"}

# The LO port's next stage is taken as an inverter (nfet 2 um, pfet 4 um) driving 20 fF,
# about 9 fF on lo. The feedback output carries the detector's input (10 fF) and a TSPC
# input standing in for the divide-by-4.
PORT_LOAD = """
xport lo port vdd 0 lo_port
cport port 0 20f

.subckt lo_port a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lo_port
"""
FEEDBACK_LOAD = """
cpfd fb 0 10f
xcount fb count vdd 0 tspc_div2
ccount count 0 5f
"""


def chain_deck(header, netlist, frequency, amplitude, stop, initial=""):
    step = 1 / (frequency * STEPS_PER_CYCLE)
    return f"""* divider bench, {frequency / 1e9:.2f} GHz at {amplitude} V
.include {header}
.include {netlist}
.option method=trap

vdd vdd 0 {{vdd}}
vbuf vdd vdd_buf 0
vfast vdd vdd_fast 0
vslow vdd vdd_slow 0
ven en 0 {{vdd}}
iref vdd icml_ref {IREF}

* tank, a differential sine around vdd behind the tank's own impedance
vtp sp 0 sin({{vdd}} {amplitude} {frequency})
vtn sn 0 sin({{vdd}} {-amplitude} {frequency})
rtp sp tank_p {TANK_OHMS}
rtn sn tank_n {TANK_OHMS}

xbuf tank_p tank_n icml_ref en lo vdd_buf 0 cml2cmos
xdiv1 lo d2 vdd_fast 0 tspc_div2_fast
xdiv2 d2 d4 vdd_fast 0 tspc_div2_fast
xdiv3 d4 d8 vdd_slow 0 tspc_div2
xdiv4 d8 d16 vdd_slow 0 tspc_div2
xdiv5 d16 fb vdd_slow 0 tspc_div2
{PORT_LOAD}
{FEEDBACK_LOAD}
{initial}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata wave.txt v(lo) {' '.join(f'v({name})' for name in STAGES)} {' '.join(SUPPLIES.values())}
.endc
.end
"""


def port_deck(header, netlist, frequency, vdd):
    return f"""* divider bench, buffer input capacitance and disabled state
.include {header}
.include {netlist}
.param enable=0

vdd vdd 0 {{vdd}}
vbuf vdd vdd_buf 0
ven en 0 {{enable}}
iref vdd icml_ref {IREF}
vtp sp 0 dc {{vdd}} ac 1
vtn sn 0 dc {{vdd}} ac 1 180
rtp sp tank_p {TANK_OHMS}
rtn sn tank_n {TANK_OHMS}
xbuf tank_p tank_n icml_ref en lo vdd_buf 0 cml2cmos
xdiv1 lo d2 vdd 0 tspc_div2_fast
{PORT_LOAD}
.control
op
let off_current = i(vbuf)
let off_lo = v(lo)
echo off_current $&off_current
echo off_lo $&off_lo
alterparam enable={vdd}
reset
ac lin 1 {frequency} {frequency}
let side = (v(sp) - v(tank_p)) / {TANK_OHMS} / v(tank_p)
let cin = imag(side) / (2 * pi * {frequency})
echo input_cap $&cin
.endc
.end
"""


def echoed(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == name:
            return float(words[1])
    raise ngspice.SimulationError(f"the deck printed no {name}")


def divides(wave, frequency, start, stop, vdd):
    """Every whole period of lo and of each stage is 2**k tank cycles."""
    time = wave["time"]
    names = ["v(lo)"] + [f"v({name})" for name in STAGES]
    for power, name in enumerate(names):
        edges = ngspice.crossings(time, wave[name], vdd / 2, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 2:
            return False
        counts = ngspice.cycle_counts(edges, frequency)
        if np.any(np.abs(counts - 2 ** power) > TOLERANCE):
            return False
    return True


def mean_power(wave, column, start, stop, vdd):
    time = wave["time"]
    window = (time >= start) & (time <= stop)
    return vdd * np.trapezoid(wave[column][window], time[window]) / (time[window][-1] - time[window][0])


def start_states(rng, vdd):
    """Random rail levels on every stage's inner nodes, as .ic lines."""
    for _ in range(START_STATES):
        levels = rng.integers(0, 2, size=(len(INSTANCES), len(INTERNAL)))
        yield "\n".join(
            ".ic " + " ".join(f"v({instance}.{node})={bit * vdd:.3f}"
                              for node, bit in zip(INTERNAL, row))
            for instance, row in zip(INSTANCES, levels))


def main():
    header, netlist = (path.resolve() for path in ngspice.signoff_files())
    folder = ngspice.work_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    points = [(f, 0.4, "") for f in SWEEP] + [(f, 0.7, "") for f in LARGE_SWING]
    rng = np.random.default_rng(SEED)
    points += [(POWER_POINT, 0.4, state) for state in start_states(rng, vdd)]

    frequencies, results = [], []
    figures = {}
    for index, (ghz, amplitude, initial) in enumerate(points):
        frequency = ghz * 1e9
        stop = SETTLE + OUTPUT_PERIODS * 32 / frequency
        name = f"point{index:02d}"
        ngspice.run(chain_deck(header, netlist, frequency, amplitude, stop, initial),
                    folder / name, name, expect=["wave.txt"])
        wave = ngspice.read_wrdata(folder / name / "wave.txt",
                                   ["v(lo)"] + [f"v({n})" for n in STAGES]
                                   + list(SUPPLIES.values()))
        ok = divides(wave, frequency, SETTLE, stop, vdd)
        label = "start state" if initial else f"{amplitude} V"
        print(f"# {corner} {ghz:.1f} GHz {label}: {'divides by 32' if ok else 'MISCOUNTS'}")
        frequencies.append(ghz)
        results.append(ok)

        if ghz == POWER_POINT and amplitude == 0.4 and not initial:
            # whole tank cycles from the end of settling, so the averages carry no part cycle
            window_stop = SETTLE + np.floor((stop - SETTLE) * frequency) / frequency
            for supply, column in SUPPLIES.items():
                figures[supply] = mean_power(wave, column, SETTLE, window_stop, vdd)
            figures["duty"] = ngspice.duty_cycle(wave["time"], wave["v(lo)"], vdd / 2,
                                                 SETTLE, window_stop)
    if len(figures) != 4:
        raise ngspice.SimulationError(f"no {POWER_POINT} GHz point to measure power and duty cycle at")

    log = ngspice.run(port_deck(header, netlist, POWER_POINT * 1e9, vdd), folder / "port", "port")
    input_cap = echoed(log, "input_cap")
    off_current = echoed(log, "off_current")
    off_lo = echoed(log, "off_lo")

    sweep = [(f, ok) for f, ok, (_, _, initial) in zip(frequencies, results, points) if not initial]
    bottom, top = ngspice.passing_span([f for f, _ in sweep], [ok for _, ok in sweep])
    failed_starts = sum(1 for ok, (_, _, initial) in zip(results, points) if initial and not ok)

    print(f"top_ghz = {top if top is not None else 0.0:.2f}")
    print(f"buffer_power_mw = {figures['buffer'] * 1e3:.3f}")
    print(f"divider_power_mw = {(figures['fast'] + figures['slow']) * 1e3:.3f}")
    print(f"fast_stages_power_mw = {figures['fast'] * 1e3:.3f}")
    print(f"lo_duty_pct = {figures['duty'] * 100:.1f}")
    print(f"input_cap_ff = {input_cap * 1e15:.2f}")
    print(f"buffer_off_ua = {abs(off_current) * 1e6:.3f}")
    print(f"lo_off_v = {abs(off_lo):.3f}")
    print(f"start_states_failed = {failed_starts}")
    if bottom is None:
        print("no sweep point divides by 32", file=sys.stderr)
        return 1
    print(f"bottom_ghz = {bottom:.2f}")
    if failed_starts:
        print(f"{failed_starts} start states did not divide by 32", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
