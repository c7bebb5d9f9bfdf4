#!/usr/bin/env python3
"""Lock transient plot from a loop bench run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from komtra import ngspice  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    offsets = np.loadtxt(folder / "offsets.txt", ndmin=2)
    wave = ngspice.read_wrdata(folder / "loop.txt", ["v(vctrl)"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    top.plot(offsets[:, 0] * 1e9, offsets[:, 1] * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb - ref at the PFD (ps)")
    step = max(1, len(wave["time"]) // 4000)
    bottom.plot(wave["time"][::step] * 1e9, wave["v(vctrl)"][::step])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Closed loop on transistors, schematic ({folder.name})")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
