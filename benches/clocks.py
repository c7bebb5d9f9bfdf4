#!/usr/bin/env python3
"""Reference buffer, missing-edge detector and the two slow clock dividers."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from komtra import ngspice  # noqa: E402

PERIOD = 1 / 150e6
REF_EDGE = 0.625e-9     # 0 to 100 %, so 0.5 ns from 10 to 90 %
FB_EDGE = 0.125e-9      # 100 ps from 10 to 90 %
STEPS_PER_CYCLE = 50

# reference schedule: runs, stops low, returns, stops high, returns
RUN_CYCLES = 150
GAP = 1.5e-6
SECOND_RUN_CYCLES = 120
LAST_RUN = 0.4e-6
SETTLE = 0.15e-6


def reference_schedule():
    """Edge list (time, level) of the reference and the times that the bench measures from."""
    edges = []
    time = 0.0
    for _ in range(RUN_CYCLES):
        edges += [(time, 1), (time + PERIOD / 2, 0)]
        time += PERIOD
    stop_low = edges[-1][0]
    steady_first = (SETTLE, stop_low)

    time = stop_low + GAP
    return_low = time
    for _ in range(SECOND_RUN_CYCLES):
        edges += [(time, 1), (time + PERIOD / 2, 0)]
        time += PERIOD
    edges.append((time, 1))
    stop_high = time
    steady_second = (return_low + SETTLE, stop_high)

    time = stop_high + GAP + PERIOD / 2
    return_high = time
    edges.append((time, 0))
    stop = time + LAST_RUN
    time += PERIOD / 2
    while time < stop:
        edges += [(time, 1), (time + PERIOD / 2, 0)]
        time += PERIOD
    marks = {
        "stop_low": stop_low, "return_low": return_low,
        "stop_high": stop_high, "return_high": return_high,
        "steady": [steady_first, steady_second], "end": stop,
    }
    return edges, marks


def pwl(edges, edge_time, vdd):
    points = [(0.0, 0.0)]
    for time, level in edges:
        start = max(time - edge_time / 2, points[-1][0] + 1e-13)
        points.append((start, points[-1][1]))
        points.append((start + edge_time, level * vdd))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck(header, netlist, vdd, edges, stop):
    fb_edges = []
    time = PERIOD / 4
    while time < stop:
        fb_edges += [(time, 1), (time + PERIOD / 2, 0)]
        time += PERIOD
    step = PERIOD / STEPS_PER_CYCLE
    return f"""* clocks bench
.include {header}
.include {netlist}

* supplies, one for each block
vbuf vdd_buf 0 {{vdd}}
vrd vdd_rd 0 {{vdd}}
vfd vdd_fd 0 {{vdd}}

* reference pin behind 50 ohm
vref ref_src 0 pwl({pwl(edges, REF_EDGE, vdd)})
rref ref_src ref_in 50

xbuf ref_in ref ref_ok vdd_buf 0 refbuf
* detector ref input, a flip-flop clock and its late-sample delay line
cpfd ref 0 12f
* pump switch-off and lock clear inputs
cok ref_ok 0 10f

xrd ref rq vdd_rd 0 refdiv2
* logic clock tree
ctree rq 0 50f

* last divider stage behind 50 ohm
vfb fb_src 0 pwl({pwl(fb_edges, FB_EDGE, vdd)})
rfb fb_src fb 50
xfd fb fq vdd_fd 0 fbdiv4
* band counter clock input
ccount fq 0 30f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata clocks.txt v(ref_in) v(ref) v(ref_ok) v(rq) v(fb) v(fq) i(vbuf) i(vrd) i(vfd)
.endc
.end
"""


def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise ngspice.SimulationError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def last_before(times, stop, what):
    earlier = times[times <= stop]
    if len(earlier) == 0:
        raise ngspice.SimulationError(f"no {what} before {stop * 1e6:.3f} us")
    return earlier[-1]


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise ngspice.SimulationError("too few samples for a mean")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def measure(wave, vdd, marks):
    time = wave["time"]
    half = vdd / 2
    figures = {}

    start, stop = marks["steady"][0]
    figures["refdiv2_mhz"] = ngspice.frequency(time, wave["v(rq)"], half, start, stop) / 1e6
    figures["fbdiv4_mhz"] = ngspice.frequency(time, wave["v(fq)"], half, start, stop) / 1e6

    # ref_ok must hold above 90 % of vdd through both runs
    lowest = min(wave["v(ref_ok)"][(time >= a) & (time <= b)].min() for a, b in marks["steady"])
    figures["ref_ok_steady"] = 1 if lowest > 0.9 * vdd else 0
    figures["ref_ok_min_v"] = lowest

    pin_edges = np.sort(np.concatenate([ngspice.crossings(time, wave["v(ref_in)"], half, "rise"),
                                        ngspice.crossings(time, wave["v(ref_in)"], half, "fall")]))
    ok_falls = ngspice.crossings(time, wave["v(ref_ok)"], half, "fall")
    ok_rises = ngspice.crossings(time, wave["v(ref_ok)"], half, "rise")

    falls, rises = [], []
    for stop_key, return_key in (("stop_low", "return_low"), ("stop_high", "return_high")):
        last_edge = last_before(pin_edges, marks[stop_key] + REF_EDGE, "reference edge")
        fall = first_after(ok_falls, last_edge, "ref_ok fall")
        if fall > marks[return_key]:
            raise ngspice.SimulationError(f"ref_ok did not fall before the reference returned ({stop_key})")
        falls.append(fall - last_edge)
        first_edge = first_after(pin_edges, marks[return_key] - REF_EDGE, "returning reference edge")
        rises.append(first_after(ok_rises, first_edge, "ref_ok rise") - first_edge)
    figures["ref_ok_fall_us"] = max(falls) * 1e6
    figures["ref_ok_fall_low_us"] = falls[0] * 1e6
    figures["ref_ok_fall_high_us"] = falls[1] * 1e6
    figures["ref_ok_rise_ns"] = max(rises) * 1e9

    pin_rises = ngspice.crossings(time, wave["v(ref_in)"], half, "rise")
    out_rises = ngspice.crossings(time, wave["v(ref)"], half, "rise")
    pin_rises = pin_rises[(pin_rises > start) & (pin_rises < stop - PERIOD)]
    delays = [first_after(out_rises, edge, "ref rise") - edge for edge in pin_rises]
    figures["refbuf_delay_ps"] = float(np.mean(delays)) * 1e12

    # power over whole /4 periods of the first run
    window = (start, start + 64 * PERIOD)
    powers = {name: -vdd * mean_over(time, wave[f"i({source})"], *window)
              for name, source in (("refbuf", "vbuf"), ("refdiv2", "vrd"), ("fbdiv4", "vfd"))}
    figures["power_uw"] = sum(powers.values()) * 1e6
    for name, value in powers.items():
        figures[f"{name}_power_uw"] = value * 1e6
    return figures


def main():
    header, netlist = ngspice.signoff_files()
    folder = ngspice.work_dir("build/dev/clk/run")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    edges, marks = reference_schedule()
    ngspice.run(deck(header, netlist, vdd, edges, marks["end"]), folder, "clocks", expect=["clocks.txt"])
    wave = ngspice.read_wrdata(folder / "clocks.txt",
                               ["v(ref_in)", "v(ref)", "v(ref_ok)", "v(rq)", "v(fb)", "v(fq)",
                                "i(vbuf)", "i(vrd)", "i(vfd)"])
    figures = measure(wave, vdd, marks)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"clocks: {error}", file=sys.stderr)
        sys.exit(1)
