#!/usr/bin/env python3
"""Figures of the detector bench from the waveforms that benches/pfd.spice wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from komtra import ngspice
from komtra import pump

REFERENCE_HZ = 150e6
CYCLES = 8
CASES = ("lead", "lag", "aligned")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    period = 1 / REFERENCE_HZ

    # read the flag where the 75 MHz logic could sample it, over the last four cycles
    edges = 1e-9 + period * np.arange(CYCLES - 4, CYCLES)
    instants = np.concatenate((edges - 0.3e-9, edges + period / 2))
    for name in CASES:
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
