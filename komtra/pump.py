"""Detector and pump measurements: charge balance, ripple and reference spur."""

import math

import numpy as np

from komtra.ngspice import crossings


class MeasurementError(ValueError):
    pass


def _clean(name, values, least=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def net_charge(time, current, start, stop):
    """Charge of CURRENT between START and STOP, trapezoidal on the solver's own points."""
    time = _clean("time", time)
    current = _clean("current", current)
    if time.size != current.size:
        raise MeasurementError("time and current differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g}..{stop:g} s is outside the record")

    # include both window ends so that uneven steps do not bias the sum
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def zero_crossing(offsets, charges):
    """Offset at which the net charge per cycle is zero, by linear interpolation.

    Uses the pair of neighbouring offsets (in sorted order) whose charges have
    opposite signs and lie closest to zero. A set with no sign change fails.
    """
    offsets = _clean("offsets", offsets)
    charges = _clean("charges", charges)
    if offsets.size != charges.size:
        raise MeasurementError("offsets and charges differ in length")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasurementError("an offset is repeated")

    exact = np.nonzero(charges == 0)[0]
    if exact.size:
        return float(offsets[exact[0]])
    change = np.nonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))[0]
    if change.size == 0:
        raise MeasurementError("the charge does not change sign over the offsets tried")
    best = change[np.argmin(np.abs(charges[change]) + np.abs(charges[change + 1]))]
    x0, x1 = offsets[best], offsets[best + 1]
    q0, q1 = charges[best], charges[best + 1]
    return float(x0 - q0 * (x1 - x0) / (q1 - q0))


def next_offset(offsets, charges, step, limit, late_limit=None):
    """Next offset to try in the search for zero charge.

    With one point the search steps by STEP against the sign of its charge.
    With more it interpolates across a sign change, or else extrapolates along
    the fitted slope from the point nearest zero. Offsets stay within -LIMIT and
    LATE_LIMIT, which is LIMIT unless given.
    """
    offsets = _clean("offsets", offsets, least=1)
    charges = _clean("charges", charges, least=1)
    if offsets.size != charges.size:
        raise MeasurementError("offsets and charges differ in length")
    late_limit = limit if late_limit is None else late_limit
    if step <= 0 or limit <= 0 or late_limit <= 0:
        raise MeasurementError("step and limits must be positive")

    if offsets.size >= 2:
        try:
            return float(np.clip(zero_crossing(offsets, charges), -limit, late_limit))
        except MeasurementError:
            pass

    # more up charge means the reference leads too far, so lower the offset
    nearest = int(np.argmin(np.abs(charges)))
    if offsets.size >= 2:
        slope = np.polyfit(offsets, charges, 1)[0]
        if slope <= 0:
            raise MeasurementError("net charge does not rise with the offset")
        guess = offsets[nearest] - charges[nearest] / slope
    else:
        guess = offsets[nearest] + (-step if charges[nearest] > 0 else step)
    return float(np.clip(guess, -limit, late_limit))


def balance_guess(early, early_charge, late, late_charge, current_up, current_dn, typical, limit,
                  late_limit=None):
    """Start of the search for zero net charge, from the charge of one cycle at each of two
    offsets well apart, EARLY below zero and LATE above it.

    When the two charges differ in sign the balance lies between them, and the guess is
    TYPICAL, the offset near which a working pump balances. When both are negative the
    balance lies past LATE, where every second of extra lag lengthens the up pulse alone, so
    the charge rises with CURRENT_UP. When both are positive it lies below EARLY and the
    charge falls with CURRENT_DN in the same way. The guess stays within -LIMIT and
    LATE_LIMIT, which is LIMIT unless given.
    """
    late_limit = limit if late_limit is None else late_limit
    for name, number in (("early", early), ("early charge", early_charge), ("late", late),
                         ("late charge", late_charge), ("up current", current_up),
                         ("dn current", current_dn), ("typical offset", typical), ("limit", limit)):
        if not math.isfinite(number):
            raise MeasurementError(f"the {name} is not finite ({number})")
    if not early < 0 < late:
        raise MeasurementError("the two offsets must lie either side of zero")
    if current_up <= 0 or current_dn <= 0 or limit <= 0 or late_limit <= 0:
        raise MeasurementError("the pump currents and the limits must be positive")
    if late_charge <= early_charge:
        raise MeasurementError("the net charge does not rise with the offset")

    guess = typical
    if early_charge > 0:
        guess = early - early_charge / current_dn
    elif late_charge < 0:
        guess = late - late_charge / current_up
    return float(np.clip(guess, -limit, late_limit))


def spur_dbc(kvco_hz_per_v, amplitude_v, reference_hz):
    """Sideband of narrow-band FM: (Kvco * Vm / fref) / 2 relative to the carrier."""
    for name, number in (("Kvco", kvco_hz_per_v), ("ripple", amplitude_v), ("reference", reference_hz)):
        if not math.isfinite(number) or number <= 0:
            raise MeasurementError(f"{name} must be positive and finite, got {number}")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * reference_hz))


def trapezoidal_frequency(measured, step):
    """Frequency of a tank that the trapezoidal rule shows at MEASURED with a fixed STEP.

    The rule turns an oscillation at f into one that advances 2 atan(pi f h) a step, so the
    tank runs slow by about (2 pi f h)^2 / 12, and this undoes it.
    """
    for name, number in (("frequency", measured), ("step", step)):
        if not math.isfinite(number) or number <= 0:
            raise MeasurementError(f"the {name} must be positive and finite, got {number}")
    angle = math.pi * measured * step
    if angle >= math.pi / 4:
        raise MeasurementError(f"{1 / (measured * step):.1f} steps a cycle are too few to correct")
    return math.tan(angle) / (math.pi * step)


def effective_step(time, largest, spread=0.1):
    """Step to correct a trapezoidal record with: the rms of the solver's steps in TIME.

    Each step of length h slows the tank by (2 pi f h)^2 / 12, so steps that vary add up as
    their mean square. The solver never goes beyond LARGEST; steps that spread by more than
    SPREAD (standard deviation over the mean) leave the first-order correction in doubt.
    """
    steps = np.diff(_clean("time", time, least=3))
    if np.any(steps <= 0):
        raise MeasurementError("the time points do not rise")
    if steps.max() > largest * (1 + 1e-6):
        raise MeasurementError(f"a step of {steps.max() * 1e12:.3f} ps exceeds the {largest * 1e12:.3f} ps limit")
    if steps.std() > spread * steps.mean():
        raise MeasurementError(f"the solver's steps spread by {100 * steps.std() / steps.mean():.1f}% of their "
                               f"mean, more than the {100 * spread:.0f}% the correction allows")
    return float(np.sqrt(np.mean(steps ** 2)))


def gain(frequency_low, frequency_high, vctrl_low, vctrl_high):
    """Oscillator gain in Hz/V from two settled runs; it must rise with vctrl."""
    for number in (frequency_low, frequency_high, vctrl_low, vctrl_high):
        if not math.isfinite(number):
            raise MeasurementError("a gain input is not finite")
    if vctrl_high <= vctrl_low:
        raise MeasurementError("the two control voltages are not in order")
    slope = (frequency_high - frequency_low) / (vctrl_high - vctrl_low)
    if slope <= 0:
        raise MeasurementError(f"frequency does not rise with vctrl ({slope:g} Hz/V)")
    return slope


def pulse_widths(time, value, level, start=None):
    """Widths of the high pulses of VALUE, each rise paired with the next fall."""
    time = _clean("time", time)
    value = _clean("value", value)
    if time.size != value.size:
        raise MeasurementError("time and value differ in length")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(float(later[0] - rise))
    return widths


def flag_state(levels, threshold):
    """1 if every sample is high, 0 if every one is low, 0.5 if the flag toggles."""
    levels = _clean("flag samples", levels, least=1)
    high = levels > threshold
    if high.all():
        return 1.0
    if not high.any():
        return 0.0
    return 0.5


def relative_error_pct(value, reference):
    """Distance of VALUE from REFERENCE as a percentage of REFERENCE."""
    for name, number in (("value", value), ("reference", reference)):
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is not finite ({number})")
    if reference == 0:
        raise MeasurementError("the reference is zero")
    return 100 * abs(value / reference - 1)


def highest(named):
    """Name and value of the largest entry of NAMED, a mapping of names to numbers."""
    if not named:
        raise MeasurementError("no values to pick the highest from")
    for name, number in named.items():
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasurementError(f"{name} is not a finite number ({number!r})")
    name = max(named, key=lambda key: named[key])
    return name, float(named[name])
