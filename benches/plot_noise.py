#!/usr/bin/env python3
"""Phase noise by source, an estimate, from the folder of one noise bench run."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$", re.MULTILINE)

# sources drawn on their own, the rest are summed as "others"
SHOWN = ["vtank", "pump", "bias", "pair", "divider", "varactor", "filter", "coil"]


def read_table(path):
    if not path.is_file():
        raise SystemExit(f"plot_noise: no {path}; give the folder of one noise run")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "frequency_hz" not in rows[0] or "total" not in rows[0]:
        raise SystemExit(f"plot_noise: {path} holds no shaped spectra")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    except ValueError:
        raise SystemExit(f"plot_noise: {path} holds a value that is not a number") from None


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_noise.py RUN_FOLDER OUTPUT.png [RUN_NAME]")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    name = sys.argv[3] if len(sys.argv) == 4 else str(folder)
    log = folder / "command.log"
    figures = {key: float(value) for key, value in FIGURE.findall(log.read_text(errors="replace"))} \
        if log.is_file() else {}
    if "jitter_ps" not in figures:
        raise SystemExit(f"plot_noise: {log} has no jitter figure, so the noise run did not finish")
    table = read_table(folder / "shaped.csv")
    frequency = table.pop("frequency_hz")
    total = table.pop("total")
    others = sum(values for source, values in table.items() if source not in SHOWN)

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    inside = (frequency >= 1e4) & (frequency <= 1e8)
    axis.semilogx(frequency[inside], 10 * np.log10(total[inside]), color="black", linewidth=2, label="total")
    for source in SHOWN:
        axis.semilogx(frequency[inside], 10 * np.log10(table[source][inside]), linewidth=1, label=source)
    axis.semilogx(frequency[inside], 10 * np.log10(others[inside]), linewidth=1, linestyle=":", label="others")
    axis.axvspan(1e4, 40e6, color="grey", alpha=0.08, linewidth=0)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz), closed loop")
    axis.set_ylim(-170, -70)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    corner = folder.name
    axis.set_title(f"Estimate from ISF and .noise, extracted core, {corner}, {name}\n"
                   f"integrated jitter 10 kHz to 40 MHz {figures['jitter_ps']:.2f} ps (estimate)", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_noise: {output} from {folder}")


if __name__ == "__main__":
    main()
