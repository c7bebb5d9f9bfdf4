#!/usr/bin/env python3
"""komtra_ctrl through the stock OpenROAD flow on sky130hd, with its routing and slack figures."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SLACK_SCRIPT = FLOW_DIR / "slack.tcl"

DESIGN = "komtra_ctrl"
PLATFORM = "sky130hd"
VARIANT = "base"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

SLACK_FIGURES = (
    ("setup_slack_slow_ns", "max", "slow"),
    ("hold_slack_slow_ns", "min", "slow"),
    ("setup_slack_fast_ns", "max", "fast"),
    ("hold_slack_fast_ns", "min", "fast"),
)

# OpenSTA reports a slack of about 1e30 when no path reaches a check.
LARGEST_SLACK_NS = 1e6


class FlowError(RuntimeError):
    pass


# Report reading

def count_route_violations(report):
    """Violations in a detailed-routing DRC report; an empty report is a clean route."""
    report = Path(report)
    if not report.is_file():
        raise FlowError(f"no detailed-routing DRC report at {report}")
    text = report.read_text()
    if not text.strip():
        return 0

    violations = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = .* on Layer \S+", text, re.MULTILINE))
    if violations == 0 or boxes != violations:
        raise FlowError(f"{report} is not empty but reads as {violations} violations "
                        f"with {boxes} boxes")
    return violations


def worst_slack(text, side, corner):
    """The session's worst slack (ns) for SIDE (max or min) at CORNER."""
    lines = [line.split() for line in text.splitlines()
             if line.split()[:3] == ["worst_slack", side, corner]]
    if not lines:
        raise FlowError(f"no {side} slack at the {corner} corner")
    if len(lines) > 1:
        raise FlowError(f"{len(lines)} lines of {side} slack at the {corner} corner")

    words = lines[0]
    try:
        if len(words) != 4:
            raise ValueError
        value = float(words[3])
    except ValueError:
        raise FlowError(f"unreadable {side} slack at the {corner} corner: {' '.join(words)}")
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{side} slack of {words[3]} ns at the {corner} corner: "
                        f"no path is timed")
    return value


def constraint_gaps(text):
    """Lines in which check_setup reports ports or endpoints left without constraints."""
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*Warning: There (is|are) \d+ ", line)]


def design_size(report):
    """Cell count and area (um2) from the finish stage's metrics, or None."""
    try:
        metrics = json.loads(Path(report).read_text())
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (OSError, ValueError, KeyError, TypeError):
        return None


# Running the flow

def run_make(flow_home, work, arguments, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", *arguments]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"make {' '.join(arguments)} failed ({result.returncode}), "
                        f"see {log}:\n{tail}")
    return Path(log).read_text()


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "flow"


def check_work(work, flow_home):
    allowed = [ROOT / "build"]
    if os.environ.get("SIGNOFF_DIR"):
        allowed.append(Path(os.environ["SIGNOFF_DIR"]).resolve())
    if not any(work == place or place in work.parents for place in allowed):
        raise FlowError(f"{work} is outside build/ and the run's own folder")
    if work == flow_home or flow_home in work.parents:
        raise FlowError(f"{work} is inside the installed flow")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="folder for the flow's results, logs and reports (emptied first)")
    args = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = (args.work or default_work()).resolve()
    check_work(work, flow_home)

    # fresh run
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()

    for stage in STAGES:
        run_make(flow_home, work, [stage], work / f"make_{stage}.log")
    session = run_make(flow_home, work, ["run", f"RUN_SCRIPT={SLACK_SCRIPT}",
                                         "RUN_LOG_NAME_STEM=7_slack"],
                       work / "make_slack.log")

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run in {work}: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} "
          f"CPU-seconds")
    size = design_size(work / "logs" / PLATFORM / DESIGN / VARIANT / "6_report.json")
    if size:
        print(f"flow design: {size[0]} cells, {size[1]:.0f} um2 of cells")

    # figures
    errors = []
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    try:
        print(f"route_violations = {count_route_violations(reports / '5_route_drc.rpt')}")
    except FlowError as error:
        errors.append(str(error))

    gaps = constraint_gaps(session)
    if gaps:
        errors.append("the constraints leave paths untimed: " + "; ".join(gaps))
    else:
        for name, side, corner in SLACK_FIGURES:
            try:
                print(f"{name} = {worst_slack(session, side, corner):.3f}")
            except FlowError as error:
                errors.append(str(error))

    if errors:
        raise FlowError("\n".join(errors))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(1)
