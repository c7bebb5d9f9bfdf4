"""Running ngspice in batch mode and reading what it writes."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from komtra.netlist import merge_parallel


class SimulationError(RuntimeError):
    pass


def signoff_files(merge=True):
    """Header and netlist that signoff hands a command bench.

    The extracted core draws every finger as a device of its own, and a transient spends most
    of its time evaluating them, so with MERGE the parallel fingers are merged into devices
    with m and mult (cells_merged.spice beside signoff's netlist).
    """
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{key} is not set or names no file")
        paths.append(Path(value))
    header, netlist = paths
    if not merge:
        return header, netlist
    text, _ = merge_parallel(netlist.read_text(errors="replace"), str(netlist))
    merged = netlist.with_name("cells_merged.spice")
    merged.write_text(text)
    return header, merged


def work_dir(default="build/dev/scratch"):
    path = Path(os.environ.get("SIGNOFF_DIR", default))
    path.mkdir(parents=True, exist_ok=True)
    return path


# ngspice reads .spiceinit from the working folder, so every run pins one thread there
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FATAL = re.compile(r"^.*(?:Error|error:|singular matrix|Timestep too small|could not find|"
                   r"unknown subckt|Fatal).*$", re.MULTILINE)


def fatal_lines(log):
    return [line for line in FATAL.findall(log) if "warning" not in line.lower()]


def children_cpu_s():
    """CPU seconds of the finished child processes so far, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, name, expect=()):
    """Write DECK to FOLDER/NAME.spice and run it; EXPECT lists files it must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.spice"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    for item in expect:
        (folder / item).unlink(missing_ok=True)

    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}\n{tail(log)}")
    fatal = fatal_lines(log)
    if fatal:
        raise SimulationError(f"ngspice reported an error in {deck_path}:\n" + "\n".join(fatal[:10]))
    for item in expect:
        if not (folder / item).is_file():
            raise SimulationError(f"{deck_path} did not write {item}\n{tail(log)}")
    return log


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} holds no samples")
    if len(header) != data.shape[1]:
        raise SimulationError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    columns = {key.lower(): data[:, index] for index, key in enumerate(header)}
    out = {}
    for name in ["time"] + list(names):
        key = name.lower()
        if key not in columns:
            raise SimulationError(f"{path} has no column {name} (has {', '.join(header)})")
        out[name] = columns[key]
    return out


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which VALUE crosses LEVEL going up (rise) or down (fall)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from rising crossings between START and STOP."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise SimulationError(f"only {len(edges)} rising edges to measure a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def amplitude_at(time, value, at, period):
    """Half the peak-to-peak of VALUE over the PERIOD that ends at AT."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if period <= 0 or at - period < time[0] or at > time[-1]:
        raise SimulationError(f"no full period of samples before {at:g} s")
    window = (time >= at - period) & (time <= at)
    if np.count_nonzero(window) < 8:
        raise SimulationError(f"too few samples in the period before {at:g} s")
    return float((value[window].max() - value[window].min()) / 2)


def settle_time(time, value, start, tolerance=0.01, hold=0.1):
    """Time after START from which VALUE stays within TOLERANCE (relative) of its last sample.

    The last HOLD share of the record must already lie within a quarter of that band,
    otherwise the record is too short to name a final value.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise SimulationError("settle_time needs two equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SimulationError("settle_time record holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("settle_time record is not in time order")
    if not time[0] <= start < time[-1]:
        raise SimulationError(f"start {start} lies outside the record")
    final = value[-1]
    band = tolerance * abs(final)
    if band <= 0:
        raise SimulationError("settle_time needs a non-zero final value and tolerance")
    tail = value[time >= time[-1] - hold * (time[-1] - time[0])]
    if np.max(np.abs(tail - final)) > band / 4:
        raise SimulationError("the value is still moving at the end of the record")

    error = np.abs(value - final) - band
    outside = np.nonzero((error > 0) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def duty_cycle(time, value, level, start=None, stop=None):
    """Mean share of each whole period, between rising crossings in the window, spent above LEVEL."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise SimulationError("duty_cycle needs two equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SimulationError("duty_cycle record holds a non-finite sample")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    if len(rises) < 2:
        raise SimulationError(f"only {len(rises)} rising edges to measure a duty cycle")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise SimulationError(f"{len(inside)} falling edges in the period from {first:g} s")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def cycle_counts(edges, frequency):
    """Spacing of consecutive EDGES, in periods of FREQUENCY."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise SimulationError("cycle_counts needs a one-dimensional list of finite edge times")
    if not np.isfinite(frequency) or frequency <= 0:
        raise SimulationError(f"cycle_counts needs a positive frequency, not {frequency}")
    if np.any(np.diff(edges) <= 0):
        raise SimulationError("cycle_counts edges are not in time order")
    return np.diff(edges) * frequency


def passing_span(values, passed):
    """Lowest passing value, and the highest value up to which every point passes.

    A value listed more than once passes only if every entry passes. The second
    result is None when the lowest value fails, and both are None when none passes.
    """
    values = np.asarray(values, dtype=float)
    passed = np.asarray(passed)
    if values.ndim != 1 or values.shape != passed.shape or len(values) == 0:
        raise SimulationError("passing_span needs equal non-empty lists of values and results")
    if not np.all(np.isfinite(values)) or passed.dtype != bool:
        raise SimulationError("passing_span needs finite values and boolean results")
    levels = np.unique(values)
    good = np.array([bool(np.all(passed[values == level])) for level in levels])
    if not good.any():
        return None, None
    bottom = float(levels[good][0])
    if not good[0]:
        return bottom, None
    top = float(levels[-1]) if good.all() else float(levels[np.argmin(good) - 1])
    return bottom, top


def flag_edges(time, value, swing, start, stop):
    """Edges of a logic flag between START and STOP.

    Returns the (time, "rise" or "fall") crossings of half SWING in order, and the
    largest crossing count at 20, 50 or 80% of SWING, which also counts runts.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SimulationError("flag_edges needs equal lists of at least two samples")
    counts = []
    mid = []
    for share in (0.2, 0.5, 0.8):
        count = 0
        for edge in ("rise", "fall"):
            found = crossings(time, value, share * swing, edge)
            found = found[(found >= start) & (found <= stop)]
            count += len(found)
            if share == 0.5:
                mid += [(float(t), edge) for t in found]
        counts.append(count)
    return sorted(mid), max(counts)


class Session:
    """One ngspice process in pipe mode on one deck, fed one group of commands at a time.

    The kit's models are read and the mismatch drawn once for all runs of the session, which
    saves about 2 s of CPU time a run. Each run alters the sources it needs and starts its
    transient from a fresh operating point.
    """

    def __init__(self, text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.spice").write_text(text)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.spice"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.groups = 0
        self.send(name, ["set wr_singlescale", "set wr_vecnames"])

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        elif self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def send(self, name, commands, expect=()):
        """Run COMMANDS, keep what ngspice printed as NAME.log and check it and the files in EXPECT."""
        for item in expect:
            (self.folder / item).unlink(missing_ok=True)
        self.groups += 1
        marker = f"@@ group {self.groups} done"
        lines = []
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                if line.strip() == marker:
                    break
                lines.append(line)
            else:
                raise SimulationError(f"ngspice stopped during {name} in {self.folder}\n"
                                              + tail("".join(lines)))
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped before {name} in {self.folder}")
        log = "".join(lines)
        (self.folder / f"{name}.log").write_text(log)
        fatal = fatal_lines(log)
        if fatal:
            raise SimulationError(f"ngspice reported an error in {name}:\n" + "\n".join(fatal[:10]))
        for item in expect:
            if not (self.folder / item).is_file():
                raise SimulationError(f"{name} did not write {item}\n{tail(log)}")
        return log

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.stdout.read()
        if self.process.wait() != 0:
            raise SimulationError(f"ngspice exited {self.process.returncode} in {self.folder}")
