#!/usr/bin/env python3
"""Figures of the bias bench from what benches/bias.spice wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from komtra import ngspice, noise  # noqa: E402

LEVELS = ["vb_start", "vb_run", "vvar", "vtank", "vmid", "vref_amp", "vwin_lo", "vwin_hi"]
TAPS = [name for name in LEVELS if name != "vmid"]
STEP = 1.8e-6
NOISE_AT = 1e6


def read_levels(path, names):
    """Values that the deck wrote as name and value, one a line."""
    if not path.is_file():
        raise ngspice.SimulationError(f"missing {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) != 2:
            raise ngspice.SimulationError(f"{path.name}: cannot read '{line}'")
        if words[0] in values:
            raise ngspice.SimulationError(f"{path.name} holds {words[0]} twice")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ngspice.SimulationError(f"{words[0]} is not a number: {words[1]}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ngspice.SimulationError(f"{path.name} has no {', '.join(missing)}")
    return values


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])

    names = [f"{name}_v" for name in LEVELS] + ["icp_a", "icml_a", "supply_a", "tank_load_a", "filter_r_ohm",
                                                 "off_supply_a", "off_vmid_v", "off_vb_start_v",
                                                 "off_vb_run_v", "off_vtank_v", "replica_vth",
                                                 "vwin_lo_full", "vwin_hi_full", "vtank_start"]
    dc = read_levels(folder / "bias_dc.txt", names)

    wave = ngspice.read_wrdata(folder / "settle.txt",
                               ["v(vhold)", "v(en)", "v(sel_start)", "i(vicp)", "i(vicml)"]
                               + [f"v({name})" for name in TAPS])
    en_time = ngspice.crossings(wave["time"], wave["v(en)"], vdd / 2, "rise")
    if len(en_time) != 1:
        raise ngspice.SimulationError(f"expected one en edge, saw {len(en_time)}")
    step_time = ngspice.crossings(wave["time"], wave["v(sel_start)"], vdd / 2, "fall")
    if len(step_time) != 1:
        raise ngspice.SimulationError(f"expected one class-C step, saw {len(step_time)}")
    at_edge = np.interp(en_time[0], wave["time"], wave["v(vhold)"])
    if at_edge > 0.05 * dc["vmid_v"]:
        raise ngspice.SimulationError(f"C1 already at {at_edge:.3f} V when en rises")

    # enable settling, read on the start-bias part of the record
    start = wave["time"] < STEP
    settle = ngspice.settle_time(wave["time"][start], wave["v(vhold)"][start], en_time[0])
    others = [f"v({name})" for name in TAPS] + ["i(vicp)", "i(vicml)"]
    slowest = max(ngspice.settle_time(wave["time"][start], wave[name][start], en_time[0]) for name in others)

    # what the filters' bypass leaves on the run taps after the class-C step
    before = (wave["time"] > STEP - 50e-9) & start
    after = ~start
    if np.count_nonzero(before) < 5 or np.count_nonzero(after) < 5:
        raise ngspice.SimulationError("too few samples around the class-C step")
    shifts = {name: float(np.max(np.abs(wave[f"v({name})"][after] - np.mean(wave[f"v({name})"][before]))))
              for name in ("vb_run", "vtank")}

    log = folder / "run.log"
    if not log.is_file():
        raise ngspice.SimulationError(f"missing {log}")
    noise.check_noise_log(log.read_text(errors="replace"), "bias noise")
    densities = {}
    for name in ("vb_run", "vtank"):
        frequency, columns = noise.read_noise(folder / f"noise_{name}.txt")
        densities[name] = float(np.interp(NOISE_AT, frequency, columns["onoise_spectrum"]))

    for name in LEVELS:
        print(f"{name}_v = {dc[name + '_v']:.4f}")
    print(f"vtank_start_v = {dc['vtank_start']:.4f}")
    print(f"replica_vth_v = {dc['replica_vth']:.4f}")
    print(f"run_bias_margin_mv = {(dc['replica_vth'] - dc['vb_run_v']) * 1e3:.2f}")
    print(f"start_bias_above_mv = {(dc['vb_start_v'] - dc['replica_vth']) * 1e3:.2f}")

    # window taps against vmid -/+ share * (vdd - 0.9)
    taps = {"inner": (dc["vwin_lo_v"], dc["vwin_hi_v"], 0.35),
            "full": (dc["vwin_lo_full"], dc["vwin_hi_full"], 0.5)}
    errors = []
    for width, (low, high, share) in taps.items():
        half = share * (vdd - 0.9)
        low_error = low - (vdd / 2 - half)
        high_error = high - (vdd / 2 + half)
        errors += [abs(low_error), abs(high_error)]
        print(f"vwin_lo_{width}_v = {low:.4f}")
        print(f"vwin_hi_{width}_v = {high:.4f}")
        print(f"vwin_lo_{width}_error_mv = {abs(low_error) * 1e3:.2f}")
        print(f"vwin_hi_{width}_error_mv = {abs(high_error) * 1e3:.2f}")
    print(f"window_tap_error_mv = {max(errors) * 1e3:.2f}")
    print(f"icp_ua = {dc['icp_a'] * 1e6:.3f}")
    print(f"icml_ua = {dc['icml_a'] * 1e6:.3f}")
    print(f"icp_r_v = {dc['icp_a'] * dc['filter_r_ohm']:.5f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"outputs_settle_us = {slowest * 1e6:.4f}")
    print(f"step_vb_run_mv = {shifts['vb_run'] * 1e3:.3f}")
    print(f"step_vtank_mv = {shifts['vtank'] * 1e3:.3f}")
    print(f"vb_run_noise_nv = {densities['vb_run'] * 1e9:.3f}")
    print(f"vtank_noise_nv = {densities['vtank'] * 1e9:.3f}")
    print(f"off_current_ua = {abs(dc['off_supply_a']) * 1e6:.4f}")
    print(f"off_vb_start_v = {abs(dc['off_vb_start_v']):.4f}")
    print(f"off_vb_run_v = {abs(dc['off_vb_run_v']):.4f}")
    print(f"off_vmid_v = {abs(dc['off_vmid_v']):.4f}")
    print(f"off_vtank_v = {abs(dc['off_vtank_v']):.4f}")
    # the tank load's current from vdd is the core's, so it is left out of the bias power
    print(f"vtank_load_ma = {dc['tank_load_a'] * 1e3:.3f}")
    print(f"power_mw = {(dc['supply_a'] - dc['tank_load_a']) * vdd * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
