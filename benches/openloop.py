#!/usr/bin/env python3
"""Open-loop bench of vco_core: corrected gain margin, zero-phase frequency, loaded Q and amplitude."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komtra import ngspice, openloop  # noqa: E402
from komtra.openloop import OpenLoopError, Port  # noqa: E402

# bank code of the 4.8 GHz band, b3 the MSB
BAND = 8

COIL = Path("models/coil.spice")
COARSE = np.arange(3.8e9, 5.81e9, 0.2e9)
SMALL = 0.01
# incident drive levels, V; beyond these the junctions of the 1.8 V devices on the tank
# conduct so hard that a run can stall
START_LEVELS = [0.05, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
RUN_LEVELS = [0.1, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0]
SETTINGS = dict(points=100, settle_periods=30, measure_periods=10)

PORT1 = Port("loop_in", "tank_n")
PORT2 = Port("tank_p", "tank_n")


def testbench(core, start):
    """Supplies, bias taps and controls around one core instance, with the coil."""
    bits = " ".join("vdd" if BAND >> bit & 1 else "0" for bit in range(4))
    sel = "vdd" if start else "0"
    extra = " loop_in" if core.endswith("_open") else ""
    return f"""
* supply and coil centre tap
Vdd vdd 0 {{vdd}}
X_coil tank_p tank_n vdd 0 coil

* bias taps as the bias network's divider gives them, about 20 kohm with 1 pF
Vb_start b_start_src 0 {{0.7222*vdd}}
Rb_start b_start_src vb_start 20k
Cb_start vb_start 0 1p
Vb_run b_run_src 0 {{0.2778*vdd}}
Rb_run b_run_src vb_run 20k
Cb_run vb_run 0 1p
Vb_var b_var_src 0 {{0.75*vdd}}
Rb_var b_var_src vvar 20k
Cb_var vvar 0 1p

* vctrl held at vmid through the pump's hold switch, with the loop filter
Vmid vmid_src 0 {{vdd/2}}
Rhold vmid_src vctrl 1k
Rfilter vctrl c1 5.3k
Cfilter1 c1 0 45p
Cfilter2 vctrl 0 2.4p

X_core tank_p tank_n vctrl vb_start vb_run vvar {sel} vdd {bits} vdd 0{extra} {core}
"""


def closed_loop(folder, includes, start):
    """Transient of the whole core and coil; returns the single-ended amplitude and frequency."""
    deck = ["* vco_core closed-loop amplitude"]
    deck += [f".include {Path(item).resolve()}" for item in includes]
    deck.append(testbench("vco_core", start))
    deck += [
        "* kick to start the oscillation",
        "Ikick 0 tank_p PWL(0 0 20p 1m 40p 0)",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tank_p) v(tank_n)",
        "tran 4p 60n 0 4p",
        "let half = (v(tank_p) - v(tank_n)) / 2",
        "wrdata closed.txt half",
        "quit",
        ".endc",
        ".end",
    ]
    ngspice.run("\n".join(deck) + "\n", folder, "closed", expect=["closed.txt"])
    columns = ngspice.read_wrdata(Path(folder) / "closed.txt", ["half"])
    return openloop.steady_amplitude(columns["time"], columns["half"])


def main():
    header, netlist_path = ngspice.signoff_files()
    folder = ngspice.work_dir()
    netlist = openloop.read_netlist(netlist_path)
    openloop.read_netlist(COIL)
    opened = openloop.broken_loop(netlist)
    includes = [header, netlist_path, COIL]

    # small signal at the start bias
    clock = cpu_seconds()
    start_bench = opened + testbench("vco_core_open", start=True)
    small = openloop.small_signal(start_bench, PORT1, PORT2, COARSE, folder / "small",
                                  incident=SMALL, includes=includes, **SETTINGS)
    print(f"gain_margin_db = {small.gain_db:.3f}")
    print(f"zero_phase_ghz = {small.frequency / 1e9:.4f}")
    print(f"loaded_q = {small.loaded_q:.3f}")
    print(f"small_signal_cpu_s = {cpu_seconds() - clock:.1f}", flush=True)

    # The port voltage is tank_p against the virtual ground tank_n, so it is the
    # differential amplitude and a single-ended peak is half of it.
    start = openloop.compression(start_bench, PORT1, PORT2, small.frequency, folder / "start",
                                 START_LEVELS, bisections=3, includes=includes, **SETTINGS)
    predicted = start.port_voltage / 2
    amplitude, frequency = closed_loop(folder / "closed", includes, start=True)

    print(f"compression_amplitude_v = {predicted:.4f}")
    print(f"compression_zero_phase_ghz = {start.frequency / 1e9:.4f}")
    print(f"transient_amplitude_v = {amplitude:.4f}")
    print(f"transient_frequency_ghz = {frequency / 1e9:.4f}")
    print(f"amplitude_error_pct = {abs(predicted - amplitude) / amplitude * 100:.2f}", flush=True)

    # class-C run bias, where |G| first rises with amplitude
    run_bench = opened + testbench("vco_core_open", start=False)
    try:
        run = openloop.compression(run_bench, PORT1, PORT2, frequency, folder / "run",
                                   RUN_LEVELS, bisections=3, includes=includes, **SETTINGS)
        run_amplitude, run_levels = run.port_voltage / 2, run.levels
    except openloop.NoCompression as error:
        print(f"note: no compression point at the run bias: {error}")
        run_amplitude, run_levels = None, error.levels
    run_peak = max(run_levels, key=lambda row: row[2])
    if run_amplitude is not None:
        print(f"compression_amplitude_run_v = {run_amplitude:.4f}")
    print(f"run_peak_gain_db = {20 * np.log10(run_peak[2]):.3f}")
    print(f"run_peak_gain_amplitude_v = {run_peak[1] / 2:.4f}")


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (OpenLoopError, ngspice.SimulationError) as error:
        print(f"openloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
