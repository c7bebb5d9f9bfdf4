#!/usr/bin/env python3
"""Tuning curves of the vco bench, one panel per corner: plot_tuning.py OUT.png TUNING.csv ..."""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(paths):
    curves = defaultdict(lambda: defaultdict(list))
    for path in paths:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows or set(rows[0]) != {"corner", "code", "vctrl_v", "freq_ghz"}:
            raise SystemExit(f"{path} is not a tuning table of the vco bench")
        for row in rows:
            curves[row["corner"]][int(row["code"])].append((float(row["vctrl_v"]), float(row["freq_ghz"])))
    return curves


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_tuning.py OUT.png TUNING.csv ...")
    curves = read(sys.argv[2:])
    corners = sorted(curves)
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.4), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for code, points in sorted(curves[corner].items()):
            points.sort()
            axis.plot([v for v, _ in points], [f for _, f in points], color=plt.cm.viridis(code / 15), lw=1,
                      marker="." if len(points) > 3 else None, ms=3)
        axis.axhspan(4.68, 4.92, color="0.85", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz), codes 0 (top) to 15", fontsize=8)
    figure.text(0.995, 0.01, "vco bench on the extracted core, run mode, bands at both window ends and the locked band on nine points; "
                "drawn by benches/plot_tuning.py",
                ha="right", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(sys.argv[1], dpi=90)


if __name__ == "__main__":
    main()
