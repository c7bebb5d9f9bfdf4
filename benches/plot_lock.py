#!/usr/bin/env python3
"""Lock transient plot from the folder of one loop bench run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from komtra import loop, ngspice  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_figures(folder):
    """Figures the loop bench printed in this run, from its command.log."""
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"plot_lock: no {log}; give the folder of one loop run")
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}
    if "locked" not in figures:
        raise SystemExit(f"plot_lock: {log} has no lock figure, so the loop run did not finish")
    return figures


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    figures = run_figures(folder)
    offsets_file = folder / "offsets.txt"
    if not offsets_file.is_file():
        raise SystemExit(f"plot_lock: no {offsets_file}")
    offsets = np.loadtxt(offsets_file, ndmin=2)
    if offsets.shape[1] != 2 or len(offsets) < loop.LOCK_CYCLES:
        raise SystemExit(f"plot_lock: {offsets_file} holds no offset list")
    wave = ngspice.read_wrdata(folder / "loop.txt", ["v(vctrl)"])
    window = offsets[-loop.LOCK_CYCLES, 0] * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    # a reference edge with no feedback edge within half a period has no offset to draw
    shown = np.where(np.abs(offsets[:, 1]) < loop.REFERENCE_PERIOD / 2, offsets[:, 1], np.nan)
    top.plot(offsets[:, 0] * 1e9, shown * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb - ref at the PFD (ps)")
    step = max(1, len(wave["time"]) // 4000)
    bottom.plot(wave["time"][::step] * 1e9, wave["v(vctrl)"][::step])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.axvspan(window, wave["time"][-1] * 1e9, color="grey", alpha=0.15, linewidth=0)
    corner = folder.name
    state = "locked" if figures["locked"] == 1 else "not locked"
    title = f"Closed loop on transistors, extracted core, {corner}: {state}"
    if "static_phase_error_ps" in figures:
        title += f", {figures['static_phase_error_ps']:.1f} ps"
    top.set_title(title, fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_lock: {output} from {folder} ({state})")
    if figures["locked"] != 1:
        sys.exit(1)


if __name__ == "__main__":
    main()
