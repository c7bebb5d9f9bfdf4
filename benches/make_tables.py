#!/usr/bin/env python3
"""Rewrite the generated tables of Markdown files from one sign-off run."""

import argparse
import csv
import dataclasses
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "benches/make_tables.py"
MARKER = re.compile(r"^<!-- table:([\w-]+) (begin|end) -->\s*$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
WHERE = re.compile(r"^(\S+)((?: [A-Za-z_]\w*=\S+)*)(?: sample (\d+))?$")
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "configured", "layout"}

# benches whose figure is not a transistor simulation
KINDS = {"model": "model", "noise": "estimate", "logic": "RTL around the model", "flow": "OpenROAD flow"}
NO_CIRCUIT = {"logic", "flow"}

CONDITION_UNITS = {"temp": "°C", "vdd": "V"}

NOISE_LABELS = {
    "vtank": "`vtank` (tank supply through the centre tap)",
    "pump": "charge pump",
    "bias": "bias lines (`vb_run`, gate resistors)",
    "pair": "cross-coupled pair",
    "divider": "feedback divider",
    "filter": "loop filter",
    "varactor": "varactor network",
    "coil": "coil",
    "pfd": "detector",
    "refbuf": "reference buffer",
    "bank": "bank switches",
    "buffer": "CML-to-CMOS buffer",
    "other": "others",
}


# figures that are not rows, read from each bench's log at every corner
CHARACTERISTICS = [
    ("loop", "power_mw", "Supply power in lock, run mode", "mW"),
    ("loop", "vtank_ripple_mv", "`vtank` ripple in lock", "mV"),
    ("model", "lock_flag_us", "Cold start, mode write to the `lock` flag", "us"),
    ("model", "icp_lock_ua", "Pump current at the lock point", "uA"),
    ("model", "bandwidth_boost_lock_mhz", "Loop bandwidth in boost mode at its lock point", "MHz"),
    ("model", "phase_margin_boost_lock_deg", "Phase margin in boost mode at its lock point", "deg"),
    ("vco", "locked_band", "Bank code of the lock band", ""),
    ("vco", "vctrl_lock_v", "vctrl at 4.8 GHz in the lock band", "V"),
    ("vco", "kvco_mhz_per_v", "Kvco at the lock band", "MHz/V"),
    ("vco", "kvco_spread_pct", "Kvco spread over the inner vctrl window", "%"),
    ("vco", "fine_range_pct", "Fine range of the lock band over the vctrl window", "%"),
    ("vco", "classc_shift_pct", "Frequency shift at the class-C step", "%"),
    ("vco", "vtank_v", "Tank supply `vtank`", "V"),
    ("vco", "amplitude_run_v", "Tank amplitude in run mode, lock band, single-ended peak", "V"),
    ("vco", "amplitude_boost_v", "Tank amplitude in boost mode, lock band, single-ended peak", "V"),
    ("vco", "core_power_mw", "Core power from `vtank`, run mode", "mW"),
    ("vco", "boost_power_mw", "Core power from `vtank`, boost mode", "mW"),
    ("vco", "peak_thin_oxide_run_v", "Largest voltage on a 1.8 V device, run mode", "V"),
    ("vco", "peak_thin_oxide_boost_v", "Largest voltage on a 1.8 V device, boost mode", "V"),
]


class TableError(RuntimeError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    unit: str
    minimum: float
    maximum: float
    stretch: bool
    corners: list
    samples: int
    specification: bool

    def margin(self, value):
        margins = [sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None]
        return min(margins, default=0.0)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}{unit}"
        elif self.minimum is not None:
            text = f">= {self.minimum:g}{unit}"
        elif self.maximum is not None:
            text = f"<= {self.maximum:g}{unit}"
        else:
            text = "none"
        return text + " (stretch)" * self.stretch


@dataclasses.dataclass
class Value:
    value: float
    conditions: tuple
    sample: str
    netlist: str


def number(value):
    """Four significant digits, never in exponent form."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not valid TOML: {error}") from None


@dataclasses.dataclass
class Configuration:
    name: str
    corners: list
    rows: dict
    benches: dict
    layouts: set

    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt" and corner.get("res", "typ") == "typ" and corner.get("cap", "typ") == "typ":
                return corner["name"]
        raise TableError("the configuration has no typical corner")

    def expected_corners(self, row):
        if row.corners:
            return list(row.corners)
        if row.samples:
            return [self.typical()]
        return [corner["name"] for corner in self.corners]


def load_configuration(path, root):
    top = read_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(read_toml(root / include), True) for include in includes] + [(top, False)]

    corners, rows, benches, layouts = [], {}, {}, set()
    for data, specification in parts:
        corners += data.get("corner", [])
        for entry in data.get("spec", []):
            try:
                bench = entry["figure"].rpartition(".")[0]
                row = Row(entry["name"], bench, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                          entry.get("stretch", False), entry.get("corners", []), entry.get("samples", 0),
                          specification)
            except KeyError as error:
                raise TableError(f"a [[spec]] row of {path} has no {error.args[0]}") from None
            if row.name in rows:
                raise TableError(f"the row {row.name} is given twice")
            rows[row.name] = row
        for entry in data.get("bench", []):
            cells = entry.get("cell", [])
            benches[entry["name"]] = [cells] if isinstance(cells, str) else list(cells)
        layouts |= {entry["name"] for entry in data.get("cell", []) if entry.get("layout")}
    if not corners:
        raise TableError(f"{path} and its includes name no corner")
    known = {corner["name"] for corner in corners}
    for row in rows.values():
        if unknown := [name for name in row.corners if name not in known]:
            raise TableError(f"the row {row.name} names an unknown corner {unknown[0]}")
    return Configuration(top.get("name", Path(path).stem), corners, rows, benches, layouts)


def read_pending(path, configuration):
    """Row patterns that the pending list holds open for this configuration."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    patterns = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()[0].split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(configuration.name, parts[0]):
            patterns.append(parts[2])
    return patterns


# values of the run

def read_values(path, configuration):
    """{row: {corner: [Value]}} from a values.csv written by signoff."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise TableError(f"{path} is not CSV: {error}") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not begin with the line {','.join(HEADER)}")
    if len(lines) == 1:
        raise TableError(f"{path} holds no values")

    corners = {corner["name"] for corner in configuration.corners}
    found = {}
    for index, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {index}"
        if len(fields) != len(HEADER):
            raise TableError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, place, text, unit, netlist = fields
        row = configuration.rows.get(name)
        if row is None:
            raise TableError(f"{where}: {name!r} is not a row of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: {text!r} is not a finite number")
        if unit != row.unit:
            raise TableError(f"{where}: unit {unit!r}, but the row {name} is in {row.unit!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{where}: netlist {netlist!r} is none of {', '.join(sorted(NETLISTS))}")
        match = WHERE.match(place)
        if not match or match[1] not in corners:
            raise TableError(f"{where}: {place!r} does not name a corner of the configuration")
        conditions = tuple(match[2].split())
        found.setdefault(name, {}).setdefault(match[1], []).append(Value(value, conditions, match[3] or "", netlist))
    return found


def check_row(row, corners, configuration, path):
    expected = configuration.expected_corners(row)
    if missing := [corner for corner in expected if corner not in corners]:
        raise TableError(f"{path} has no value of the row {row.name} at {', '.join(missing)}")
    if extra := [corner for corner in corners if corner not in expected]:
        raise TableError(f"{path} has values of the row {row.name} at {', '.join(extra)}, which it does not cover")
    for corner, values in corners.items():
        samples = {value.sample for value in values}
        if row.samples and (len(samples) != row.samples or "" in samples):
            raise TableError(f"{path} has {len(samples - {''})} samples of the row {row.name} at {corner}, "
                             f"not {row.samples}")
        if not row.samples and samples != {""}:
            raise TableError(f"{path} has mismatch samples of the row {row.name}, which has none")


# tables

def source(bench, netlists, configuration):
    if bench in NO_CIRCUIT:
        return KINDS[bench]
    cells = configuration.benches.get(bench)
    if cells is None:
        raise TableError(f"the configuration holds no bench {bench}")
    if not cells:
        raise TableError(f"bench {bench} holds no cell, and {SCRIPT} does not know what its figures come from")
    if netlists == {"layout"}:
        circuit = "extracted layout"
    else:
        drawn = sorted(set(cells) & configuration.layouts)
        circuit = " and ".join(["schematic", *(f"extracted `{cell}`" for cell in drawn)])
    if bench == "model":
        return f"model, fitted to {circuit}"
    if bench in KINDS:
        return f"{KINDS[bench]}, {circuit}"
    return circuit


def conditions_text(conditions):
    words = []
    for condition in conditions:
        name, _, value = condition.partition("=")
        unit = CONDITION_UNITS.get(name.lower())
        words.append(f"{value} {unit}" if unit else condition)
    return ", ".join(words)


def corner_cell(row, values):
    worst = min(values, key=lambda value: row.margin(value.value))
    text = number(worst.value)
    if worst.conditions:
        text += f" at {conditions_text(worst.conditions)}"
    notes = []
    if row.samples:
        notes.append(f"worst of {len({value.sample for value in values})} samples")
    elif len(values) > 1:
        notes.append(f"worst of {len(values)}")
    if row.margin(worst.value) < 0:
        notes.append("not met")
    return text + (f" ({', '.join(notes)})" if notes else "")


def row_line(row, measured, configuration, pending, path):
    corners = [corner["name"] for corner in configuration.corners]
    expected = configuration.expected_corners(row)
    is_pending = any(fnmatch.fnmatchcase(row.name, pattern) for pattern in pending)
    if measured is None:
        if not is_pending:
            raise TableError(f"{path} has no value of the row {row.name}, and no pending row holds it open")
        cells = ["not measured" if corner in expected else "n/a" for corner in corners]
        result = "not measured, open item"
        origin = "n/a" if row.bench in configuration.benches else "no bench yet"
    else:
        check_row(row, measured, configuration, path)
        cells = [corner_cell(row, measured[corner]) if corner in measured else "n/a" for corner in corners]
        values = [value for corner in measured.values() for value in corner]
        result = "met" if all(row.margin(value.value) >= 0 for value in values) else "not met"
        if row.stretch:
            result += ", stretch"
        if is_pending:
            result += ", open item"
        origin = source(row.bench, {value.netlist for value in values}, configuration)
    return "| " + " | ".join([f"`{row.name}`", row.limit(), *cells, f"`{row.bench}`", origin, result]) + " |"


def rows_table(values, configuration, pending, path, specification, run):
    corners = [corner["name"] for corner in configuration.corners]
    rows = [row for row in configuration.rows.values() if row.specification == specification]
    if not rows:
        raise TableError("the configuration holds no row for this table")
    lines = [
        f"Generated by `{SCRIPT}` from the `spec/values.csv` of the {run}. Each figure is the worst "
        "at its corner, in the limit's unit, and n/a marks a corner that the row does not cover.",
        "",
        "| Row | Limit | " + " | ".join(corners) + " | Bench | From | Result |",
        "|---" * (len(corners) + 5) + "|",
    ]
    lines += [row_line(row, values.get(row.name), configuration, pending, path) for row in rows]
    return lines


def read_figures(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            try:
                value = float(match[2])
            except ValueError:
                raise TableError(f"{path}: {line.strip()!r} does not give a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: {line.strip()!r} is not finite")
            if match[1] in figures and figures[match[1]] != value:
                raise TableError(f"{path} gives {match[1]} twice, with different values")
            figures[match[1]] = value
    return figures


def noise_table(values, configuration, values_path, run):
    typical = configuration.typical()
    log = Path(values_path).parent / "noise" / typical / "command.log"
    figures = read_figures(log)

    def figure(name):
        if name not in figures:
            raise TableError(f"{log} gives no {name}")
        return figures[name]

    jitter = figure("jitter_ps")
    rows = [row for row in configuration.rows.values() if row.bench == "noise" and typical in values.get(row.name, {})]
    for row in rows:
        for value in values[row.name][typical]:
            if not math.isclose(value.value, jitter, rel_tol=1e-6):
                raise TableError(f"{log} gives jitter_ps = {jitter}, but values.csv gives {value.value} for "
                                 f"{row.name}, so the log is not of the same run")
    sources = [name[len("jitter_"):-len("_fs")] for name in figures
               if name.startswith("jitter_") and name.endswith("_fs")]
    if not sources:
        raise TableError(f"{log} gives no jitter of any source")
    shares = {name: figure(f"jitter_{name}_fs") for name in sources}
    total = math.sqrt(sum(share ** 2 for share in shares.values()))
    if not math.isclose(total, jitter * 1e3, rel_tol=0.01):
        raise TableError(f"{log}: the sources add up to {total:.1f} fs, not the {jitter * 1e3:.1f} fs of jitter_ps")

    order = sorted(sources, key=lambda name: (name == "other", -shares[name]))
    lines = [
        f"Generated by `{SCRIPT}` from the `noise` bench's `spec/noise/{typical}/command.log` of the {run}, "
        "the run that wrote its `spec/values.csv`. Every figure is an estimate from simulated "
        "sensitivities and device noise, in closed loop, with the reference taken as noiseless.",
        "",
        "| Source | 1 MHz (dBc/Hz) | 10 MHz (dBc/Hz) | Jitter, 10 kHz to 40 MHz (fs rms) |",
        "|---|---|---|---|",
    ]
    for name in order:
        label = NOISE_LABELS.get(name, f"`{name}`")
        lines.append(f"| {label} | {figure(f'pn_1mhz_{name}_dbc'):.1f} | {figure(f'pn_10mhz_{name}_dbc'):.1f} "
                     f"| {shares[name]:.0f} |")
    lines.append(f"| total | {figure('pn_1mhz_total_dbc'):.1f} | {figure('pn_10mhz_total_dbc'):.1f} "
                 f"| {jitter * 1e3:.0f} |")
    lines.append(f"| free-running oscillator, no loop | {figure('pn_1mhz_vco_free_dbc'):.1f} "
                 f"| {figure('pn_10mhz_vco_free_dbc'):.1f} | n/a |")
    return lines


def characteristics_table(configuration, values_path, run):
    corners = [corner["name"] for corner in configuration.corners]
    spec = Path(values_path).parent
    logs = {}
    for bench in dict.fromkeys(bench for bench, *_ in CHARACTERISTICS):
        for corner in corners:
            logs[bench, corner] = read_figures(spec / bench / corner / "command.log")
    lines = [
        f"Generated by `{SCRIPT}` from the bench logs (`spec/BENCH/CORNER/command.log`) of the {run}, "
        "the run that wrote its `spec/values.csv`. These figures are design targets or information, "
        "not rows of the specification.",
        "",
        "| Quantity | Unit | " + " | ".join(corners) + " | Bench | From |",
        "|---" * (len(corners) + 4) + "|",
    ]
    for bench, name, label, unit in CHARACTERISTICS:
        cells = []
        for corner in corners:
            figures = logs[bench, corner]
            if name not in figures:
                raise TableError(f"{spec / bench / corner / 'command.log'} gives no {name}")
            cells.append(number(figures[name]))
        origin = source(bench, {"schematic"}, configuration)
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + f" | `{bench}` | {origin} |")
    return lines


# Markdown

def rewrite(text, tables, path):
    lines = text.splitlines()
    out, open_name, seen = [], None, set()
    for index, line in enumerate(lines, start=1):
        match = MARKER.match(line)
        if not match:
            if open_name is None:
                out.append(line)
            continue
        name, edge = match[1], match[2]
        if edge == "begin":
            if open_name is not None:
                raise TableError(f"{path}, line {index}: table {name} begins inside table {open_name}")
            if name not in tables:
                raise TableError(f"{path}, line {index}: there is no table {name}; there are {', '.join(tables)}")
            if name in seen:
                raise TableError(f"{path}, line {index}: table {name} appears twice")
            out += [line, "", *tables[name](), ""]
            open_name = name
            seen.add(name)
        else:
            if name != open_name:
                raise TableError(f"{path}, line {index}: table {name} ends where it did not begin")
            out.append(line)
            open_name = None
    if open_name is not None:
        raise TableError(f"{path}: table {open_name} has no end marker")
    if not seen:
        raise TableError(f"{path} holds no <!-- table:NAME begin --> marker")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill the generated tables of Markdown files from a sign-off run.")
    parser.add_argument("values", type=Path, help="spec/values.csv of the run")
    parser.add_argument("--run", required=True, help='name of the run, e.g. "CI run of commit abc1234"')
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "komtra.toml")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder that the configuration's includes are relative to")
    parser.add_argument("--pending", type=Path, help="pending list whose spec rows may be missing from the run")
    parser.add_argument("markdown", type=Path, nargs="+")
    options = parser.parse_args(argv)

    try:
        if not options.run.strip():
            raise TableError("the run needs a name")
        configuration = load_configuration(options.config, options.root)
        pending = read_pending(options.pending, configuration) if options.pending else []
        values = read_values(options.values, configuration)
        tables = {
            "performance": lambda: rows_table(values, configuration, pending, options.values, True, options.run),
            "design": lambda: rows_table(values, configuration, pending, options.values, False, options.run),
            "noise": lambda: noise_table(values, configuration, options.values, options.run),
            "characteristics": lambda: characteristics_table(configuration, options.values, options.run),
        }
        # every file is rebuilt before any is written, so an error leaves them all as they were
        texts = {}
        for path in options.markdown:
            try:
                original = path.read_text()
            except OSError as error:
                raise TableError(f"cannot read {path}: {error.strerror}") from None
            texts[path] = rewrite(original, tables, path)
    except TableError as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1

    for path, text in texts.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
