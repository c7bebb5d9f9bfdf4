"""Closed-loop deck of the whole PLL and the lock figures read from it."""

import re
from pathlib import Path

import numpy as np

from komtra import ngspice

REFERENCE_HZ = 150e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
LOCK_CYCLES = 32
LOCK_TOLERANCE = 25e-12


class LoopError(RuntimeError):
    pass


def edge_offsets(ref_edges, fb_edges):
    """Feedback-minus-reference time of each reference edge's nearest feedback edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise LoopError("no reference or no feedback edges to compare")
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    before = fb_edges[index - 1]
    after = fb_edges[index]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(ref_edges - before), after, before)
    if len(fb_edges) == 1:
        nearest = np.full_like(ref_edges, fb_edges[0])
    return nearest - ref_edges


def lock_figures(ref_edges, fb_edges, cycles=LOCK_CYCLES, tolerance=LOCK_TOLERANCE):
    """Lock flag and static phase error over the last CYCLES reference edges.

    The loop counts as locked when every offset of that window lies within
    TOLERANCE of the window's mean, and the static phase error is the mean's
    magnitude.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < cycles:
        raise LoopError(f"only {len(ref_edges)} reference edges, {cycles} needed")
    window = ref_edges[-cycles:]
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) < cycles:
        raise LoopError(f"only {len(fb_edges)} feedback edges, {cycles} needed")
    offsets = edge_offsets(window, fb_edges)
    mean = float(np.mean(offsets))
    spread = float(np.max(np.abs(offsets - mean)))
    return {
        "locked": int(spread <= tolerance),
        "static_phase_error_ps": abs(mean) * 1e12,
        "offset_spread_ps": spread * 1e12,
    }


def subckt_nodes(netlist_text, name):
    """Internal node names of subcircuit NAME (ports excluded)."""
    lines = join_continuations(netlist_text)
    inside = False
    ports = []
    nodes = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if inside and head.startswith(".ends"):
            return sorted(nodes - set(ports) - {"0"})
        if inside and head[0] in "rcl":
            nodes.update(word.lower() for word in words[1:3])
        elif inside and head[0] == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nodes.update(word.lower() for word in terminals)
    raise LoopError(f"no complete subcircuit {name} in the netlist")


def join_continuations(text):
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def drop_subckts(netlist_text, names):
    """NETLIST_TEXT without the subcircuits NAMES (to put behavioural ones in)."""
    names = {name.lower() for name in names}
    out = []
    skipping = False
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if words and words[0].lower().startswith(".ends"):
                skipping = False
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def code_bits(code):
    if not 0 <= code <= 15:
        raise LoopError(f"band code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]
