"""Figures of the oscillator's tuning curves and waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or len(vctrl) < 2:
        raise MeasurementError("a tuning curve needs matching vctrl and frequency vectors of two or more points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasurementError("a tuning curve holds a value that is not finite")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("a tuning curve repeats a vctrl point")
    return vctrl, freq


def band_overlap_pct(ranges):
    """Least overlap of adjacent bands as a share of the narrower band's range, in percent.

    RANGES maps each bank code to (lowest, highest) frequency over the vctrl window. Adjacent
    codes are compared whatever order their frequencies are in, and a gap gives a negative share.
    """
    codes = sorted(ranges)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasurementError("band overlap needs two or more consecutive codes")
    least = None
    for code in codes[:-1]:
        low_a, high_a = sorted(ranges[code])
        low_b, high_b = sorted(ranges[code + 1])
        narrower = min(high_a - low_a, high_b - low_b)
        if not narrower > 0:
            raise MeasurementError(f"band {code} or {code + 1} has no tuning range")
        share = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / narrower
        least = share if least is None else min(least, share)
    return least


def crossing_vctrl(vctrl, freq, target):
    """vctrl at which a monotonic tuning curve passes TARGET, or None when it does not."""
    vctrl, freq = _curve(vctrl, freq)
    for index in range(len(vctrl) - 1):
        low, high = freq[index], freq[index + 1]
        if min(low, high) <= target <= max(low, high) and high != low:
            fraction = (target - low) / (high - low)
            return vctrl[index] + fraction * (vctrl[index + 1] - vctrl[index])
    return None


def locked_band(curves, target, vmid):
    """Bank code whose curve passes TARGET nearest VMID, and the vctrl where it does.

    CURVES maps each code to (vctrl points, frequencies).
    """
    best = None
    for code in sorted(curves):
        where = crossing_vctrl(*curves[code], target)
        if where is None:
            continue
        if best is None or abs(where - vmid) < abs(best[1] - vmid):
            best = (code, where)
    if best is None:
        raise MeasurementError(f"no band passes {target:g} inside the vctrl window")
    return best


def kvco(vctrl, freq, vmid, half_width):
    """Gain at VMID and its largest relative deviation over VMID +/- HALF_WIDTH.

    The gain at VMID is the central difference of the points either side of it, and the spread
    is taken over the secant slopes of every interval that reaches into the inner window.
    Returns (gain in frequency units per volt, spread in percent).
    """
    vctrl, freq = _curve(vctrl, freq)
    centre = np.nonzero(np.isclose(vctrl, vmid, rtol=0, atol=1e-6))[0]
    if len(centre) != 1 or centre[0] == 0 or centre[0] == len(vctrl) - 1:
        raise MeasurementError("Kvco needs a point at vmid with a point on either side")
    middle = centre[0]
    gain = (freq[middle + 1] - freq[middle - 1]) / (vctrl[middle + 1] - vctrl[middle - 1])
    if gain == 0:
        raise MeasurementError("the curve does not tune at vmid")
    slopes = np.diff(freq) / np.diff(vctrl)
    inside = (vctrl[1:] > vmid - half_width) & (vctrl[:-1] < vmid + half_width)
    if not (vctrl[0] <= vmid - half_width and vctrl[-1] >= vmid + half_width):
        raise MeasurementError("the points do not cover the inner window")
    spread = 100.0 * np.max(np.abs(slopes[inside] / gain - 1.0))
    return gain, spread


def single_ended_peak(value):
    """Half the peak-to-peak swing of one tank node."""
    value = np.asarray(value, dtype=float)
    if value.size < 3 or not np.all(np.isfinite(value)):
        raise MeasurementError("an amplitude needs a finite waveform")
    return 0.5 * (np.max(value) - np.min(value))


THIN_OXIDE = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
              "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")


def thin_oxide_devices(cells, cell):
    """Instance name and (drain, gate, source, body) nets of every 1.8 V device in CELL of the parsed netlist."""
    devices = []
    for item in cells.subcircuit(cell).instances:
        if item.kind != "x":
            continue
        named = [word.lower() for word in item.nodes + [item.model]]
        if not any(word in THIN_OXIDE for word in named):
            continue
        if len(item.nodes) != 4 or named[-1] not in THIN_OXIDE:
            raise MeasurementError(f"cannot read the terminals of {item.name}")
        devices.append((item.name, tuple(item.nodes)))
    if not devices:
        raise MeasurementError(f"{cell} holds no 1.8 V device")
    return devices


def supply_power(voltage, current):
    """Mean power delivered by a supply, from its voltage and the current it sources.

    A mean that is not positive means the current is sensed the wrong way round and is refused.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 2:
        raise MeasurementError("a supply power needs matching voltage and current records")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasurementError("a supply record holds a value that is not finite")
    power = float(np.mean(voltage * current))
    if not power > 0:
        raise MeasurementError(f"the supply delivers {power:g} W, so its current is sensed backwards")
    return power


def keeps_running(early, late, least, drop):
    """Whether a swing of LATE, taken after EARLY, shows an oscillator that holds.

    It holds when LATE is at least LEAST and has fallen from EARLY by no more than the share DROP.
    """
    values = [float(early), float(late), float(least), float(drop)]
    if not all(np.isfinite(values)) or min(values) < 0 or not 0 < drop < 1:
        raise MeasurementError("keeps_running needs finite swings, a positive level and a drop below 1")
    return bool(late >= least and late >= (1 - drop) * early)
