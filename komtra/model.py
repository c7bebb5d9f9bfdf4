"""Real-number model of the loop: block fits, model runs and the loop's figures."""

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from komtra import loop, ngspice, runcache
from komtra.spread import CORNER_SPREAD
from komtra.waveform import cycle_frequencies

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"
RTL = ROOT / "rtl"

REFERENCE_HZ = loop.REFERENCE_HZ
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
LOCK_TOLERANCE = loop.LOCK_TOLERANCE
BANDWIDTH_LIMITS = (4e6, 6e6)
INNER = 0.35

# deck timing of the transistor loop, which the phase step repeats
START_STEP = 20e-9
REFERENCE_LEAD = 3

PARAMETERS = (
    ["vdd", "model_step", "ref_frequency"]
    + [f"f_band{code}" for code in range(16)]
    + ["tune_1", "tune_2", "tune_3", "boost_tune_1", "boost_tune_2", "classc_shift", "classc_tau",
       "classc_slow_tau", "classc_slow_share", "varactor_pole_tau", "varactor_zero_tau", "vco_start_delay",
       "amp_ok_rise", "amp_ok_fall", "amp_ok_in_run",
       "divider_delay", "count_clock_delay", "logic_clock_delay", "ref_delay", "ref_ok_timeout",
       "pfd_reset_delay", "pfd_late_delay",
       "icp_up", "icp_dn", "icp_up_slope", "icp_dn_slope", "pump_compliance", "hold_resistance",
       "lpf_r", "lpf_c1", "lpf_c2", "vmon_offset"]
)

KNOBS = ("vco_dead", "vco_stop_at", "count_stopped", "pump_broken", "divider_drop_hz",
         "drift_per_s", "drift_start", "vctrl_start")


class ModelError(RuntimeError):
    pass


# Parameter sets

def design_params():
    """Design values of every model parameter at 1.8 V, from the loop's budgets."""
    top = 5.25e9
    ratio = (4.79e9 / top) ** (1 / 6)
    params = {
        "vdd": 1.8,
        "model_step": 10e-12,
        "ref_frequency": REFERENCE_HZ,
        "tune_1": 300e6 / 4.8e9,
        "tune_2": 0.0,
        "tune_3": 0.0,
        "boost_tune_1": 300e6 / 4.8e9,
        "boost_tune_2": 0.0,
        "classc_shift": 0.003,
        "classc_tau": 20e-9,
        "classc_slow_tau": 200e-9,
        "classc_slow_share": 0.0,
        "varactor_pole_tau": 4e-9,
        "varactor_zero_tau": 2.8e-9,
        "vco_start_delay": 10e-9,
        "amp_ok_rise": 200e-9,
        "amp_ok_fall": 50e-9,
        "amp_ok_in_run": 1.0,
        "divider_delay": 400e-12,
        "count_clock_delay": 200e-12,
        "logic_clock_delay": 200e-12,
        "ref_delay": 150e-12,
        "ref_ok_timeout": 0.46e-6,
        "pfd_reset_delay": 375e-12,
        "pfd_late_delay": 875e-12,
        "icp_up": 0.4e-3,
        "icp_dn": 0.4e-3,
        "icp_up_slope": 0.0,
        "icp_dn_slope": 0.0,
        "pump_compliance": 0.2,
        "hold_resistance": 1e3,
        "lpf_r": 5.3e3,
        "lpf_c1": 45e-12,
        "lpf_c2": 2.4e-12,
        "vmon_offset": 0.0,
    }
    for code in range(16):
        params[f"f_band{code}"] = top * ratio ** code
    return params


# ref_ok time-out of the clocks bench at the slow and the fast corner, which the model
# does not fit
REF_OK_TIMEOUT = (0.63e-6, 0.34e-6)


def spread_params():
    """Design sets moved as far as the slow and the fast corner move the fitted blocks, slow first."""
    sets = []
    for spread, timeout in zip(CORNER_SPREAD, REF_OK_TIMEOUT):
        params = design_params()
        params["vdd"] = spread["vdd"]
        for code in range(16):
            share = code / 15
            params[f"f_band{code}"] *= (1 - share) * spread["band_top"] + share * spread["band_bottom"]
        for name in ("tune_1", "boost_tune_1", "lpf_r", "lpf_c1", "lpf_c2"):
            params[name] *= spread[name]
        params["icp_up"] *= spread["icp"]
        params["icp_dn"] *= spread["icp"]
        params["classc_shift"] = spread["classc_shift"]
        params["pfd_reset_delay"] = spread["pfd_reset_delay"]
        params["pfd_late_delay"] = spread["pfd_reset_delay"] + 0.5e-9
        params["ref_ok_timeout"] = timeout
        sets.append(params)
    return sets


def check_params(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError("model parameters missing: " + ", ".join(missing))
    bad = [name for name in PARAMETERS if not isinstance(params[name], (int, float))
           or not math.isfinite(params[name])]
    if bad:
        raise ModelError("model parameters not finite numbers: " + ", ".join(bad))


def plusargs(params, knobs=None):
    """Command-line plusargs for vvp that carry PARAMS and the bench KNOBS."""
    check_params(params)
    words = [f"+{name}={float(params[name]):.12g}" for name in PARAMETERS]
    for name, value in (knobs or {}).items():
        if name not in KNOBS:
            raise ModelError(f"unknown model knob {name}")
        words.append(f"+{name}={float(value):.12g}")
    return words


# Running the model

def model_sources():
    package = MODEL / "komtra_model_pkg.sv"
    blocks = sorted(MODEL.glob("*_model.sv"))
    top = MODEL / "komtra_analog.sv"
    for path in [package, top]:
        if not path.is_file():
            raise ModelError(f"model source {path} is missing")
    if not blocks:
        raise ModelError(f"no block models in {MODEL}")
    return [package] + blocks + [top]


def compile_bench(folder, bench, extra=(), name=None):
    """Icarus build of the model with the testbench BENCH and any EXTRA sources."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name or Path(bench).stem}.vvp"
    sources = [str(path) for path in model_sources()] + [str(path) for path in extra] + [str(bench)]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed on {bench}:\n{result.stdout[-3000:]}")
    return binary


def run_binary(binary, folder, params, knobs=None, settings=None, name="model"):
    """Run an Icarus build with the parameters, knobs and testbench SETTINGS as plusargs."""
    folder = Path(folder).resolve()
    words = plusargs(params, knobs)
    words += [f"+{key}={value}" for key, value in (settings or {}).items()]
    log_path = folder / f"{name}.log"
    result = subprocess.run(["vvp", "-n", str(binary)] + words, cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", result.stdout, re.MULTILINE):
        raise ModelError(f"model run {name} failed (exit {result.returncode}):\n{result.stdout[-3000:]}")
    return result.stdout


def read_events(path):
    """Events of a model run, one 'kind time [values]' a line with times in ps.

    Returns each kind as an array of rows with the time in seconds. Assertion
    lines ('assert time name') come back as a list of (time, name) under 'assert'.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model run wrote no event file {path}")
    events = {}
    failures = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "assert":
                if len(words) != 3:
                    raise ValueError
                failures.append((float(words[1]) * 1e-12, words[2]))
                continue
            values = [float(word) for word in words[1:]]
            if not values:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read '{line}'") from None
        values[0] *= 1e-12
        events.setdefault(words[0], []).append(values)
    rows = {kind: np.array(values) for kind, values in events.items()}
    rows["assert"] = failures
    return rows


# Small-signal loop

def oscillator_gain(params, band, vctrl):
    """Run-mode Kvco (Hz/V) of BAND at VCTRL from the fitted tuning curve."""
    dv = vctrl - params["vdd"] / 2
    slope = params["tune_1"] + 2 * params["tune_2"] * dv + 3 * params["tune_3"] * dv * dv
    return params[f"f_band{band}"] * (1 + params["classc_shift"]) * slope


def pump_current(params, vctrl):
    """Mean of the up and dn currents at VCTRL, the detector's gain times 2 pi."""
    dv = vctrl - params["vdd"] / 2
    up = params["icp_up"] * (1 + params["icp_up_slope"] * dv)
    dn = params["icp_dn"] * (1 + params["icp_dn_slope"] * dv)
    return 0.5 * (up + dn)


def open_loop_gain(frequency, icp, kvco, r, c1, c2, pole_tau=0.0, zero_tau=0.0,
                   delay=0.5 / REFERENCE_HZ, divide=DIVIDE):
    """Open-loop phase gain at FREQUENCY (Hz): pump, filter, varactor lag, oscillator, divider and delay.

    ICP is in A (the detector gives ICP / 2 pi per radian), KVCO in Hz/V, and
    DELAY is the detector's sampling delay in seconds.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if c2 > 0:
        series = c1 * c2 / (c1 + c2)
        impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    else:
        impedance = (1 + s * r * c1) / (s * c1)
    lag = (1 + s * zero_tau) / (1 + s * pole_tau)
    return icp * impedance * kvco * lag / (divide * s) * np.exp(-s * delay)


def loop_response(gain_function, low=1e4, high=1e9, points=20000):
    """Bandwidth (Hz, -3 dB of the closed-loop phase transfer), phase margin (deg) and crossover (Hz)."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    gain = gain_function(frequency)
    if not np.all(np.isfinite(gain)):
        raise ModelError("the open-loop gain is not finite")
    closed = np.abs(gain / (1 + gain))
    magnitude = np.abs(gain)

    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the closed loop has no -3 dB point in the range")
    k = below[0]
    bandwidth = _log_interpolate(frequency[k - 1], frequency[k], closed[k - 1], closed[k], 1 / math.sqrt(2))

    under = np.nonzero(magnitude < 1)[0]
    if len(under) == 0 or under[0] == 0:
        raise ModelError("the open loop has no unity-gain crossing in the range")
    k = under[0]
    crossover = _log_interpolate(frequency[k - 1], frequency[k], magnitude[k - 1], magnitude[k], 1.0)
    phase = np.unwrap(np.angle(gain))
    at = np.interp(math.log10(crossover), np.log10(frequency), phase)
    return bandwidth, 180.0 + math.degrees(at), crossover


def _log_interpolate(f0, f1, y0, y1, level):
    fraction = (level - y0) / (y1 - y0)
    return 10 ** (math.log10(f0) + fraction * (math.log10(f1) - math.log10(f0)))


def loop_point(params, band, vctrl, kvco=None):
    """Bandwidth, phase margin, crossover, Kvco and Icp of the model's loop at BAND and VCTRL.

    KVCO (Hz/V) replaces the run-mode gain of the fitted curve when it is given.
    """
    if kvco is None:
        kvco = oscillator_gain(params, band, vctrl)
    icp = pump_current(params, vctrl)
    if not (kvco > 0 and icp > 0):
        raise ModelError(f"Kvco {kvco:g} Hz/V or Icp {icp:g} A is not positive at {vctrl:.3f} V")

    def gain(frequency):
        return open_loop_gain(frequency, icp, kvco, params["lpf_r"], params["lpf_c1"], params["lpf_c2"],
                              params["varactor_pole_tau"], params["varactor_zero_tau"],
                              0.5 / params["ref_frequency"])

    bandwidth, margin, crossover = loop_response(gain)
    return {"bandwidth_hz": bandwidth, "phase_margin_deg": margin, "crossover_hz": crossover,
            "kvco_hz_per_v": kvco, "icp_a": icp}


def worst_bandwidth(values, limits=BANDWIDTH_LIMITS):
    """The bandwidth nearest to, or furthest beyond, either limit."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ModelError("no finite bandwidths to choose from")
    low, high = limits
    return min(values, key=lambda value: min(value - low, high - value))


def worst_margin(values):
    """The smallest phase margin."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ModelError("no finite phase margins to choose from")
    return min(values)


def step_error_pct(model_edges, model_offsets, deck_edges, deck_offsets, step_s):
    """Largest gap between the model's and the deck's offset trajectories, in percent of the step.

    Both trajectories are feedback-minus-reference offsets at the detector, one
    for each reference edge. The model's offsets are interpolated linearly in
    time at every deck edge that lies inside the model's span, and the result is
    100 * max |model - deck| / |STEP_S|, where STEP_S is the initial phase step.
    """
    arrays = []
    for name, values in (("model edges", model_edges), ("model offsets", model_offsets),
                         ("deck edges", deck_edges), ("deck offsets", deck_offsets)):
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
            raise ModelError(f"{name} must be two or more finite values")
        arrays.append(array)
    model_edges, model_offsets, deck_edges, deck_offsets = arrays
    if model_edges.size != model_offsets.size or deck_edges.size != deck_offsets.size:
        raise ModelError("edges and offsets differ in length")
    if np.any(np.diff(model_edges) <= 0) or np.any(np.diff(deck_edges) <= 0):
        raise ModelError("edges are not in time order")
    if not (math.isfinite(step_s) and step_s != 0):
        raise ModelError("the step must be a non-zero time")
    inside = (deck_edges >= model_edges[0]) & (deck_edges <= model_edges[-1])
    if np.count_nonzero(inside) < 2:
        raise ModelError("the model's run and the deck's share fewer than two edges")
    model_at = np.interp(deck_edges[inside], model_edges, model_offsets)
    return float(100 * np.max(np.abs(model_at - deck_offsets[inside])) / abs(step_s))


# Closed-loop phase step

def phase_step(params, folder, band, vctrl0, phase_error_s, close_at_s, stop_s, start_step_s=START_STEP):
    """Reference edges and feedback-minus-reference offsets of the model's loop after a phase step.

    The pins are preset for run mode as in the transistor deck: the class-C step
    at START_STEP_S, the pump enabled at CLOSE_AT_S, vctrl and C1 at VCTRL0. The
    reference starts a few cycles before the close, after the feedback, so the
    detector starts idle. A first run finds the feedback phase, and the second
    moves the reference so that its edge at the detector trails the first
    feedback edge after the close by PHASE_ERROR_S. Edges are returned from that
    reference edge on.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(folder, BENCHES / "model_step_tb.sv")
    knobs = {"vctrl_start": vctrl0}

    # the deck kicks the tank at time zero, so the core runs from the start
    params = dict(params, vco_start_delay=0.0)
    period = 1 / params["ref_frequency"]
    settings = {"band": int(band), "start_step": start_step_s, "close_at": close_at_s}
    probe_start = close_at_s - REFERENCE_LEAD * period
    if probe_start <= 0:
        raise ModelError(f"the close at {close_at_s:g} s leaves no room for the reference's lead")

    run_binary(binary, folder, params, knobs, dict(settings, ref_start=probe_start, stop=close_at_s + 20e-9),
               "step_probe")
    events = read_events(folder / "events.txt")
    if "fb" not in events or "ref" not in events:
        raise ModelError("the model's probe run has no feedback or no reference edges")
    fb_edges = events["fb"][:, 0]
    ref_edges = events["ref"][:, 0]
    after = fb_edges[fb_edges > close_at_s]
    if len(after) < 1:
        raise ModelError(f"no feedback edge after the close at {close_at_s:g} s")
    target = after[0] + phase_error_s
    nearest = ref_edges[np.argmin(np.abs(ref_edges - target))]
    shift = (target - nearest + period / 2) % period - period / 2
    if fb_edges[0] > ref_edges[0] + shift - 1e-9:
        raise ModelError("the model's feedback starts after its first reference edge")

    run_binary(binary, folder, params, knobs, dict(settings, ref_start=probe_start + shift, stop=stop_s), "step")
    events = read_events(folder / "events.txt")
    if "fb" not in events or "ref" not in events:
        raise ModelError("the model's step run has no feedback or no reference edges")
    # The first compared edge is the one placed at the target. An earlier reference
    # edge after the close would pair with a feedback edge from before the close.
    ref_edges = events["ref"][:, 0]
    ref_edges = ref_edges[(ref_edges > target - period / 2) & (ref_edges < stop_s - period / 2)]
    if len(ref_edges) < 2:
        raise ModelError("the model's step run has too few edges")
    offsets = loop.edge_offsets(ref_edges, events["fb"][:, 0])
    np.savetxt(folder / "step_offsets.txt", np.column_stack([ref_edges, offsets]),
               header="model: reference edge (s), feedback minus reference at the detector (s)")
    return ref_edges, offsets


# Block measurements in ngspice

BAND_START = 12e-9
BAND_DWELL = 7e-9
BAND_WINDOW = 3e-9
STAIR_DWELL = 12e-9
CLASSC_SETTLE = 160e-9
EDGE = 100e-12
FIT_STEP = 1 / (50 * 5.5e9)
COIL = ROOT / "models" / "coil.spice"


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def _steps(levels):
    """PWL points of a staircase: LEVELS is a list of (start time, level), each edge EDGE long."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def oscillator_deck(header, netlist, vdd, codes, select, vctrl, stop, wave):
    """Core, coil, bias, buffer, first divider and peak detector, with vctrl forced.

    CODES, SELECT and VCTRL are staircases of (time, level) for the bank code,
    sel_start (0 or 1) and vctrl in volts. The pump is loaded on the bias block
    and disabled.
    """
    lines = [
        "* model fit: oscillator",
        f".include {header}",
        f".include {netlist}",
        f".include {COIL}",
        f"vdd vdd 0 {vdd}",
        f"ven en_src 0 {vdd}",
        "ren en_src en 100",
        f"vsel sel_src 0 {_pwl(_steps([(t, level * vdd) for t, level in select]))}",
        "rsel sel_src sel_start 100",
        "vwide wide 0 0",
        f"vvctrl vctrl 0 {_pwl(_steps(vctrl))}",
    ]
    for bit in range(4):
        levels = [(t, vdd * ((code >> bit) & 1)) for t, code in codes]
        lines += [f"vb{bit} b{bit}_src 0 {_pwl(_steps(levels))}", f"rb{bit} b{bit}_src b{bit} 100"]
    lines += [
        "",
        "xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        "xcore tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd 0 vco_core",
        "xcoil tank_p tank_n vtank 0 coil",
        "xpeak tank_p tank_n vref_amp en amp_ok vdd 0 peakdet",
        "xbuf tank_p tank_n icml_ref en lo vdd 0 cml2cmos",
        "xdiv1 lo d2 vdd 0 tspc_div2_fast",
        "xdiv2 d2 d4 vdd 0 tspc_div2_fast",
        "xcp 0 vdd 0 vdd 0 vdd 0 icp_ref vmid vctrl vdd 0 cp",
        "cload_lo lo 0 20f",
        "",
        "* start-up kick, about 5 mV across the tank",
        "ikick tank_n tank_p pwl(0 0 0.2n 0 0.3n 20u 0.4n 0)",
        ".options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6",
        ".control",
        "save v(tank_p) v(tank_n) v(amp_ok)",
        f"tran {FIT_STEP:.4e} {stop:.6e} 0 {FIT_STEP:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(tank_p) v(tank_n) v(amp_ok)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_frequency(centres, frequencies, start, stop):
    """Mean oscillator frequency of the cycles between START and STOP."""
    inside = (centres >= start) & (centres <= stop)
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"fewer than 8 oscillator cycles between {start:g} and {stop:g} s")
    return float(np.count_nonzero(inside) / np.sum(1 / frequencies[inside]))


def measure_bands(header, netlist, folder, vdd):
    """Frequency of every band at vmid and the start bias, and when amp_ok rose."""
    vmid = vdd / 2
    codes = [(0.0, 0)] + [(BAND_START + (code - 1) * BAND_DWELL, code) for code in range(1, 16)]
    stop = BAND_START + 15 * BAND_DWELL
    deck = oscillator_deck(header, netlist, vdd, codes, [(0.0, 1)], [(0.0, vmid)], stop, "bands.txt")
    runcache.run(deck, folder, "fit_bands", expect=["bands.txt"])
    wave = ngspice.read_wrdata(Path(folder) / "bands.txt", ["v(tank_p)", "v(tank_n)", "v(amp_ok)"])
    centres, frequencies = cycle_frequencies(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"])

    bands, amp_ok = [], []
    for code in range(16):
        end = BAND_START + code * BAND_DWELL
        bands.append(window_frequency(centres, frequencies, end - BAND_WINDOW, end))
        amp_ok.append(float(np.interp(end, wave["time"], wave["v(amp_ok)"])) > vdd / 2)
    rises = ngspice.crossings(wave["time"], wave["v(amp_ok)"], vdd / 2, "rise")
    if len(rises) == 0:
        raise ModelError("amp_ok never rose in the band sweep")
    return {"bands": bands, "amp_ok": amp_ok, "amp_ok_rise": float(rises[0])}


def tuning_plan(vdd):
    """vctrl and sel_start schedules of the tuning run and its end.

    The start bias sees vmid and both inner-window ends. After the class-C step
    vctrl rests at vmid while the settling passes, then climbs a staircase over
    the full window.
    """
    vmid = vdd / 2
    inner = INNER * (vdd - 0.9)
    full = 0.5 * (vdd - 0.9)
    run = [vmid - full, vmid - inner, vmid - inner / 2, vmid, vmid + inner / 2, vmid + inner, vmid + full]
    levels = [(0.0, vmid)]
    time = BAND_START
    for level in (vmid - inner, vmid + inner):
        levels.append((time, level))
        time += STAIR_DWELL
    levels.append((time, vmid))
    step_at = time + STAIR_DWELL
    time = step_at + CLASSC_SETTLE
    for level in run:
        levels.append((time, level))
        time += STAIR_DWELL
    return levels, [(0.0, 1), (step_at, 0)], time


def resting_at_vmid(time, levels, vmid, settle=8e-9):
    """True where vctrl has rested at VMID for at least SETTLE."""
    starts = np.array([start for start, _ in levels])
    values = np.array([level for _, level in levels])
    index = np.searchsorted(starts, time, side="right") - 1
    return np.isclose(values[index], vmid) & (time - starts[index] >= settle)


def measure_tuning(header, netlist, folder, vdd, band):
    """Per-nanosecond frequency of BAND through the tuning run, and amp_ok in run mode."""
    levels, select, stop = tuning_plan(vdd)
    deck = oscillator_deck(header, netlist, vdd, [(0.0, band)], select, levels, stop, "tuning.txt")
    runcache.run(deck, folder, "fit_tuning", expect=["tuning.txt"])
    wave = ngspice.read_wrdata(Path(folder) / "tuning.txt", ["v(tank_p)", "v(tank_n)", "v(amp_ok)"])
    centres, frequencies = cycle_frequencies(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"])
    bins = np.arange(8e-9, stop, 1e-9)
    times, values = [], []
    for start in bins:
        inside = (centres >= start) & (centres < start + 1e-9)
        if np.count_nonzero(inside) < 3:
            raise ModelError(f"the oscillator stopped near {start * 1e9:.0f} ns of the tuning run")
        times.append(start + 0.5e-9)
        values.append(np.count_nonzero(inside) / np.sum(1 / frequencies[inside]))
    amp_ok_run = float(np.interp(stop, wave["time"], wave["v(amp_ok)"])) > vdd / 2
    return {"time": np.array(times), "frequency": np.array(values), "levels": levels,
            "select": select, "amp_ok_run": amp_ok_run}


def settling(time, select, fast, slow, share):
    """Share of the way from the start-bias swing to the class-C swing at TIME.

    Two first-order states follow sel_start (0 at the start bias, 1 at the
    class-C bias) with time constants FAST and SLOW, mixed by SHARE, as in the
    oscillator model.
    """
    result = []
    for tau in (fast, slow):
        state = np.zeros_like(time)
        level, since = 0.0, 0.0
        for (start, value), following in zip(select, select[1:] + [(np.inf, None)]):
            target = 1.0 - value
            inside = (time >= start) & (time < following[0])
            state[inside] = target + (level - target) * np.exp(-(time[inside] - start) / tau)
            if np.isfinite(following[0]):
                level = target + (level - target) * math.exp(-(following[0] - start) / tau)
        result.append(state)
    return (1 - share) * result[0] + share * result[1]


def varactor_response(time, levels, pole_tau, zero_tau, resolution=20e-12):
    """vctrl staircase LEVELS seen through the pole-zero lag, sampled at TIME."""
    grid = np.arange(0.0, time[-1] + resolution, resolution)
    edges = np.array([start + EDGE / 2 for start, _ in levels[1:]])
    drive = np.array([level for _, level in levels])[np.searchsorted(edges, grid)]
    if pole_tau <= 0:
        return np.interp(time, grid, drive)
    decay = math.exp(-resolution / pole_tau)
    lagged = np.empty_like(grid)
    state = drive[0]
    for index, value in enumerate(drive):
        state = value + (state - value) * decay
        lagged[index] = state
    ratio = zero_tau / pole_tau
    return np.interp(time, grid, ratio * drive + (1 - ratio) * lagged)


POLE_TAUS = [0.0] + list(np.geomspace(0.3e-9, 30e-9, 16))
ZERO_RATIOS = list(np.linspace(0.0, 0.9, 10))
CLASSC_TAUS = list(np.geomspace(0.5e-9, 30e-9, 10))
CLASSC_SLOW_TAUS = list(np.geomspace(20e-9, 1e-6, 12))
CLASSC_SLOW_LIMIT = 1e-6
CLASSC_SHARES = list(np.linspace(-8.0, 8.0, 65))
CLASSC_SHARE_LIMIT = 12.0
TUNING_RESIDUAL_LIMIT = 0.005


def fit_tuning(measured, vdd):
    """Boost and run tuning curves, varactor lag and class-C settling from the tuning run.

    The log of the frequency is fitted as c0 + shift s + (1 - s) B(dv) + s R(dv),
    where s is the settling share of the oscillator model, B a quadratic and R a
    cubic in the lagged vctrl dv. For each grid point of the time constants the
    rest is linear least squares. The settling is found first where vctrl rests
    at vmid, the varactor lag then on the whole record, and everything is
    refined together at the end.
    """
    vmid = vdd / 2
    time, frequency = measured["time"], measured["frequency"]
    select, levels = measured["select"], measured["levels"]
    logf = np.log(frequency)
    if len(time) < 100 or not np.all(np.isfinite(logf)):
        raise ModelError("the tuning run has too few points or a bad frequency")

    # Every bin that an edge of vctrl or of the bias select cuts in two is left out.
    use = np.ones(len(time), dtype=bool)
    for change in [start for start, _ in levels[1:]] + [start for start, _ in select[1:]]:
        use &= np.abs(time - change) > 0.6e-9
    time, logf = time[use], logf[use]
    lagged, settled = {}, {}

    def settle_of(fast, slow, share):
        if (fast, slow, share) not in settled:
            settled[(fast, slow, share)] = settling(time, select, fast, slow, share)
        return settled[(fast, slow, share)]

    def solve(pole, ratio, fast, slow, share):
        if (pole, ratio) not in lagged:
            lagged[(pole, ratio)] = varactor_response(time, levels, pole, ratio * pole) - vmid
        dv = lagged[(pole, ratio)]
        s = settle_of(fast, slow, share)
        columns = [np.ones_like(time), s, (1 - s) * dv, (1 - s) * dv ** 2, s * dv, s * dv ** 2, s * dv ** 3]
        matrix = np.column_stack(columns)
        coefficients, *_ = np.linalg.lstsq(matrix, logf, rcond=None)
        residual = float(np.sqrt(np.mean((matrix @ coefficients - logf) ** 2)))
        return (residual, (pole, ratio, fast, slow, share), coefficients)

    # settling alone, where vctrl rests at vmid
    resting = resting_at_vmid(time, levels, vmid)

    def settle_residual(fast, slow, share):
        s = settle_of(fast, slow, share)[resting]
        matrix = np.column_stack([np.ones_like(s), s])
        coefficients, *_ = np.linalg.lstsq(matrix, logf[resting], rcond=None)
        return float(np.sum((matrix @ coefficients - logf[resting]) ** 2))

    fast, slow, share = min(((fast, slow, share) for fast in CLASSC_TAUS for slow in CLASSC_SLOW_TAUS
                             for share in CLASSC_SHARES if slow >= 2 * fast),
                            key=lambda entry: settle_residual(*entry))

    # varactor lag on the whole record
    best = min((solve(pole, ratio, fast, slow, share)
                for pole in POLE_TAUS for ratio in (ZERO_RATIOS if pole > 0 else [0.0])),
               key=lambda entry: entry[0])

    # A local search that moves while it improves, on ever finer steps, in turn
    # over the lag and over the settling. A share of the slow part above 1 is
    # allowed: the swing's transient first pulls the frequency the other way,
    # which the fast part then carries as a jump.
    for spread in (1.3, 1.1, 1.03):
        for _ in range(20):
            pole, ratio, fast, slow, share = best[1]
            steps = (-1, 0, 1)
            candidates = [solve(p, r, fast, slow, share)
                          for p in ([pole * spread ** k for k in steps] if pole > 0 else [0.0])
                          for r in [min(max(ratio + k * (spread - 1), 0.0), 0.95) for k in steps]]
            candidates += [solve(pole, ratio, f, s, w)
                           for f in [max(fast * spread ** k, CLASSC_TAUS[0]) for k in steps]
                           for s in [min(slow * spread ** k, CLASSC_SLOW_LIMIT) for k in steps]
                           for w in [min(max(share + k * 3 * (spread - 1), -CLASSC_SHARE_LIMIT),
                                         CLASSC_SHARE_LIMIT) for k in steps]
                           if s >= 2 * f]
            moved = min(candidates, key=lambda entry: entry[0])
            if moved[0] >= best[0]:
                break
            best = moved

    residual, (pole, ratio, fast, slow, share), c = best
    if residual > TUNING_RESIDUAL_LIMIT:
        raise ModelError(f"the tuning model misses the oscillator by {100 * residual:.2f}% rms")
    full = 0.5 * (vdd - 0.9)
    grid = np.linspace(-full, full, 41)
    run_ratio = np.exp(c[4] * grid + c[5] * grid ** 2 + c[6] * grid ** 3) - 1
    tune = np.linalg.lstsq(np.column_stack([grid, grid ** 2, grid ** 3]), run_ratio, rcond=None)[0]
    boost_ratio = np.exp(c[2] * grid + c[3] * grid ** 2) - 1
    boost_tune = np.linalg.lstsq(np.column_stack([grid, grid ** 2]), boost_ratio, rcond=None)[0]
    return {
        "tune": [float(value) for value in tune],
        "boost_tune": [float(value) for value in boost_tune],
        "f_boost_mid": float(math.exp(c[0])),
        "f_run_mid": float(math.exp(c[0] + c[1])),
        "classc_shift": float(math.exp(c[1]) - 1),
        "classc_tau": float(fast),
        "classc_slow_tau": float(slow),
        "classc_slow_share": float(share),
        "varactor_pole_tau": float(pole),
        "varactor_zero_tau": float(ratio * pole),
        "residual_pct": 100 * residual,
    }


DETECTOR_OFFSETS = [0.0, 0.0, 0.5e-9, 1.0e-9, -0.5e-9, -1.0e-9]
DETECTOR_START = 4e-9


def _clock(name, node, edges, vdd, period):
    """A clock of rising EDGES, half a PERIOD high, through 50 ohm and an inverter pair."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                   (edge + period / 2 - EDGE / 2, vdd), (edge + period / 2 + EDGE / 2, 0.0)]
    return [
        f"v{name} {node}_src 0 {_pwl(points)}",
        f"r{name} {node}_src {node}_pin 50",
        f"xm{name}1p {node}_b {node}_pin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xm{name}1n {node}_b {node}_pin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xm{name}2p {node} {node}_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xm{name}2n {node} {node}_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]


def detector_deck(header, netlist, vdd, vctrl, wave):
    """Detector and pump fed by the bias block, vctrl held at VCTRL, one offset a reference cycle."""
    period = 1 / REFERENCE_HZ
    ref_edges = [DETECTOR_START + k * period for k in range(len(DETECTOR_OFFSETS))]
    fb_edges = [edge + offset for edge, offset in zip(ref_edges, DETECTOR_OFFSETS)]
    stop = DETECTOR_START + len(DETECTOR_OFFSETS) * period
    lines = [
        "* model fit: detector and pump",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vsel sel_start 0 0",
        "vwide wide 0 0",
        f"vvctrl vctrl 0 {vctrl}",
        *_clock("ref", "ref", ref_edges, vdd, period),
        *_clock("fb", "fb", fb_edges, vdd, period),
        "xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        "xpfd ref fb up upb dn dnb late vdd 0 pfd",
        "xcp up upb dn dnb en vdd 0 icp_ref vmid vctrl vdd 0 cp",
        "clate late 0 5f",
        ".ic v(xpfd.qu)=0 v(xpfd.qd)=0",
        ".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6",
        ".control",
        "save v(ref) v(fb) v(up) v(xpfd.lr7) i(vvctrl)",
        f"tran 5p {stop:.6e} 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(ref) v(fb) v(up) v(xpfd.lr7) i(vvctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ref_edges, stop


def measure_detector(header, netlist, folder, vdd):
    """Reset pulse, late sampling delay and the charge a cycle against the offset, at vmid."""
    deck, ref_edges, stop = detector_deck(header, netlist, vdd, vdd / 2, "detector.txt")
    runcache.run(deck, folder, "fit_detector", expect=["detector.txt"])
    wave = ngspice.read_wrdata(Path(folder) / "detector.txt",
                               ["v(ref)", "v(up)", "v(xpfd.lr7)", "i(vvctrl)"])
    time = wave["time"]
    period = 1 / REFERENCE_HZ
    ref_rises = ngspice.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    late_rises = ngspice.crossings(time, wave["v(xpfd.lr7)"], vdd / 2, "rise")
    up_rises = ngspice.crossings(time, wave["v(up)"], vdd / 2, "rise")
    up_falls = ngspice.crossings(time, wave["v(up)"], vdd / 2, "fall")
    if len(ref_rises) != len(DETECTOR_OFFSETS) or len(late_rises) < 2 or len(up_rises) < 2:
        raise ModelError("the detector run is missing reference, late-sample or up edges")

    # the second cycle is aligned and follows an aligned one
    aligned = ref_rises[1]
    rise = up_rises[np.argmin(np.abs(up_rises - aligned))]
    later = up_falls[up_falls > rise]
    if len(later) == 0:
        raise ModelError("the up pulse of the aligned cycle does not end")
    reset = float(later[0] - rise)
    late = late_rises[late_rises > aligned]
    if len(late) == 0:
        raise ModelError("no late-sample edge after the aligned reference edge")
    late_delay = float(late[0] - aligned)

    charges = []
    for edge in ref_edges:
        start, end = edge - 2e-9, edge - 2e-9 + period
        charges.append(_charge(time, wave["i(vvctrl)"], start, min(end, stop)))
    offsets = np.array(DETECTOR_OFFSETS)
    charges = np.array(charges)
    lag = offsets >= 0
    lead = offsets <= 0

    # a lagging feedback lengthens up and a leading one lengthens dn, so both slopes are positive
    up_gain = np.polyfit(offsets[lag][1:], charges[lag][1:], 1)[0]
    dn_gain = np.polyfit(offsets[lead][1:], charges[lead][1:], 1)[0]
    return {"reset": reset, "late_delay": late_delay, "icp_up": float(up_gain), "icp_dn": float(dn_gain),
            "charge_aligned": float(charges[1])}


def _charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def pump_deck(header, netlist, vdd):
    """Pump fed by the bias block with each switch held on in turn, vctrl swept over the supply."""
    lines = [
        "* model fit: pump currents against vctrl",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vsel sel_start 0 0",
        "vwide wide 0 0",
        f"vcpen cp_en 0 {vdd}",
        "vhold hold 0 0",
        f"vvctrl vctrl 0 {vdd / 2}",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        "xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        "xcp up upb dn dnb cp_en vdd hold icp_ref vmid vctrl vdd 0 cp",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vvctrl 0 {vdd} 0.01",
        "wrdata pump_up.txt i(vvctrl)",
        "alter vup dc=0",
        f"alter vupb dc={vdd}",
        f"alter vdn dc={vdd}",
        "alter vdnb dc=0",
        f"dc vvctrl 0 {vdd} 0.01",
        "wrdata pump_dn.txt i(vvctrl)",
        "alter vdn dc=0",
        f"alter vdnb dc={vdd}",
        f"alter vhold dc={vdd}",
        f"dc vvctrl {vdd / 2 - 0.1} {vdd / 2 + 0.1} 0.01",
        "wrdata pump_hold.txt i(vvctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_pump(header, netlist, folder, vdd):
    """Up and dn currents over vctrl, their slopes over the inner window, the compliance and the hold path."""
    runcache.run(pump_deck(header, netlist, vdd), folder, "fit_pump",
                 expect=["pump_up.txt", "pump_dn.txt", "pump_hold.txt"])
    curves = {}
    for name in ("up", "dn", "hold"):
        scale, columns = read_sweep(Path(folder) / f"pump_{name}.txt", ["i(vvctrl)"])
        curves[name] = (scale, columns["i(vvctrl)"])
    vmid = vdd / 2
    inner = INNER * (vdd - 0.9)
    result = {}
    for name, sign in (("up", 1), ("dn", -1)):
        sweep, current = curves[name]
        current = sign * current
        middle = float(np.interp(vmid, sweep, current))
        if not middle > 0:
            raise ModelError(f"the pump's {name} current at vmid is {middle:g} A")
        slope = (np.interp(vmid + inner, sweep, current) - np.interp(vmid - inner, sweep, current)) / (2 * inner)
        # distance from the rail at which the current has fallen to half
        room = (vdd - sweep) if name == "up" else sweep
        half = room[current >= middle / 2]
        if len(half) == 0:
            raise ModelError(f"the pump's {name} current never reaches half its mid-rail value")
        result[f"{name}_dc"] = middle
        result[f"{name}_slope"] = float(slope / middle)
        result[f"{name}_half_room"] = float(np.min(half))
    sweep, current = curves["hold"]
    conductance = -np.polyfit(sweep, current, 1)[0]
    if not conductance > 0:
        raise ModelError("the hold path does not pull vctrl toward vmid")
    result["hold_resistance"] = float(1 / conductance)
    return result


def filter_deck(header, netlist, vdd):
    """Admittance of the filter alone, and of the other loads on vctrl, from 1 kHz to 10 GHz."""
    vmid = vdd / 2
    lines = [
        "* model fit: filter and vctrl load",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vsel sel_start 0 0",
        "vwide wide 0 0",
        f"vbias vbias 0 {vmid}",
        "xlpf node_filter 0 lpf",
        "rfilter node_filter vbias 1e12",
        "ifilter 0 node_filter dc 0 ac 1",
        "xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias",
        "xcore tank_p tank_n node_load vb_start vb_run vvar sel_start en 0 0 0 0 vdd 0 vco_core",
        "xcoil tank_p tank_n vtank 0 coil",
        "xcp 0 vdd 0 vdd 0 vdd 0 icp_ref vmid node_load vdd 0 cp",
        "xmon node_load vwin_lo vwin_hi en vc_lo vc_hi vdd 0 vmon",
        "rload node_load vbias 1e12",
        "iload 0 node_load dc 0 ac 1",
        f".include {COIL}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 1k 10g",
        "let yf = 1 / v(node_filter)",
        "let yl = 1 / v(node_load)",
        "let yf_re = real(yf)",
        "let yf_im = imag(yf)",
        "let yl_im = imag(yl)",
        "wrdata filter.txt yf_re yf_im yl_im",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_filter(header, netlist, folder, vdd):
    """R, C1 and C2 of the filter, and the capacitance the other blocks hang on vctrl."""
    runcache.run(filter_deck(header, netlist, vdd), folder, "fit_filter", expect=["filter.txt"])
    frequency, data = read_sweep(Path(folder) / "filter.txt", ["yf_re", "yf_im", "yl_im"])
    omega = 2 * np.pi * frequency
    total = float(np.interp(1e3, frequency, data["yf_im"] / omega))
    shunt = float(np.interp(1e9, frequency, data["yf_im"] / omega))
    resistance = float(1 / np.interp(1e9, frequency, data["yf_re"]))
    load = float(np.interp(10e6, frequency, data["yl_im"] / omega))
    if not (total > shunt > 0 and resistance > 0 and load >= 0):
        raise ModelError(f"filter admittance does not read as R with C1 and C2 "
                         f"(C {total:g} F, C2 {shunt:g} F, R {resistance:g} ohm, load {load:g} F)")
    return {"r": resistance, "c1": total - shunt, "c2": shunt, "load": load}


def read_sweep(path, names):
    """Scale and named columns of a wrdata file of a dc or ac sweep."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing sweep file {path}")
    with path.open() as handle:
        header = [word.lower() for word in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: {error}") from None
    if data.size == 0 or len(header) != data.shape[1]:
        raise ModelError(f"{path} holds no samples or a garbled header")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ModelError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return data[:, 0], columns


# Cold start and the model's figures

COLD_START_STOP = 30e-6
# The cold start ran at 10, 20 and 40 ps with the design values (runs cold-step) and printed
# the same lock time, band, vctrl and loop figures, so it takes the coarse step and runs five
# times faster
COLD_START_STEP = 40e-12
SETTLED_HOLD = 2e-6


def settle_time(ref_edges, offsets, start, tolerance=LOCK_TOLERANCE, hold=SETTLED_HOLD):
    """First reference edge after START from which every offset stays within +/-TOLERANCE.

    Returns None when the offsets have not stayed inside for at least HOLD at the end of the record.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if ref_edges.shape != offsets.shape or ref_edges.ndim != 1 or not np.all(np.isfinite(offsets)):
        raise ModelError("settle_time needs matching finite edges and offsets")
    after = ref_edges > start
    edges, values = ref_edges[after], offsets[after]
    if len(edges) < 2:
        raise ModelError("no reference edges after the start")
    outside = np.nonzero(np.abs(values) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(edges) or edges[-1] - edges[first] < hold:
        return None
    return float(edges[first])


def cold_start(params, folder, stop=COLD_START_STOP):
    """Cold start in run mode with the logic: lock time, lock flag, band, vctrl and assertions."""
    folder = Path(folder)
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise ModelError(f"no logic sources in {RTL}")
    binary = compile_bench(folder, BENCHES / "model_tb.sv", extra=rtl)
    run_binary(binary, folder, dict(params, model_step=COLD_START_STEP), {}, {"stop": stop}, "cold_start")
    events = read_events(folder / "events.txt")
    for kind in ("write", "ref", "fb", "end"):
        if kind not in events:
            raise ModelError(f"the cold start logged no '{kind}' event")
    written = events["write"][0, 0]
    ref_edges = events["ref"][:, 0]
    offsets = loop.edge_offsets(ref_edges, events["fb"][:, 0])
    settled = settle_time(ref_edges, offsets, written)
    end = events["end"][0]
    last = ref_edges > end[0] - 1e-6
    result = {
        "settled_at": settled,
        "lock_time_s": None if settled is None else settled - written,
        "lock_flag_s": float(events["lock"][0, 0] - written) if "lock" in events else None,
        "band": int(end[1]),
        "vctrl_lock": float(np.mean(events["ref"][last, 1])),
        "locked_at_end": int(end[3]),
        "failures": events["assert"],
    }
    np.savetxt(folder / "cold_start_offsets.txt", np.column_stack([ref_edges, offsets]),
               header="model cold start: reference edge (s), feedback minus reference at the detector (s)")
    return result


def corner_frequency(tau):
    """Frequency (Hz) of a pole or zero of time constant TAU, zero for none."""
    return 1 / (2 * math.pi * tau) if tau > 0 else 0.0


def boost_lock(params, band, run_vctrl):
    """vctrl at which BAND reaches the target frequency on the boost curve, nearest RUN_VCTRL."""
    vmid = params["vdd"] / 2
    full = 0.5 * (params["vdd"] - 0.9)
    ratio = TARGET_HZ / params[f"f_band{band}"] - 1
    roots = np.roots([params["boost_tune_2"], params["boost_tune_1"], -ratio])
    inside = [vmid + root.real for root in roots if abs(root.imag) < 1e-12 and abs(root.real) <= full]
    if not inside:
        raise ModelError(f"band {band} does not reach the target on its boost curve inside the window")
    return min(inside, key=lambda vctrl: abs(vctrl - run_vctrl))


def boost_gain(params, band, vctrl):
    """Kvco (Hz/V) at the start bias from the boost curve."""
    dv = vctrl - params["vdd"] / 2
    return params[f"f_band{band}"] * (params["boost_tune_1"] + 2 * params["boost_tune_2"] * dv)


def figures(params, folder):
    """Cold start in run mode through the logic, and the loop's figures at the lock point and window ends.

    bandwidth_mhz and phase_margin_deg are the worst of the lock point and both
    ends of the inner window. lock_time_us runs from the mode write until the
    model's offset stays within +/-25 ps, and is left out when the cold start
    does not settle or trips an assertion.
    """
    check_params(params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = params["vdd"]
    vmid = vdd / 2
    inner = INNER * (vdd - 0.9)
    full = 0.5 * (vdd - 0.9)

    start = cold_start(params, folder)
    out = {"model_assertion_failures": float(len(start["failures"])),
           "cold_start_settled": float(start["lock_time_s"] is not None),
           "locked_band": float(start["band"]),
           "vctrl_lock_v": start["vctrl_lock"]}
    if start["lock_flag_s"] is not None:
        out["lock_flag_us"] = start["lock_flag_s"] * 1e6
    if start["lock_time_s"] is not None and not start["failures"]:
        out["lock_time_us"] = start["lock_time_s"] * 1e6
    with open(folder / "assertions.txt", "w") as handle:
        for time, name in start["failures"]:
            handle.write(f"{time * 1e6:.4f} us {name}\n")

    band = start["band"]
    points = {"lock": start["vctrl_lock"], "inner_low": vmid - inner, "inner_high": vmid + inner,
              "full_low": vmid - full, "full_high": vmid + full}
    for name, vctrl in points.items():
        point = loop_point(params, band, vctrl)
        out[f"bandwidth_{name}_mhz"] = point["bandwidth_hz"] / 1e6
        out[f"phase_margin_{name}_deg"] = point["phase_margin_deg"]
        out[f"kvco_{name}_mhz_per_v"] = point["kvco_hz_per_v"] / 1e6
        out[f"icp_{name}_ua"] = point["icp_a"] * 1e6
    rows = ("lock", "inner_low", "inner_high")
    out["bandwidth_mhz"] = worst_bandwidth([out[f"bandwidth_{name}_mhz"] * 1e6 for name in rows]) / 1e6
    out["phase_margin_deg"] = worst_margin([out[f"phase_margin_{name}_deg"] for name in rows])

    # boost mode in the same band, an extra figure that gates nothing
    try:
        boost_vctrl = boost_lock(params, band, start["vctrl_lock"])
    except ModelError:
        out["boost_lock_in_window"] = 0.0
    else:
        boost = boost_gain(params, band, boost_vctrl)
        point = loop_point(params, band, boost_vctrl, kvco=boost)
        out["boost_lock_in_window"] = 1.0
        out["vctrl_boost_lock_v"] = boost_vctrl
        out["bandwidth_boost_lock_mhz"] = point["bandwidth_hz"] / 1e6
        out["phase_margin_boost_lock_deg"] = point["phase_margin_deg"]
        out["kvco_boost_lock_mhz_per_v"] = boost / 1e6

    # fitted blocks, for the record
    out.update({
        "classc_shift_pct": 100 * params["classc_shift"],
        "classc_settle_ns": 1e9 * params["classc_tau"],
        "classc_slow_settle_ns": 1e9 * params["classc_slow_tau"],
        "classc_slow_share": params["classc_slow_share"],
        "varactor_pole_mhz": corner_frequency(params["varactor_pole_tau"]) / 1e6,
        "varactor_zero_mhz": corner_frequency(params["varactor_zero_tau"]) / 1e6,
        "icp_up_ua": 1e6 * params["icp_up"],
        "icp_dn_ua": 1e6 * params["icp_dn"],
        "pfd_reset_ps": 1e12 * params["pfd_reset_delay"],
        "lpf_r_kohm": 1e-3 * params["lpf_r"],
        "lpf_c1_pf": 1e12 * params["lpf_c1"],
        "lpf_c2_pf": 1e12 * params["lpf_c2"],
    })
    for name, scale, unit in (("vctrl_load", 1e12, "pf"), ("tuning_residual_pct", 1, ""),
                              ("boost_against_band_pct", 1, "")):
        if name in params:
            out[name + ("_" + unit if unit else "")] = scale * params[name]
    return {name: float(value) for name, value in out.items()}


# Fit of every block at one corner

def tuning_band(corner, frequencies):
    """Band whose tuning curve is measured: the loop's preset band for CORNER, or else the
    band nearest the target at the start bias. Returns the band and where it came from."""
    try:
        from komtra.presets import PRESETS
    except ImportError:
        PRESETS = {}
    if corner in PRESETS:
        band = int(PRESETS[corner]["band"])
        if not 0 <= band <= 15:
            raise ModelError(f"preset band {band} of {corner} is outside 0 to 15")
        return band, "preset"
    if frequencies is None:
        raise ModelError(f"a fit without the band sweep needs a preset band, and {corner} has none")
    return int(np.argmin(np.abs(np.asarray(frequencies) - TARGET_HZ))), "nearest"


DESIGN_VALUES = ("model_step", "ref_frequency", "vco_start_delay", "amp_ok_fall", "divider_delay",
                 "count_clock_delay", "logic_clock_delay", "ref_delay", "ref_ok_timeout", "vmon_offset")


def fit(header, netlist, folder, corner, vdd, every_band=True):
    """Measure the blocks at one corner in ngspice and return the model's parameters.

    Measured: every band at vmid and the start bias, the lock band's tuning curve
    at both biases with the varactor lag and the class-C settling (from a vctrl
    staircase), the detector's reset pulse and late sampling delay, the pump's
    charge gain at vmid with its dc slopes and compliance, the hold path, and R,
    C1 and C2 with the other blocks' load on vctrl. The names in DESIGN_VALUES
    keep their design values, since no row depends on them.

    With EVERY_BAND false the band sweep is left out, for runs that stay in the
    preset band (the loop's phase step and the noise budget). The other bands and
    amp_ok's rise then keep their design values, scaled to the preset band, and
    are listed in the record as such.
    """
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)

    if every_band:
        bands = measure_bands(header, netlist, folder, vdd)
        band, band_source = tuning_band(corner, bands["bands"])
    else:
        band, band_source = tuning_band(corner, None)
    measured = measure_tuning(header, netlist, folder, vdd, band)
    tuning = fit_tuning(measured, vdd)
    detector = measure_detector(header, netlist, folder, vdd)
    pump = measure_pump(header, netlist, folder, vdd)
    lpf = measure_filter(header, netlist, folder, vdd)

    # The band sweep runs at other times after the start than the tuning run, so
    # the bank's ratios come from the sweep and the level from the tuning run,
    # which follows the closed-loop deck's timing.
    params = design_params()
    if every_band:
        scale = tuning["f_boost_mid"] / bands["bands"][band]
        band_frequencies = bands["bands"]
    else:
        band_frequencies = [params[f"f_band{code}"] for code in range(16)]
        scale = tuning["f_boost_mid"] / band_frequencies[band]
    params.update({f"f_band{code}": frequency * scale for code, frequency in enumerate(band_frequencies)})
    params.update({
        "vdd": vdd,
        "tune_1": tuning["tune"][0],
        "tune_2": tuning["tune"][1],
        "tune_3": tuning["tune"][2],
        "boost_tune_1": tuning["boost_tune"][0],
        "boost_tune_2": tuning["boost_tune"][1],
        "classc_shift": tuning["classc_shift"],
        "classc_tau": tuning["classc_tau"],
        "classc_slow_tau": tuning["classc_slow_tau"],
        "classc_slow_share": tuning["classc_slow_share"],
        "varactor_pole_tau": tuning["varactor_pole_tau"],
        "varactor_zero_tau": tuning["varactor_zero_tau"],
        "amp_ok_rise": bands["amp_ok_rise"] if every_band else params["amp_ok_rise"],
        "amp_ok_in_run": float(measured["amp_ok_run"]),
        "pfd_reset_delay": detector["reset"],
        "pfd_late_delay": detector["late_delay"],
        "icp_up": detector["icp_up"],
        "icp_dn": detector["icp_dn"],
        "icp_up_slope": pump["up_slope"],
        "icp_dn_slope": pump["dn_slope"],
        "pump_compliance": 2 * max(pump["up_half_room"], pump["dn_half_room"]),
        "hold_resistance": pump["hold_resistance"],
        "lpf_r": lpf["r"],
        "lpf_c1": lpf["c1"],
        "lpf_c2": lpf["c2"] + lpf["load"],
    })
    check_params(params)

    # extras for the figures and the record, ignored by the model itself
    params.update({
        "corner": corner,
        "fit_band": band,
        "fit_band_source": band_source,
        "tuning_residual_pct": tuning["residual_pct"],
        "lpf_c2_placed": lpf["c2"],
        "vctrl_load": lpf["load"],
        "icp_up_dc": pump["up_dc"],
        "icp_dn_dc": pump["dn_dc"],
        "charge_aligned": detector["charge_aligned"],
        "design_values": list(DESIGN_VALUES) + ([] if every_band else
                                                [f"f_band{code}" for code in range(16) if code != band]
                                                + ["amp_ok_rise"]),
    })
    if every_band:
        params["boost_against_band_pct"] = 100 * (scale - 1)
        params["amp_ok_bands"] = [int(flag) for flag in bands["amp_ok"]]
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params
