"""Fundamentals and cycle frequencies of simulated waveforms."""

import math

import numpy as np

from komtra.ngspice import SimulationError, crossings


# A record that cannot be read fails its bench the way a failed run does, so the benches
# that catch SimulationError need nothing more.
class WaveformError(SimulationError):
    pass


def record(time, value, name="waveform"):
    """TIME and VALUE as equal one-dimensional arrays of finite samples in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise WaveformError(f"a {name} needs equal one-dimensional time and value records of three or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError(f"the {name} holds a sample that is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"the {name}'s time points are not in time order")
    return time, value


def fundamental(time, value, frequency, start, stop):
    """Complex amplitude (peak) of VALUE at FREQUENCY over [START, STOP], which must span whole cycles.

    The phase is taken at START. The integral runs over the solver's own points with the
    window's ends interpolated, so uneven steps and short pulses keep their area.
    """
    time, value = record(time, value)
    if not math.isfinite(frequency) or frequency <= 0:
        raise WaveformError(f"the frequency must be positive, not {frequency}")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s is outside the record "
                            f"({time[0]:g} to {time[-1]:g} s)")
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1:
        raise WaveformError(f"the window of {stop - start:g} s holds no whole cycle at {frequency:g} Hz")
    if abs(cycles - whole) > 1e-6 * whole:
        raise WaveformError(f"the window of {stop - start:g} s holds {cycles:.6g} cycles at {frequency:g} Hz, "
                            "not a whole number")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value) * np.exp(-2j * np.pi * frequency * (grid - start))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return complex(2 * area / (stop - start))


def zero_crossings(time, value):
    """Zero crossings of VALUE in time order, and whether each one falls."""
    time, value = record(time, value)
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    times = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(len(rises), bool), np.ones(len(falls), bool)])
    order = np.argsort(times)
    return times[order], falling[order]


def cycle_frequencies(time, value, cycles=1):
    """Mean frequency over each run of CYCLES periods between rising zero crossings of VALUE,
    and the middle time of the run, stepping one period at a time."""
    if int(cycles) != cycles or cycles < 1:
        raise WaveformError(f"cycle frequencies need a whole number of cycles, not {cycles}")
    cycles = int(cycles)
    times, falling = zero_crossings(time, value)
    edges = times[~falling]
    if len(edges) < cycles + 2:
        raise WaveformError(f"only {len(edges)} rising crossings for runs of {cycles} cycles")
    spans = edges[cycles:] - edges[:-cycles]
    return 0.5 * (edges[cycles:] + edges[:-cycles]), cycles / spans
