#!/usr/bin/env python3
"""Open-loop bench of vco_core on the bias cell: corrected gain margin at the start bias, and the run amplitude."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komtra import ngspice, openloop  # noqa: E402
from komtra.netlist import NetlistError, read_netlist  # noqa: E402
from komtra.openloop import OpenLoopError, Port  # noqa: E402
from komtra.presets import PRESETS  # noqa: E402

COIL = Path("models/coil.spice")
SMALL = 0.01

# Coarse grid of each code. Its points are those of COARSE within SPAN of the zero phase
# that the bank predicts for the code from the typical schematic's ends (codes 0 and 15
# at the start bias). A zero phase outside that span fails the bench rather than being missed.
COARSE = np.arange(3.6e9, 7.01e9, 0.25e9)
ZERO_PHASE_ENDS = (5.85e9, 4.67e9)
SPAN = 0.15

# Incident drive levels, V. Beyond these the junctions of the 1.8 V devices on the tank
# conduct so hard that a run can stall.
RUN_LEVELS = [0.1, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0]

# Small-signal runs settle within a few periods (loaded Q of 2 to 4). The run levels are
# injection runs, whose gain must move by less than 1% over the last 50 of 210 periods.
SMALL_SETTINGS = dict(points=100, settle_periods=6, measure_periods=6, options="klu")
RUN_SETTINGS = dict(points=50, settle_periods=200, measure_periods=10, check_periods=50, options="klu")

# The regulator answers a step of the core's load on vtank over some hundred periods, so
# every run level starts with the load that the level before drew from the coil's centre tap.
TANK_LOAD = openloop.Load("vtank", ("l.x_coil.l_p#branch", "l.x_coil.l_n#branch"))

# closed-loop transient in run mode, ns
STEP_AT = 20
RUN_SETTLE = 130
STOPPED = 0.01          # V, single-ended amplitude below which the core counts as stopped
DRIFT_SPAN = 20         # ns
DRIFT_LIMIT = 0.005     # largest relative change of the run amplitude over DRIFT_SPAN

PORT1 = Port("loop_in", "tank_n")
PORT2 = Port("tank_p", "tank_n")


def testbench(core, code, select):
    """The core and coil on the bias cell, vctrl held at vmid as in BIAS_UP and SEARCH.

    SELECT is the sel_start pin's source. The filter stands in as R, C1 and C2 of its
    plan values behind the hold switch's 2 kohm, since only its load on vctrl matters here.
    """
    bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4))
    extra = " loop_in" if core.endswith("_open") else ""
    return f"""
* supply and logic pins
Vdd vdd 0 {{vdd}}
Ven en_src 0 {{vdd}}
Ren en_src en 100
Vsel sel_src 0 {select}
Rsel sel_src sel_start 100
Vwide wide 0 0

* bias cell, coil centre tap on the regulated tank supply
X_bias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias
X_coil tank_p tank_n vtank 0 coil

* reference current loads, the pump's and the buffer's input diodes
X_icp1 icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_icp2 icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_icml icml_ref icml_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vctrl held at vmid with the filter's load
Rhold vmid vctrl 2k
Rfilter vctrl c1 5.3k
Cfilter1 c1 0 45p
Cfilter2 vctrl 0 2.4p

X_core tank_p tank_n vctrl vb_start vb_run vvar sel_start en {bits} vdd 0{extra} {core}
"""


def closed_loop(folder, includes, code):
    """Transient of the core started at the start bias and stepped to the run bias.

    Returns the single-ended amplitude and the frequency once the run has settled, or
    None when the core has stopped.
    """
    select = f"pwl(0 {{vdd}} {STEP_AT}n {{vdd}} {STEP_AT + 0.1}n 0)"
    deck = ["* vco_core run amplitude"]
    deck += [f".include {Path(item).resolve()}" for item in includes]
    deck.append(testbench("vco_core", code, select))
    deck += [
        "* kick to start the oscillation",
        "Ikick 0 tank_p PWL(0 0 20p 1m 40p 0)",
        ".options klu method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tank_p) v(tank_n)",
        f"tran 4p {STEP_AT + RUN_SETTLE}n 0 4p",
        "let half = (v(tank_p) - v(tank_n)) / 2",
        "wrdata closed.txt half",
        "quit",
        ".endc",
        ".end",
    ]
    ngspice.run("\n".join(deck) + "\n", folder, "closed", expect=["closed.txt"])
    columns = ngspice.read_wrdata(Path(folder) / "closed.txt", ["half"])
    time, half = columns["time"], columns["half"]
    last = time >= time[-1] - 2e-9
    if np.ptp(half[last]) / 2 < STOPPED:
        return None
    steady = openloop.steady_amplitude(time, half)
    drift = openloop.amplitude_drift(time, half, DRIFT_SPAN * 1e-9)
    if abs(drift) > DRIFT_LIMIT:
        raise OpenLoopError(f"the amplitude still moved by {drift:.2%} over the last {DRIFT_SPAN} ns, "
                            f"more than {DRIFT_LIMIT:.1%}")
    return steady


def coarse_grid(code):
    """Points of COARSE within SPAN of the zero phase predicted for CODE.

    The bank's capacitance is linear in the code, so 1/f^2 is interpolated between the ends.
    """
    if code not in range(16):
        raise OpenLoopError(f"band code {code} is not one of 0 to 15")
    first, last = ZERO_PHASE_ENDS
    expected = (first ** -2 + code / 15 * (last ** -2 - first ** -2)) ** -0.5
    return COARSE[np.abs(COARSE / expected - 1) <= SPAN]


def lock_band():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in PRESETS:
        raise OpenLoopError(f"komtra/presets.py has no lock band for corner {corner!r}")
    return PRESETS[corner]["band"]


def main():
    header, netlist_path = ngspice.signoff_files()
    folder = ngspice.work_dir()
    cells = read_netlist(netlist_path)
    cells.subcircuit("bias")
    read_netlist(COIL)
    opened = openloop.broken_loop(cells)
    includes = [header, netlist_path, COIL]
    band = lock_band()

    # small signal at the start bias, at both bank ends and the lock band
    clock = cpu_seconds()
    margins = {}
    for code in sorted({0, 15, band}):
        bench = opened + testbench("vco_core_open", code, "{vdd}")
        small = openloop.small_signal(bench, PORT1, PORT2, coarse_grid(code), folder / f"small{code}",
                                      incident=SMALL, includes=includes, **SMALL_SETTINGS)
        margins[code] = small.gain_db
        print(f"gain_margin_code{code}_db = {small.gain_db:.3f}")
        print(f"zero_phase_code{code}_ghz = {small.frequency / 1e9:.4f}")
        print(f"loaded_q_code{code} = {small.loaded_q:.3f}", flush=True)
    worst = min(margins, key=margins.get)
    print(f"gain_margin_db = {margins[worst]:.3f}")
    print(f"gain_margin_worst_code = {worst}")
    print(f"small_signal_cpu_s = {cpu_seconds() - clock:.1f}", flush=True)

    # Run amplitude at the lock band. The port voltage is tank_p against the virtual
    # ground tank_n, so it is the differential amplitude and a single-ended peak is half of it.
    clock = cpu_seconds()
    try:
        steady = closed_loop(folder / "closed", includes, band)
    except OpenLoopError as error:
        print(f"note: the run-mode transient at code {band} has no steady amplitude, "
              f"so amplitude_error_pct has no figure: {error}")
        return
    if steady is None:
        print(f"note: the oscillator stopped after the class-C step at code {band}, "
              "so amplitude_error_pct has no figure")
        return
    amplitude, frequency = steady
    print(f"transient_amplitude_run_v = {amplitude:.4f}")
    print(f"transient_frequency_run_ghz = {frequency / 1e9:.4f}", flush=True)
    run_bench = opened + testbench("vco_core_open", band, "0")
    try:
        run = openloop.injected_compression(run_bench, PORT1, PORT2, frequency, folder / "run",
                                            RUN_LEVELS, refinements=2, load=TANK_LOAD,
                                            includes=includes, **RUN_SETTINGS)
    except openloop.NoCompression as error:
        write_levels(folder / "run" / "levels.txt", error.levels)
        peak = max(error.levels, key=lambda row: row[2])
        print(f"run_peak_gain_db = {20 * np.log10(peak[2]):.3f}")
        print(f"note: no compression point at the run bias, so amplitude_error_pct has no figure: {error}")
        return
    write_levels(folder / "run" / "levels.txt", run.levels)
    predicted = run.port_voltage / 2
    peak = max(run.levels, key=lambda row: row[2])
    print(f"compression_amplitude_run_v = {predicted:.4f}")
    print(f"compression_zero_phase_run_ghz = {run.frequency / 1e9:.4f}")
    print(f"run_peak_gain_db = {20 * np.log10(peak[2]):.3f}")
    print(f"run_peak_gain_amplitude_v = {peak[1] / 2:.4f}")
    print(f"amplitude_error_pct = {abs(predicted - amplitude) / amplitude * 100:.2f}")
    print(f"amplitude_cpu_s = {cpu_seconds() - clock:.1f}")


def write_levels(path, levels):
    columns = "incident_v port_v gain zero_phase_hz load_a settling offset_steps"
    np.savetxt(path, np.array(levels, dtype=float), fmt="%.6g", header=columns)


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (OpenLoopError, NetlistError, ngspice.SimulationError) as error:
        print(f"openloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
