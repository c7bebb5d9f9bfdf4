"""Phase-noise budget: the oscillator's impulse sensitivity, .noise of the blocks and the loop's shaping.

Every spectrum here is an estimate from simulated sensitivities and device noise. Phase noise is
single-sideband, L(f) in 1/Hz, so that S_phi(f) = 2 L(f) in rad^2/Hz. The impulse sensitivity
function and its use for white, flicker and cyclostationary sources follow "A general theory of
phase noise in electrical oscillators" (Hajimiri and Lee), in its sections on the ISF and on
cyclostationary noise sources.
"""

import math
import re
from pathlib import Path

import numpy as np

from komtra import ngspice

SUPPLIES = {"vss", "vdd", "0", "gnd"}
GROUNDS = {"vss", "0", "gnd"}


class NoiseError(RuntimeError):
    pass


# Impulse sensitivity from kicks

def kick_shifts(times, falling, kicks, settle, guard=0.0, tail=None, order=4, least=4):
    """Delay of the crossings across each kick (s), the slow part after it, and the fit's rms residual.

    The crossings are fitted as a smooth polynomial in their index, an offset for the falling
    ones and a step at each kick. Crossings from GUARD before a kick to SETTLE after it are left
    out, so each step is read from the settled crossings after the kick against those before it.
    With a TAIL time constant, each kick also gets a delay that builds up as 1 - exp(-t / tail),
    so a slow drift that a kick starts does not leak into the steps. A positive delay means the
    kick retarded the phase.
    """
    times = np.asarray(times, dtype=float)
    falling = np.asarray(falling, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    if times.ndim != 1 or times.shape != falling.shape or len(times) < 16:
        raise NoiseError("kick_shifts needs matching lists of crossings and edge senses")
    if len(kicks) < 1 or np.any(np.diff(kicks) <= settle + guard):
        raise NoiseError("kicks must be in time order and further apart than the settling time")
    half = np.diff(times)
    typical = np.median(half)
    if np.any(half < 0.5 * typical) or np.any(half > 1.5 * typical):
        raise NoiseError("the crossings are not evenly spaced, so a cycle was missed or doubled")
    if np.any(falling[1:] == falling[:-1]):
        raise NoiseError("rising and falling crossings do not alternate")

    spacing = np.median(np.diff(kicks)) if len(kicks) > 1 else 8 * settle
    low, high = kicks[0] - spacing, kicks[-1] + spacing
    if times[0] > low or times[-1] < high:
        raise NoiseError("the record does not cover a kick spacing before the first kick and after the last")
    use = (times > low) & (times < high)
    for kick in kicks:
        use &= ~((times > kick - guard) & (times < kick + settle))

    bounds = np.concatenate([[low], kicks, [high]])
    for k in range(len(bounds) - 1):
        inside = np.count_nonzero(use & (times > bounds[k]) & (times < bounds[k + 1]))
        if inside < least:
            raise NoiseError(f"only {inside} settled crossings between {bounds[k]:.4g} and {bounds[k + 1]:.4g} s")

    index = np.arange(len(times), dtype=float)[use]
    x = 2 * (index - index.min()) / (index.max() - index.min()) - 1
    columns = [np.polynomial.legendre.legval(x, np.eye(order + 1)[k]) for k in range(order + 1)]
    columns.append(falling[use].astype(float))
    columns += [(times[use] > kick).astype(float) for kick in kicks]
    if tail is not None:
        if not tail > 0:
            raise NoiseError("the tail time constant must be positive")
        columns += [np.where(times[use] > kick, 1 - np.exp(-(times[use] - kick) / tail), 0.0) for kick in kicks]
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, times[use], rcond=None)
    residual = float(np.sqrt(np.mean((times[use] - matrix @ coefficients) ** 2)))
    first = order + 2
    shifts = coefficients[first:first + len(kicks)]
    tails = coefficients[first + len(kicks):] if tail is not None else np.zeros(len(kicks))
    return shifts, tails, residual


def kick_phases(rises, kicks):
    """Phase (rad, 0 to 2 pi) of each kick after the rising crossing before it, and the local period."""
    rises = np.asarray(rises, dtype=float)
    phases, periods = [], []
    for kick in np.asarray(kicks, dtype=float):
        before = np.nonzero(rises <= kick)[0]
        if len(before) < 9:
            raise NoiseError(f"fewer than eight cycles before the kick at {kick:.4g} s")
        last = before[-1]
        period = float(np.median(np.diff(rises[last - 8:last + 1])))
        phases.append(2 * math.pi * ((kick - rises[last]) / period % 1.0))
        periods.append(period)
    return np.array(phases), np.array(periods)


def isf_samples(shifts, periods, charges, q_max):
    """Gamma = delta phi q_max / delta q for each kick, with delta phi = -2 pi shift / period."""
    shifts, periods, charges = (np.asarray(value, dtype=float) for value in (shifts, periods, charges))
    if not (q_max > 0 and np.all(charges != 0) and np.all(periods > 0)):
        raise NoiseError("the ISF needs a positive q_max and period and non-zero kick charges")
    return -2 * math.pi * shifts / periods * q_max / charges


def _circle(phases, values):
    phases = np.asarray(phases, dtype=float) % (2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 4 or not np.all(np.isfinite(values)):
        raise NoiseError("an ISF needs four or more finite samples with their phases")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    gaps = np.diff(np.concatenate([phases, [phases[0] + 2 * math.pi]]))
    if gaps.max() > math.pi / 3:
        raise NoiseError(f"the kicks leave a gap of {math.degrees(gaps.max()):.0f} degrees in the cycle")
    return phases, values


def isf_at(phases, values, where):
    """The ISF at the phases WHERE, interpolated around the cycle."""
    phases, values = _circle(phases, values)
    return np.interp(np.asarray(where, dtype=float) % (2 * math.pi), phases, values, period=2 * math.pi)


def cycle_mean(phases, values):
    """Mean over the cycle of samples taken at uneven phases (trapezoids around the circle)."""
    phases, values = _circle(phases, values)
    ends = np.concatenate([phases, [phases[0] + 2 * math.pi]])
    loop = np.concatenate([values, [values[0]]])
    return float(np.sum(0.5 * (loop[1:] + loop[:-1]) * np.diff(ends)) / (2 * math.pi))


def isf_rms(phases, values):
    return math.sqrt(cycle_mean(phases, np.asarray(values, dtype=float) ** 2))


def isf_dc(phases, values):
    return cycle_mean(phases, values)


# Phase noise of the oscillator's sources

def white_current_noise(gamma_rms, current_psd, q_max, offset):
    """L (1/Hz) = gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2) for a white current noise (A^2/Hz)."""
    omega = 2 * math.pi * np.asarray(offset, dtype=float)
    return gamma_rms ** 2 * np.asarray(current_psd, dtype=float) / (2 * q_max ** 2 * omega ** 2)


def flicker_current_noise(gamma_dc, current_psd, q_max, offset):
    """L (1/Hz) of a low-frequency current noise (A^2/Hz at the offset) upconverted by gamma_dc."""
    return white_current_noise(gamma_dc, current_psd, q_max, offset)


def cyclostationary_white(gamma, white):
    """Effective gamma^2 i^2/df of a white noise that follows the cycle.

    WHITE holds one row of densities (A^2/Hz) per phase, evenly spaced over one cycle, and a
    column per offset. The result is the mean of gamma^2 S over the cycle.
    """
    gamma, white = np.asarray(gamma, dtype=float), np.asarray(white, dtype=float)
    if white.ndim != 2 or white.shape[0] != len(gamma) or np.any(white < 0):
        raise NoiseError("cyclostationary_white needs one non-negative row of densities for each phase")
    return np.mean(gamma[:, None] ** 2 * white, axis=0)


def cyclostationary_flicker(gamma, flicker):
    """Effective gamma_dc^2 i^2/df of a low-frequency noise that the cycle modulates.

    FLICKER holds one row of densities (A^2/Hz) per phase, a column per offset. The noise is
    taken as one slow source scaled by sqrt(S) at each phase, so its upconverted part goes with
    the mean of gamma sqrt(S) over the cycle, squared.
    """
    gamma, flicker = np.asarray(gamma, dtype=float), np.asarray(flicker, dtype=float)
    if flicker.ndim != 2 or flicker.shape[0] != len(gamma) or np.any(flicker < 0):
        raise NoiseError("cyclostationary_flicker needs one non-negative row of densities for each phase")
    return np.mean(gamma[:, None] * np.sqrt(flicker), axis=0) ** 2


def fm_noise(gain, voltage_psd, offset):
    """L (1/Hz) of a voltage noise (V^2/Hz) that moves the frequency by GAIN (Hz/V):
    S_phi = |K|^2 S_v / f^2, L = S_phi / 2."""
    offset = np.asarray(offset, dtype=float)
    return np.abs(gain) ** 2 * np.asarray(voltage_psd, dtype=float) / offset ** 2 / 2


def step_sensitivity(times, frequencies, start, step, before=3e-9, dwell=14e-9, skip=0.3e-9):
    """Frequency sensitivity (Hz/V) to a voltage step of STEP at START, as a first-order response.

    The per-cycle frequency after the step is fitted as K_final + (K_start - K_final) exp(-t/tau)
    times the step, against the mean over BEFORE ahead of it.
    """
    times, frequencies = np.asarray(times, dtype=float), np.asarray(frequencies, dtype=float)
    base = (times > start - before) & (times < start)
    after = (times > start + skip) & (times < start + dwell)
    if np.count_nonzero(base) < 4 or np.count_nonzero(after) < 12 or step == 0:
        raise NoiseError(f"too few cycles around the step at {start:.4g} s to read a sensitivity")
    delay = times[after] - start
    response = (frequencies[after] - np.mean(frequencies[base])) / step
    best = None
    for tau in np.geomspace(0.2e-9, 60e-9, 80):
        matrix = np.column_stack([np.ones_like(delay), np.exp(-delay / tau)])
        coefficients, *_ = np.linalg.lstsq(matrix, response, rcond=None)
        error = float(np.sum((matrix @ coefficients - response) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    _, tau, (final, difference) = best
    return {"final": float(final), "start": float(final + difference), "tau": float(tau)}


def sensitivity_at(fit, frequency):
    """Complex gain (Hz/V) of a fitted step sensitivity at FREQUENCY."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return fit["final"] + (fit["start"] - fit["final"]) * s * fit["tau"] / (1 + s * fit["tau"])


# Detector, pump and clock edges

def pump_noise(current_psd, icp):
    """L (1/Hz) at the detector input of a pump noise current (A^2/Hz): S_phi = S_i (2 pi / Icp)^2."""
    return np.asarray(current_psd, dtype=float) * (2 * math.pi / icp) ** 2 / 2


def gated_pump_psd(white, flicker, duty):
    """Mean density of a pump noise that reaches vctrl only while the switches are on.

    Gating by a duty D keeps D of a white density and D^2 of a noise far slower than the
    reference.
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"the pump's duty {duty:g} is outside 0 to 1")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


def edge_jitter(current_psd, on_current, slope, swing):
    """rms time noise (s) of one edge from the white noise current (A^2/Hz) of the device driving it.

    The node charges from the rail to half of SWING in dt = (swing / 2) / slope. The noise
    current stored on C = I_on / slope over dt gives sigma_v^2 = (S_i / 2) dt / C^2 at the
    crossing, and sigma_t = sigma_v / slope.
    """
    if not (on_current > 0 and slope > 0 and swing > 0 and current_psd >= 0):
        raise NoiseError("edge_jitter needs positive current, slope and swing and a non-negative density")
    duration = swing / 2 / slope
    capacitance = on_current / slope
    sigma_v = math.sqrt(current_psd / 2 * duration) / capacitance
    return sigma_v / slope


def edge_noise(variance, rate):
    """L (1/Hz) of a white edge-time noise of VARIANCE (s^2) at RATE edges a second, as phase at
    that rate: S_x = 2 var / rate, S_phi = (2 pi rate)^2 S_x, L = S_phi / 2."""
    return (2 * math.pi * rate) ** 2 * (2 * variance / rate) / 2


def edge_slope(time, value, swing, edge="rise", start=0.0):
    """Median slope (V/s, positive) of the edges of VALUE between 40 and 60% of SWING after START."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    low = ngspice.crossings(time, value, 0.4 * swing, edge)
    high = ngspice.crossings(time, value, 0.6 * swing, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    slopes = []
    for end in second[second > start]:
        begin = first[first < end]
        if len(begin) and end - begin[-1] < 1e-9:
            slopes.append(0.2 * swing / (end - begin[-1]))
    if not slopes:
        raise NoiseError(f"no whole {edge} edge after {start:.4g} s to read a slope from")
    return float(np.median(slopes))


# Loop shaping and jitter

def vco_shaping(gain):
    """|1 / (1 + G)|^2, for noise that enters at the oscillator."""
    return np.abs(1 / (1 + np.asarray(gain))) ** 2


def reference_shaping(gain, divide):
    """|N G / (1 + G)|^2, for noise that enters with the reference or at the detector."""
    gain = np.asarray(gain)
    return np.abs(divide * gain / (1 + gain)) ** 2


def integrated_jitter(frequency, ssb, carrier, low=1e4, high=40e6, points=4000):
    """rms jitter (s) of the single-sideband phase noise SSB (1/Hz) between LOW and HIGH:
    sigma_t = sqrt(2 * integral of L df) / (2 pi f0).

    L is interpolated as a power law between its points (log-log), or linearly where it has zeros.
    """
    frequency, ssb = np.asarray(frequency, dtype=float), np.asarray(ssb, dtype=float)
    if frequency.ndim != 1 or frequency.shape != ssb.shape or len(frequency) < 2:
        raise NoiseError("integrated_jitter needs matching frequency and phase-noise lists")
    if not (np.all(np.isfinite(ssb)) and np.all(ssb >= 0)) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("integrated_jitter needs finite, non-negative L at rising frequencies")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")
    grid = np.geomspace(low, high, points)
    if np.all(ssb > 0):
        values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(ssb)))
    else:
        values = np.interp(grid, frequency, ssb)
    area = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return math.sqrt(2 * area) / (2 * math.pi * carrier)


# ngspice .noise output

ABORTED = re.compile(r"noise simulation\(s\) aborted|has no AC value|ac input not found|"
                     r"no such vector|no such plot", re.IGNORECASE)


def check_noise_log(log, name="noise"):
    """Raise when ngspice reports a .noise analysis that did not run."""
    found = ABORTED.search(log)
    if found:
        raise NoiseError(f"{name}: ngspice says '{found.group(0)}', so the noise analysis did not run")


def read_noise(path):
    """Frequency and every column of a wrdata file of ngspice's noise density plot.

    Densities are in V or A per root hertz. A missing or garbled file, a missing total, or a
    total that is not positive at every point raises, so that no source reads as zero.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing noise output {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise NoiseError(f"{path} holds no noise points")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: cannot read '{line[:60]}'") from None
        if len(values) != len(header):
            raise NoiseError(f"{path}:{number}: {len(values)} values for {len(header)} names")
        rows.append(values)
    if not rows:
        raise NoiseError(f"{path} holds no noise points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a value that is not finite")
    if header[0] != "frequency":
        raise NoiseError(f"{path} does not start with a frequency column")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequencies are not positive and rising")
    columns = {}
    for index, name in enumerate(header[1:], 1):
        columns.setdefault(name, data[:, index])
    total = columns.get("onoise_spectrum")
    if total is None:
        raise NoiseError(f"{path} has no onoise_spectrum")
    if np.any(total <= 0):
        raise NoiseError(f"{path}: the total output noise is not positive at every frequency")
    if any(np.any(value < 0) for key, value in columns.items() if key.startswith("onoise")):
        raise NoiseError(f"{path} holds a negative noise density")
    return frequency, columns


def device_noise(columns):
    """Total and flicker density (squared, per hertz) of each noisy device in a noise plot.

    Device names are those of ngspice's contributions with the 'onoise.' or 'onoise_' prefix cut,
    for example 'm.xdut.xmp.msky130_fd_pr__nfet_01v8' or 'r.xcoil.r_p'. The parts of a device
    (thermal, flicker, each resistance) are recognised as names that extend another name.
    """
    names = {}
    for key in columns:
        if key.startswith("onoise.") or (key.startswith("onoise_") and key not in ("onoise_spectrum",)):
            names[key[7:]] = columns[key]
    if not names:
        raise NoiseError("the noise plot holds no device contributions")
    parts = {name for name in names for other in names
             if name != other and (name.startswith(other + ".") or name.startswith(other + "_"))}
    devices = {}
    for name in sorted(set(names) - parts):
        flicker = names.get(name + ".1overf", names.get(name + "_1overf"))
        total = names[name] ** 2
        devices[name] = {"total": total, "flicker": np.zeros_like(total) if flicker is None else flicker ** 2}
    summed = sum(device["total"] for device in devices.values())
    if np.any(np.abs(summed / columns["onoise_spectrum"] ** 2 - 1) > 0.01):
        raise NoiseError("the device contributions do not add up to the total output noise")
    return devices


def instance_path(device):
    """Instance names of a device contribution, without its kind and its model, e.g.
    'm.xdut.xmp.msky130_fd_pr__nfet_01v8' gives ['xdut', 'xmp']."""
    words = device.split(".")
    if len(words) < 2:
        return words
    words = words[1:]
    if words and words[-1].startswith(("msky130", "rbody", "rhead")):
        words = words[:-1]
    return words


# Devices of the oscillator core

def core_devices(cells, cell="vco_core"):
    """Ports of CELL in the parsed netlist, and each of its device instances as (name, model, nets,
    parameters), names and nets in lower case."""
    block = cells.subcircuit(cell)
    devices = []
    for item in block.instances:
        if item.kind != "x":
            continue
        parameters = " ".join(f"{key}={value}" for key, value in item.parameters.items())
        devices.append((item.name.lower(), item.model.lower(), [net.lower() for net in item.nodes], parameters))
    if not devices:
        raise NoiseError(f"{cell} holds no device")
    return [port.lower() for port in block.ports], devices


def _kind(model):
    if "fet" in model:
        return "mos"
    if "res" in model:
        return "res"
    if "cap" in model:
        return "cap"
    return "other"


def pair_devices(devices, tanks=("tank_p", "tank_n")):
    """The cross-coupled pair: nfets with one diffusion on a tank node and the other on vss."""
    pair = []
    for name, model, nets, parameters in devices:
        if _kind(model) != "mos" or "nfet" not in model or len(nets) != 4:
            continue
        drain, gate, source, body = nets
        for tank, other in ((drain, source), (source, drain)):
            if tank in tanks and other in GROUNDS and gate not in tanks:
                pair.append({"name": name, "model": model, "nets": nets, "parameters": parameters,
                             "tank": tank, "gate": gate})
                break
    if not pair or {device["tank"] for device in pair} != set(tanks):
        raise NoiseError("no cross-coupled pair with a device on each tank node")
    return pair


def _spread(seeds, devices, through, stop):
    nets = set(seeds)
    while True:
        grown = set(nets)
        for _, model, terminals, _ in devices:
            for group in through(_kind(model), terminals, nets):
                grown |= {net for net in group if net not in stop}
        if grown == nets:
            return nets
        nets = grown


def core_groups(devices, pair, tanks=("tank_p", "tank_n")):
    """Noise group of each core instance, found from its connections (names of inner nets are not
    used, so an extracted core groups the same way): pair, varactor, bias, bank or other."""
    stop = SUPPLIES | set(tanks)
    pair_names = {device["name"] for device in pair}

    def diffusions(kind, terminals):
        if kind == "mos" and len(terminals) == 4:
            return [terminals[0], terminals[2]]
        if kind == "res":
            return terminals[:2]
        return []

    # varactors: channel on vctrl, their gates, and what resistors tie to those gates
    varactor_gates = {terminals[1] for _, model, terminals, _ in devices
                      if _kind(model) == "mos" and len(terminals) == 4 and terminals[0] == terminals[2] == "vctrl"}

    def by_resistor(kind, terminals, nets):
        if kind == "res" and set(terminals[:2]) & nets:
            return [terminals[:2]]
        return []

    varactor = _spread({"vctrl", "vvar"} | varactor_gates, devices, by_resistor, stop)

    # bias lines: the two taps, and every net a resistor or a channel ties to them, up to the pair's gates
    def by_channel(kind, terminals, nets):
        ends = diffusions(kind, terminals)
        return [ends] if set(ends) & nets else []

    pair_gates = {device["gate"] for device in pair}
    bias = _spread({"vb_start", "vb_run"} | pair_gates, [d for d in devices if d[0] not in pair_names],
                   by_channel, stop)

    # bank: the bit inputs and every net that a device they drive reaches
    def by_gate(kind, terminals, nets):
        if kind == "mos" and len(terminals) == 4 and terminals[1] in nets:
            return [diffusions(kind, terminals)]
        return by_resistor(kind, terminals, nets)

    bank = _spread({"b0", "b1", "b2", "b3"}, devices, by_gate, stop)

    groups = {}
    for name, model, terminals, _ in devices:
        kind = _kind(model)
        if kind == "cap":
            continue
        touched = set(diffusions(kind, terminals)) | ({terminals[1]} if kind == "mos" else set())
        channel = set(diffusions(kind, terminals))
        if name in pair_names:
            groups[name] = "pair"
        elif channel & varactor or (kind == "mos" and terminals[1] in varactor_gates):
            groups[name] = "varactor"
        elif channel & bias:
            groups[name] = "bias"
        elif touched & bank:
            groups[name] = "bank"
        else:
            groups[name] = "other"
    return groups
