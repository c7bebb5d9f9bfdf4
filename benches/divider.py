#!/usr/bin/env python3
"""Tank buffer and the five-stage divide-by-32 over the oscillator's frequency range."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from komtra import ngspice  # noqa: E402

TANK_OHMS = 150
STEPS_PER_CYCLE = 50

# The coil's centre tap sits on vtank, so the tank swings around it and not around vdd.
# The run amplitude is 0.5 to 0.7 V single-ended peak, and the band search counts at the
# start bias, where the swing reaches about 0.8 V.
TANK_COMMON_MODE = 0.6
RUN_AMPLITUDES = (0.5, 0.7)
START_AMPLITUDE = 0.8
AMPLITUDES = RUN_AMPLITUDES + (START_AMPLITUDE,)

# From its operating point the first stage needs up to about 3 ns to settle into dividing by 2
# (ss at -40 C and 1.71 V, 6 GHz), so counting starts at 4 ns.
SETTLE = 4e-9
OUTPUT_PERIODS = 2.2
TOLERANCE = 0.25

# Every amplitude is checked at the low points. The smallest run amplitude then climbs in
# coarse steps until a point fails and is refined by bisection. The other amplitudes are
# checked at that limit and get a bisection of their own only if they fail there.
LOW_POINTS = (3.6, 4.8)
CLIMB_START = 6.0
CLIMB_STEP = 0.5
CLIMB_POINTS = 15
BISECTIONS = 3
POWER_POINT = 4.8

# seeded random start states, two mid-band and two at the highest frequency the search can reach
START_STATES = ((4.8, 0.5), (4.8, 0.5), (6.3, 0.5), (6.3, 0.5))
SEED = 7

STAGES = ["d2", "d4", "d8", "d16", "fb"]
INTERNAL = ["n1", "n2", "qb", "q"]
INSTANCES = ["xdiv1", "xdiv2", "xdiv3", "xdiv4", "xdiv5"]
SUPPLIES = {"buffer": "i(vbuf)", "fast": "i(vfast)", "slow": "i(vslow)"}
BUFFER_NODES = ["v(xbuf.gp)", "v(xbuf.gn)", "v(xbuf.tail)", "v(xbuf.op)", "v(xbuf.on)"]
NFET = "msky130_fd_pr__nfet_01v8"
LVT = "msky130_fd_pr__nfet_01v8_lvt"

# the bias cell in run mode feeds icml_ref; its other outputs are unloaded here
REFERENCE = """
xbias en 0 0 vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias
"""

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
{REFERENCE}

* tank, a differential sine around its common mode behind the tank's own impedance
vtp sp 0 sin({TANK_COMMON_MODE} {amplitude} {frequency})
vtn sn 0 sin({TANK_COMMON_MODE} {-amplitude} {frequency})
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
wrdata wave.txt v(lo) {' '.join(f'v({name})' for name in STAGES)} {' '.join(SUPPLIES.values())} {' '.join(BUFFER_NODES)}
.endc
.end
"""


def port_deck(header, netlist, frequency, vdd):
    return f"""* divider bench, buffer bias, input capacitance and disabled state
.include {header}
.include {netlist}
.param enable=0

vdd vdd 0 {{vdd}}
vbuf vdd vdd_buf 0
ven en 0 {{enable}}
{REFERENCE}
vtp sp 0 dc {TANK_COMMON_MODE} ac 1
vtn sn 0 dc {TANK_COMMON_MODE} ac 1 180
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
op
let vcm = v(xbuf.vcm)
let tail_margin = @m.xbuf.xmt.{NFET}[vds] - @m.xbuf.xmt.{NFET}[vdsat]
let pair_margin = @m.xbuf.xm1.{LVT}[vds] - @m.xbuf.xm1.{LVT}[vdsat]
echo vcm $&vcm
echo tail_margin $&tail_margin
echo pair_margin $&pair_margin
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


def pair_stress(wave):
    """Largest voltage across any two terminals of the buffer's input pair."""
    pairs = []
    for gate, drain in (("v(xbuf.gp)", "v(xbuf.on)"), ("v(xbuf.gn)", "v(xbuf.op)")):
        pairs += [wave[gate] - wave["v(xbuf.tail)"], wave[gate], wave[gate] - wave[drain], wave[drain]]
    return float(max(np.max(np.abs(pair)) for pair in pairs))


def start_states(rng, vdd):
    """Random rail levels on every stage's inner nodes, as .ic lines."""
    for ghz, amplitude in START_STATES:
        levels = rng.integers(0, 2, size=(len(INSTANCES), len(INTERNAL)))
        yield ghz, amplitude, "\n".join(
            ".ic " + " ".join(f"v({instance}.{node})={bit * vdd:.3f}"
                              for node, bit in zip(INTERNAL, row))
            for instance, row in zip(INSTANCES, levels))


class Chain:
    """Runs the buffer and divider at one point and keeps every result."""

    def __init__(self, header, netlist, folder, vdd, corner):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.vdd, self.corner = vdd, corner
        self.results = []
        self.figures = {}
        self.stress = {}

    def point(self, ghz, amplitude, initial=""):
        frequency = ghz * 1e9
        stop = SETTLE + OUTPUT_PERIODS * 32 / frequency
        name = f"point{len(self.results):02d}"
        ngspice.run(chain_deck(self.header, self.netlist, frequency, amplitude, stop, initial),
                    self.folder / name, name, expect=["wave.txt"])
        wave = ngspice.read_wrdata(self.folder / name / "wave.txt",
                                   ["v(lo)"] + [f"v({n})" for n in STAGES]
                                   + list(SUPPLIES.values()) + BUFFER_NODES)
        ok = divides(wave, frequency, SETTLE, stop, self.vdd)
        label = "start state" if initial else f"{amplitude} V"
        print(f"# {self.corner} {ghz:.3f} GHz {label}: {'divides by 32' if ok else 'MISCOUNTS'}")
        self.results.append((ghz, amplitude, bool(initial), ok))

        if ghz == POWER_POINT and amplitude == RUN_AMPLITUDES[0] and not initial and not self.figures:
            # whole tank cycles from the end of settling, so the averages carry no part cycle
            window_stop = SETTLE + np.floor((stop - SETTLE) * frequency) / frequency
            for supply, column in SUPPLIES.items():
                self.figures[supply] = mean_power(wave, column, SETTLE, window_stop, self.vdd)
            self.figures["duty"] = ngspice.duty_cycle(wave["time"], wave["v(lo)"], self.vdd / 2,
                                                      SETTLE, window_stop)
            window = (wave["time"] >= SETTLE) & (wave["time"] <= window_stop)
            self.figures["gate_mean"] = float(np.mean([np.mean(wave[node][window])
                                                       for node in ("v(xbuf.gp)", "v(xbuf.gn)")]))
        if ghz == POWER_POINT and not initial:
            self.stress[amplitude] = pair_stress(wave)
        return ok

    def climb(self, amplitude, good):
        """Coarse steps up from CLIMB_START. Returns the last pass and the first fail, or None for the fail."""
        for step in range(CLIMB_POINTS):
            ghz = round(CLIMB_START + CLIMB_STEP * step, 3)
            if not self.point(ghz, amplitude):
                return good, ghz
            good = ghz
        return good, None

    def refine(self, amplitude, good, bad):
        for _ in range(BISECTIONS + 2):
            if bad - good < 1.01 * CLIMB_STEP / 2 ** BISECTIONS:
                break
            middle = round((good + bad) / 2, 3)
            if self.point(middle, amplitude):
                good = middle
            else:
                bad = middle
        return good


def main():
    header, netlist = (path.resolve() for path in ngspice.signoff_files())
    folder = ngspice.work_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    chain = Chain(header, netlist, folder, vdd, corner)

    low = {amplitude: [chain.point(ghz, amplitude) for ghz in LOW_POINTS] for amplitude in AMPLITUDES}
    smallest = RUN_AMPLITUDES[0]
    if all(low[smallest]):
        good, bad = chain.climb(smallest, LOW_POINTS[-1])
        if bad is None:
            print(f"# {corner}: the sweep reached {good:.1f} GHz with no failing point, "
                  "so top_ghz is a lower bound")
        else:
            good = chain.refine(smallest, good, bad)
        for amplitude in AMPLITUDES[1:]:
            if all(low[amplitude]) and not chain.point(good, amplitude):
                chain.refine(amplitude, LOW_POINTS[-1], good)

    rng = np.random.default_rng(SEED)
    for ghz, amplitude, initial in start_states(rng, vdd):
        chain.point(ghz, amplitude, initial)
    figures = chain.figures
    if len(figures) != 5:
        raise ngspice.SimulationError(f"no {POWER_POINT} GHz point to measure power and duty cycle at")

    log = ngspice.run(port_deck(header, netlist, POWER_POINT * 1e9, vdd), folder / "port", "port")
    measured = {name: echoed(log, name) for name in
                ("input_cap", "off_current", "off_lo", "vcm", "tail_margin", "pair_margin")}

    sweep = [(ghz, ok) for ghz, _, initial, ok in chain.results if not initial]
    bottom, top = ngspice.passing_span([ghz for ghz, _ in sweep], [ok for _, ok in sweep])
    failed_starts = sum(1 for _, _, initial, ok in chain.results if initial and not ok)

    print(f"top_ghz = {top if top is not None else 0.0:.3f}")
    above = [(ghz, amplitude) for ghz, amplitude, initial, ok in chain.results
             if not initial and not ok and (top is None or ghz > top)]
    if above:
        print(f"limit_amplitude_v = {min(above)[1]:.2f}")
    print(f"start_states_failing = {failed_starts}")
    print(f"buffer_power_mw = {figures['buffer'] * 1e3:.3f}")
    print(f"divider_power_mw = {(figures['fast'] + figures['slow']) * 1e3:.3f}")
    print(f"fast_stages_power_mw = {figures['fast'] * 1e3:.3f}")
    print(f"lo_duty_pct = {figures['duty'] * 100:.1f}")
    print(f"input_cap_ff = {measured['input_cap'] * 1e15:.2f}")
    if set(chain.stress) != set(AMPLITUDES):
        raise ngspice.SimulationError(f"no {POWER_POINT} GHz point at every amplitude for the pair stress")
    print(f"buffer_stress_run_v = {max(chain.stress[a] for a in RUN_AMPLITUDES):.3f}")
    print(f"buffer_stress_start_v = {chain.stress[START_AMPLITUDE]:.3f}")
    print(f"buffer_vcm_v = {measured['vcm']:.3f}")
    print(f"buffer_gate_shift_mv = {abs(figures['gate_mean'] - measured['vcm']) * 1e3:.1f}")
    print(f"buffer_tail_margin_mv = {measured['tail_margin'] * 1e3:.0f}")
    print(f"buffer_pair_margin_mv = {measured['pair_margin'] * 1e3:.0f}")
    print(f"buffer_off_ua = {abs(measured['off_current']) * 1e6:.3f}")
    print(f"lo_off_v = {abs(measured['off_lo']):.3f}")
    if bottom is None:
        print("no sweep point divides by 32", file=sys.stderr)
        return 1
    print(f"bottom_ghz = {bottom:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
