#!/usr/bin/env python3
"""Logic bench: komtra_ctrl around the real-number model, and its reset test, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from komtra import model, ngspice  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "reset_tb.sv"

TARGET_HZ = model.TARGET_HZ

# The logic's checks act on count windows of 1.7 us and on late, which flags
# 0.5 ns, so the model runs here on a 350 ps step instead of the design set's
# 10 ps. Edges are still placed by interpolation between steps. The model needs
# its divider delay above the step, so a set with a shorter delay gets a
# shorter step.
MODEL_STEP = 350e-12

# test banks: the step between bands, and the margin inside the inner window
BAND_STEP = 1.015
EDGE_MARGIN = 0.02

DRIFT_START = 28e-6
DRIFT_SPAN = 8e-6
STOP_AT = 26e-6
RUN_LIMIT_S = 300


class BenchError(RuntimeError):
    pass


# Parameter sets and test banks

def parameter_sets(step=MODEL_STEP):
    sets = [("design", model.design_params())]
    for params in model.spread_params():
        sets.append((f"spread_{params['vdd']:.2f}V", params))
    for name, params in sets:
        params["model_step"] = min(step, 0.9 * params["divider_delay"])
        model.check_params(params)
    return sets


def tune(params, dv, mode):
    """Fractional tuning at DV from vmid, on the run or the boost curve of the model."""
    if mode == "boost":
        return 1 + params["boost_tune_1"] * dv + params["boost_tune_2"] * dv ** 2
    return 1 + params["tune_1"] * dv + params["tune_2"] * dv ** 2 + params["tune_3"] * dv ** 3


def shift(params, mode):
    return params["classc_shift"] if mode == "run" else 0.0


def inner_half(params):
    return 0.35 * (params["vdd"] - 0.9) - params["vmon_offset"]


def full_half(params):
    return 0.5 * (params["vdd"] - 0.9) - params["vmon_offset"]


def lock_point(params, band_frequency, mode):
    """vctrl - vmid at which a band of BAND_FREQUENCY (start bias, vmid) reaches the target in MODE."""
    low, high = -1.0, 1.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if band_frequency * (1 + shift(params, mode)) * tune(params, middle, mode) < TARGET_HZ:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def travel(params, side):
    """How far a write of run moves a boost lock at the inner edge outward on SIDE (V)."""
    chosen = edge_bank(params, side, "boost")[6 if side == "low" else 0]
    return abs(lock_point(params, chosen, "run")) - abs(lock_point(params, chosen, "boost"))


def outward_side(params):
    """The side of vmid on which a write of run carries a boost lock at the inner edge further out.

    The class-C shift and the change from the boost to the run tuning curve
    both move the lock, so the side is found from the model's own curves.
    """
    return max(("low", "high"), key=lambda side: travel(params, side))


def edge_bank(params, side, mode, margin=EDGE_MARGIN):
    """Band frequencies at the start bias that put a lock in MODE MARGIN inside the inner window.

    On the low side the chosen band is fast and the search takes code 6,
    because code 7 is set 1.5% slow. On the high side the chosen band is slow,
    so it must be code 0 with every other band slower.
    """
    dv = inner_half(params) - margin
    dv = -dv if side == "low" else dv
    chosen = TARGET_HZ / ((1 + shift(params, mode)) * tune(params, dv, mode))
    bank = {}
    for code in range(16):
        if side == "low":
            bank[code] = (chosen * BAND_STEP ** (6 - code) if code <= 6
                          else 0.985 * TARGET_HZ / BAND_STEP ** (code - 7))
        else:
            bank[code] = chosen / BAND_STEP ** code
    return bank


def fast_bank():
    """Code 6 3% fast and code 7 1.5% slow: the search takes code 6, beyond the inner window."""
    return {code: (1.03 * TARGET_HZ * BAND_STEP ** (6 - code) if code <= 6
                   else 0.985 * TARGET_HZ / BAND_STEP ** (code - 7)) for code in range(16)}


def near_bank():
    """Code 6 0.1% fast and code 7 1.5% slow, so a search takes code 6."""
    return {code: (1.001 * TARGET_HZ * BAND_STEP ** (6 - code) if code <= 6
                   else 0.985 * TARGET_HZ / BAND_STEP ** (code - 7)) for code in range(16)}


def with_bank(params, bank):
    params = dict(params)
    for code, frequency in bank.items():
        params[f"f_band{code}"] = frequency
    return params


def scaled_bank(params, factor):
    return with_bank(params, {code: params[f"f_band{code}"] * factor for code in range(16)})


def drift_rate(params):
    """Fractional drift per second that carries the lock 80% of the way to the full window's edge in DRIFT_SPAN."""
    travel = 0.8 * (full_half(params) - inner_half(params) + EDGE_MARGIN)
    rate = params["tune_1"] * travel / DRIFT_SPAN
    return rate if outward_side(params) == "low" else -rate


# Cases: name, parameter sets, and a function giving (params, knobs, settings)

def plain(knobs=None):
    return lambda params: (params, dict(knobs or {}), {})


def class_c_case(params):
    """A boost lock close enough to the inner edge that a write of run carries it past the edge."""
    side = outward_side(params)
    margin = min(EDGE_MARGIN, 0.5 * travel(params, side))
    return with_bank(params, edge_bank(params, side, "boost", margin)), {}, {}


def drift_case(params):
    bank = edge_bank(params, outward_side(params), "run")
    knobs = {"drift_per_s": drift_rate(params), "drift_start": DRIFT_START}
    return with_bank(params, bank), knobs, {"drift_span": DRIFT_SPAN}


def past_full_case(params):
    params = with_bank(params, edge_bank(params, "low", "boost"))
    params["classc_shift"] = 0.015
    return params, {}, {}


CASES = [
    ("cold_run", "all", plain()),
    ("cold_boost", "design", plain()),
    ("pump_broken", "design", plain({"pump_broken": 1})),
    ("pump_broken_near", "all", lambda params: (with_bank(params, near_bank()), {"pump_broken": 1}, {})),
    ("oscillator_dead", "design", plain({"vco_dead": 1})),
    ("count_stopped", "design", plain({"count_stopped": 1})),
    ("bank_too_fast", "design", lambda params: (scaled_bank(params, 1.2), {}, {})),
    ("bank_too_slow", "design", lambda params: (scaled_bank(params, 0.8), {}, {})),
    ("divider_collapse", "design", plain({"divider_drop_hz": 4.9e9})),
    ("reference_lost", "design", plain()),
    ("reference_lost_in_search", "design", plain()),
    ("amplitude_dips", "design", plain()),
    ("class_c_from_edge", "all", class_c_case),
    ("drift_from_edge", "all", drift_case),
    ("close_corrects_band", "design", lambda params: (with_bank(params, fast_bank()), {}, {})),
    ("step_corrects_band", "design", class_c_case),
    ("class_c_past_full_window", "design", past_full_case),
    ("mode_rewrite", "design", plain()),
    ("mode_switch_locked", "all", plain()),
    ("mode_during_calibration", "design", plain()),
    ("mode_off", "design", plain()),
    ("amplitude_lost", "design", plain({"vco_stop_at": STOP_AT})),
    ("amplitude_lost_in_run", "design", lambda params: (dict(params, amp_ok_in_run=0.0), {}, {})),
]


# Running Icarus

def compile_sources(folder, bench, sources, name):
    binary = folder / f"{name}.vvp"
    if binary.exists():
        binary.unlink()
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources] + [str(bench)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed on {bench.name}:\n{result.stdout[-3000:]}")
    return binary


def simulate(binary, folder, words, name):
    try:
        result = subprocess.run(["vvp", "-n", str(binary)] + words, cwd=folder, timeout=RUN_LIMIT_S,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired as timeout:
        output = timeout.stdout or b""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        (folder / f"{name}.log").write_text(output)
        raise BenchError(f"{name}: no end within {RUN_LIMIT_S} s") from None
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout):
        raise BenchError(f"{name}: vvp failed (exit {result.returncode}):\n{result.stdout[-3000:]}")
    return result.stdout


CHECK = re.compile(r"^check (\S+) (pass|fail) ?(.*)$")
SUMMARY = re.compile(r"^case (\S+) checks (\d+) failed (\d+) end ([0-9.]+) us$")


def read_case(text, name, case):
    """Checks of CASE from its log, with the summary line matched against them."""
    checks = []
    summary = None
    for line in text.splitlines():
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise BenchError(f"{name}: cannot read '{line}'")
            checks.append((match.group(1), match.group(2) == "pass", match.group(3)))
        elif line.startswith("case "):
            summary = SUMMARY.match(line)
            if not summary:
                raise BenchError(f"{name}: cannot read '{line}'")
    if summary is None:
        raise BenchError(f"{name}: the run ended without its summary line")
    if summary.group(1) != case:
        raise BenchError(f"{name}: the log is of case {summary.group(1)}")
    count, failed = int(summary.group(2)), int(summary.group(3))
    if count != len(checks) or failed != sum(1 for _, ok, _ in checks if not ok) or count == 0:
        raise BenchError(f"{name}: summary says {count} checks, {failed} failed, the log holds {len(checks)}")
    return checks, float(summary.group(4))


def read_reset(text):
    """Unknown output bits counted by the reset test, from its log."""
    unknowns = re.search(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    samples = re.search(r"^reset_samples = (\d+)$", text, re.MULTILINE)
    if not unknowns or not samples or int(samples.group(1)) == 0:
        raise BenchError("the reset test printed no count of unknown outputs")
    return int(unknowns.group(1))


def reset_test(folder):
    binary = compile_sources(folder, RESET_BENCH, RTL, "reset")
    return read_reset(simulate(binary, folder, [], "reset"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--model-step", type=float, default=MODEL_STEP, help="model step in seconds")
    options = parser.parse_args()
    if options.case and not set(options.case) <= {case for case, _, _ in CASES}:
        raise BenchError(f"unknown case among {options.case}")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not RTL:
        raise BenchError("no RTL in rtl/")
    start = ngspice.children_cpu_s()

    unknowns = reset_test(folder)

    sources = [Path(path) for path in model.model_sources()] + RTL
    binary = compile_sources(folder, BENCH, sources, "logic")
    sets = parameter_sets(options.model_step)

    results = []
    for case, which, build in CASES:
        if options.case and case not in options.case:
            continue
        for set_name, base in sets:
            if which == "design" and set_name != "design":
                continue
            params, knobs, settings = build(dict(base))
            run_name = f"{set_name}.{case}"
            words = model.plusargs(params, knobs) + [f"+case={case}"]
            words += [f"+{key}={value:.12g}" for key, value in settings.items()]
            checks, end_us = read_case(simulate(binary, folder, words, run_name), run_name, case)
            missed = [name for name, ok, _ in checks if not ok]
            results.append((run_name, missed))
            verdict = "miss" if missed else "pass"
            detail = f"{len(checks)} checks, {end_us:.1f} us simulated"
            if missed:
                detail += ", failed: " + ", ".join(missed)
            print(f"case {set_name}/{case} {verdict} ({detail})", flush=True)
            for name, ok, text in checks:
                if not ok:
                    print(f"    {name}: {text}")

    cpu = ngspice.children_cpu_s() - start
    failures = sum(1 for _, missed in results if missed)
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(1)
