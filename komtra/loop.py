"""Closed-loop deck of the whole PLL and the lock figures read from it."""

import numpy as np

REFERENCE_HZ = 150e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
LOCK_CYCLES = 32
LOCK_TOLERANCE = 25e-12
LOCK_DRIFT = 10e-12
LOCK_VCTRL_STEP = 5e-3


class LoopError(RuntimeError):
    pass


def edge_list(edges, name):
    """EDGES as a sorted one-dimensional array of finite times, or LoopError."""
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise LoopError(f"{name} edges are not numbers: {error}") from error
    if edges.ndim != 1:
        raise LoopError(f"{name} edges must be a flat list of times")
    if not np.all(np.isfinite(edges)):
        raise LoopError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise LoopError(f"{name} edges are not in time order")
    return edges


def edge_offsets(ref_edges, fb_edges):
    """Feedback-minus-reference time of each reference edge's nearest feedback edge."""
    ref_edges = edge_list(ref_edges, "reference")
    fb_edges = edge_list(fb_edges, "feedback")
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise LoopError("no reference or no feedback edges to compare")
    if len(fb_edges) == 1:
        return fb_edges[0] - ref_edges
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    before = fb_edges[index - 1]
    after = fb_edges[index]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(ref_edges - before), after, before)
    return nearest - ref_edges


def paired_offsets(ref_edges, fb_edges):
    """Offsets of the one feedback edge in each reference edge's slot, or None if a slot has not one.

    A slot runs from halfway to the previous reference edge to halfway to the next,
    and the end slots are as wide as their neighbours.
    """
    ref_edges = edge_list(ref_edges, "reference")
    fb_edges = edge_list(fb_edges, "feedback")
    if len(ref_edges) < 2:
        raise LoopError("at least two reference edges are needed to pair feedback edges")
    middles = (ref_edges[1:] + ref_edges[:-1]) / 2
    bounds = np.concatenate([[2 * ref_edges[0] - middles[0]], middles, [2 * ref_edges[-1] - middles[-1]]])
    counts = np.diff(np.searchsorted(fb_edges, bounds))
    if np.any(counts != 1):
        return None, counts
    return fb_edges[np.searchsorted(fb_edges, bounds[:-1])] - ref_edges, counts


def time_mean(time, value, start, stop):
    """Time-weighted mean of a sampled VALUE between START and STOP (uneven steps allowed)."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def vctrl_record(time, vctrl, start, stop):
    try:
        time = np.asarray(time, dtype=float)
        vctrl = np.asarray(vctrl, dtype=float)
    except (TypeError, ValueError) as error:
        raise LoopError(f"the vctrl record is not numbers: {error}") from error
    if time.ndim != 1 or time.shape != vctrl.shape or len(time) < 2:
        raise LoopError("the vctrl record needs equal one-dimensional time and value lists")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))):
        raise LoopError("the vctrl record holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise LoopError("the vctrl record is not in time order")
    if time[0] > start or time[-1] < stop:
        raise LoopError(f"the vctrl record ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                        f"the lock window ({start:.4g} to {stop:.4g} s)")
    return time, vctrl


def lock_figures(ref_edges, fb_edges, time, vctrl, cycles=LOCK_CYCLES):
    """Lock flag and static phase error over the last CYCLES reference edges.

    The loop is locked when every reference edge of that window has exactly one
    feedback edge in its slot, every offset lies within LOCK_TOLERANCE of the
    window's mean, a straight line fitted to the offsets moves by less than
    LOCK_DRIFT from the first edge to the last, and the time-weighted mean of
    vctrl over the window's second half is within LOCK_VCTRL_STEP of its first
    half's. The static phase error is the mean's magnitude, and is given only
    for a locked loop, since an unsettled mean is no balance point.
    """
    ref_edges = edge_list(ref_edges, "reference")
    fb_edges = edge_list(fb_edges, "feedback")
    if len(ref_edges) < cycles:
        raise LoopError(f"only {len(ref_edges)} reference edges, {cycles} needed")
    if len(fb_edges) == 0:
        raise LoopError("no feedback edges")
    window = ref_edges[-cycles:]
    start, stop = window[0], window[-1]
    time, vctrl = vctrl_record(time, vctrl, start, stop)

    offsets, counts = paired_offsets(window, fb_edges)
    one_each = offsets is not None
    if not one_each:
        offsets = edge_offsets(window, fb_edges)
    mean = float(np.mean(offsets))
    spread = float(np.max(np.abs(offsets - mean)))
    slope = np.polyfit(window - start, offsets, 1)[0]
    drift = float(slope * (stop - start))
    middle = (start + stop) / 2
    vctrl_step = time_mean(time, vctrl, middle, stop) - time_mean(time, vctrl, start, middle)

    locked = one_each and spread <= LOCK_TOLERANCE and abs(drift) < LOCK_DRIFT \
        and abs(vctrl_step) < LOCK_VCTRL_STEP
    figures = {
        "locked": int(locked),
        "one_feedback_edge_each": int(one_each),
        "feedback_edges_in_window": int(np.sum(counts)),
        "offset_mean_ps": mean * 1e12,
        "offset_spread_ps": spread * 1e12,
        "offset_drift_ps": drift * 1e12,
        "vctrl_step_mv": vctrl_step * 1e3,
    }
    if locked:
        figures["static_phase_error_ps"] = abs(mean) * 1e12
    return figures


def code_bits(code):
    if not 0 <= code <= 15:
        raise LoopError(f"band code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def preset(presets, corner, lpf_nodes):
    """Band, vctrl and filter-node levels of CORNER from a presets table, checked against the filter."""
    if corner not in presets:
        raise LoopError(f"no loop preset for corner {corner} (have {', '.join(sorted(presets))})")
    entry = presets[corner]
    for key in ("band", "vctrl_v", "filter_v"):
        if key not in entry:
            raise LoopError(f"the preset of {corner} has no {key}")
    code_bits(entry["band"])
    nodes = sorted(entry["filter_v"])
    if nodes != sorted(lpf_nodes):
        raise LoopError(f"the preset of {corner} sets filter nodes {nodes}, "
                        f"but the lpf netlist has {sorted(lpf_nodes)}")
    return entry
