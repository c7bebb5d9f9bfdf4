#!/usr/bin/env python3
"""Figures of the clocks bench from the waveforms that benches/clocks.spice wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from komtra import ngspice  # noqa: E402

PERIOD = 1 / 150e6
REF_EDGE = 0.625e-9
SETTLE = 0.15e-6

# reference schedule of clocks.spice: 150 cycles, a gap low, 120 cycles, a gap high, the last run
GAP = 1.5e-6
RUN_CYCLES = 150
SECOND_RUN_CYCLES = 120
LAST_RUN = 0.4e-6


def schedule():
    """Times at which the reference stops and returns, and the windows where it runs steadily."""
    stop_low = (RUN_CYCLES - 0.5) * PERIOD
    return_low = stop_low + GAP
    stop_high = return_low + SECOND_RUN_CYCLES * PERIOD
    return_high = stop_high + GAP + PERIOD / 2
    return {
        "stop_low": stop_low, "return_low": return_low,
        "stop_high": stop_high, "return_high": return_high,
        "steady": [(SETTLE, stop_low), (return_low + SETTLE, stop_high)],
        "end": return_high + LAST_RUN,
    }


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
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    wave = ngspice.read_wrdata(folder / "clocks.txt",
                               ["v(ref_in)", "v(ref)", "v(ref_ok)", "v(rq)", "v(fb)", "v(fq)",
                                "i(vbuf)", "i(vrd)", "i(vfd)"])
    marks = schedule()
    if wave["time"][-1] < marks["end"] - PERIOD:
        raise ngspice.SimulationError(f"the run stops at {wave['time'][-1] * 1e6:.3f} us, in the last reference run")
    figures = measure(wave, vdd, marks)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"clocks: {error}", file=sys.stderr)
        sys.exit(1)
