#!/usr/bin/env python3
"""Tank regulator bench: vtank levels, settling, ripple and loop stability with the real core."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from komtra import ngspice, openloop  # noqa: E402
from komtra.presets import PRESETS  # noqa: E402

# transient timing, ns (the start phase covers vtank's settling at ss_125C_1v71, about 1.1 us)
EN_RISE = 20.0
STEP = 1600.0
STOP = 2100.0
EDGE = 0.1
KICKS = 8
KICK_PERIOD = 100.0

# windows, ns (settling is read on vtank averaged over AVERAGE, about five periods)
FINAL = 50.0
RIPPLE = 20.0
AVERAGE = 1.0

TSTEP = 1 / (40 * 5.45e9)
MIN_AMPLITUDE = 0.1
VB_RUN_BAND = 1e-3


def lock_band():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    base = corner.split()[0] if corner else ""
    if base not in PRESETS:
        raise ngspice.SimulationError(f"komtra/presets.py has no lock band for corner {corner!r}")
    return PRESETS[base]["band"]


def bits(code):
    return " ".join(("vdd" if (code >> bit) & 1 else "0") for bit in range(4))


def receivers():
    return """
* receiving diodes of the pump and the buffer
XMdcp icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdcml icml_ref icml_ref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* buffer and peak detector inputs, estimated 40 fF a side
cw_load_p tank_p 0 40f
cw_load_n tank_n 0 40f
"""


def tran_deck(header, netlist, vdd, code):
    return f"""* regulator transient: enable at the start bias, then the class-C step
.include {header}
.include {netlist}
.include {ROOT / 'models' / 'coil.spice'}
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 {EN_RISE}n 0 {EN_RISE + EDGE}n {vdd})
Ren en_src en 1k
Vsel sel_src 0 pwl(0 {vdd} {STEP}n {vdd} {STEP + EDGE}n 0)
Rsel sel_src sel_start 1k
Vwide wide_src 0 0
Rwide wide_src wide 1k
Xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias

* centre tap through an ammeter
Vct vtank ct 0
Xcoil tank_p tank_n ct 0 coil
Xcore tank_p tank_n vctrl vb_start vb_run vvar sel_start en {bits(code)} vdd 0 vco_core

* vctrl held at vmid behind the filter's R and C1
XRvc vmid vctrl 0 sky130_fd_pr__res_high_po w=1 l=15.1
XCvc vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
{receivers()}
* Start-up kicks, about 1 fC each, through the start phase only. The bias comes up over several
* hundred ns, and a single early kick finds the pair still off.
Ikick tank_n tank_p pulse(0 4u {KICK_PERIOD}n {EDGE}n {EDGE}n {EDGE}n {KICK_PERIOD}n {KICKS})
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {TSTEP:.4g} {STOP}n 0 {TSTEP:.4g}
wrdata regulator.dat v(vtank) i(vct) v(tank_p) v(tank_n) v(en) v(sel_start) v(vb_run)
.endc
.end
"""


def open_bias(netlist_text, device="XMf1"):
    """The bias subcircuit as bias_open, with the regulator's feedback gate (DEVICE) on a new port loop_in."""
    lines = openloop.subcircuit(netlist_text, "bias")
    found = [index for index, line in enumerate(lines) if line.split()[0].upper() == device.upper()]
    if len(found) != 1:
        raise ngspice.SimulationError(f"bias has {len(found)} instances {device}, expected one")
    fields = lines[found[0]].split()
    if len(fields) < 5 or fields[2].lower() != "vtank":
        raise ngspice.SimulationError(f"{device} must have its gate on vtank: {lines[found[0]]}")
    fields[2] = "loop_in"
    lines = list(lines)
    lines[found[0]] = " ".join(fields)
    header = lines[0].split()
    lines[0] = " ".join([".subckt", "bias_open"] + header[2:] + ["loop_in"])
    lines[-1] = ".ends bias_open"
    return "\n".join(lines)


def ac_deck(header, netlist, opened, vdd, load, select):
    sink = load / 50
    return f"""* regulator loop gain, broken at the amplifier's feedback gate
.include {header}
.include {netlist}
.include {ROOT / 'models' / 'coil.spice'}
{opened}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel sel_start 0 {vdd if select else 0}
Xbias en sel_start 0 vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 loop_in bias_open
Vbreak loop_in vtank dc 0 ac 1

* The core's DC point at the start bias is not its oscillating mean, so the core is kept off
* for its capacitance and a mirror sink draws the mean current the transient measured.
Xcoil tank_p tank_n vtank 0 coil
Xcore tank_p tank_n vmid vb_start vb_run vvar sel_start 0 0 0 0 0 vdd 0 vco_core
Iset vdd nset {sink:.6g}
XMset nset nset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink vtank nset 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
{receivers()}
.control
op
let x_vtank = v(vtank)
echo "ac_vtank_v = $&x_vtank"
let x_vb_run = v(vb_run)
echo "ac_vb_run_v = $&x_vb_run"
ac dec 40 10k 4g
let loop = -v(vtank)/v(loop_in)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_deg at=ugf
meas ac dc_gain find loop_db at=10k
meas ac gain_3g find loop_db at=3g
let margin = 180 + phase
echo "margin_deg = $&margin"
.endc
.end
"""


def parse(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if len(found) != 1:
            raise ngspice.SimulationError(f"no single value for {name} in the log")
        values[name] = float(found[0])
    return values


def window(wave, name, start, stop):
    inside = (wave["time"] >= start * 1e-9) & (wave["time"] <= stop * 1e-9)
    if np.count_nonzero(inside) < 20:
        raise ngspice.SimulationError(f"too few samples of {name} between {start} and {stop} ns")
    return wave[name][inside]


def smoothed(time, value, span):
    """Mean of VALUE over the SPAN (s) before each sample, on a uniform grid."""
    grid = np.arange(time[0], time[-1], TSTEP)
    uniform = np.interp(grid, time, value)
    count = max(1, int(round(span / TSTEP)))
    kernel = np.ones(count) / count
    return grid[count - 1:], np.convolve(uniform, kernel, mode="valid")


def mode_figures(wave, stop):
    """Level, ripple, load and single-ended tank amplitude over the last part of a mode ending at STOP."""
    level = float(np.mean(window(wave, "v(vtank)", stop - FINAL, stop)))
    ripple = float(np.ptp(window(wave, "v(vtank)", stop - RIPPLE, stop)))
    load = float(np.mean(window(wave, "i(vct)", stop - FINAL, stop)))
    amplitude = float(np.ptp(window(wave, "v(tank_p)", stop - RIPPLE, stop))) / 2
    return dict(level=level, ripple=ripple, load=load, amplitude=amplitude)


def settling(time, level, start, stop):
    """From START to STOP (ns): settle time to 1% of the final level, overshoot and largest excursion."""
    inside = (time >= start * 1e-9) & (time <= stop * 1e-9)
    record_time = time[inside]
    record = level[inside]
    if len(record) < 3:
        raise ngspice.SimulationError(f"no smoothed record between {start} and {stop} ns")
    settle = ngspice.settle_time(record_time, record, record_time[0]) + record_time[0] - start * 1e-9
    return settle, float(np.max(record) - record[-1]), float(np.max(np.abs(record - record[-1])))


def main():
    header, netlist = ngspice.signoff_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = ngspice.work_dir("build/dev/bias/regulator")
    code = lock_band()

    ngspice.run(tran_deck(header, netlist, vdd, code), folder, "regulator_tran", expect=["regulator.dat"])
    wave = ngspice.read_wrdata(folder / "regulator.dat",
                               ["v(vtank)", "i(vct)", "v(tank_p)", "v(tank_n)", "v(en)", "v(sel_start)", "v(vb_run)"])
    en_edges = ngspice.crossings(wave["time"], wave["v(en)"], vdd / 2, "rise")
    step_edges = ngspice.crossings(wave["time"], wave["v(sel_start)"], vdd / 2, "fall")
    if len(en_edges) != 1 or len(step_edges) != 1:
        raise ngspice.SimulationError(f"expected one en edge and one step, saw {len(en_edges)} and {len(step_edges)}")

    start = mode_figures(wave, STEP)
    run = mode_figures(wave, STOP)
    time, level = smoothed(wave["time"], wave["v(vtank)"], AVERAGE * 1e-9)
    enable_settle, enable_overshoot, _ = settling(time, level, en_edges[0] * 1e9, STEP)
    step_settle, _, step_peak = settling(time, level, step_edges[0] * 1e9, STOP)

    # run bias kick as the core's gates change over to vb_run
    before = float(np.mean(window(wave, "v(vb_run)", STEP - FINAL, STEP)))
    kick = float(np.max(window(wave, "v(vb_run)", STEP, STOP))) - before

    print(f"# band {code}, schematic")
    print(f"vtank_start_v = {start['level']:.4f}")
    print(f"vtank_run_v = {run['level']:.4f}")
    print(f"vtank_load_start_ma = {start['load'] * 1e3:.3f}")
    print(f"vtank_load_run_ma = {run['load'] * 1e3:.3f}")
    print(f"tank_amplitude_start_v = {start['amplitude']:.4f}")
    print(f"tank_amplitude_run_v = {run['amplitude']:.4f}")
    print(f"vtank_ripple_start_mv = {start['ripple'] * 1e3:.3f}")
    print(f"vtank_ripple_run_mv = {run['ripple'] * 1e3:.3f}")
    print(f"vtank_ripple_mv = {max(start['ripple'], run['ripple']) * 1e3:.3f}")
    print(f"vtank_settle_ns = {enable_settle * 1e9:.2f}")
    print(f"vtank_enable_overshoot_mv = {max(enable_overshoot, 0.0) * 1e3:.2f}")
    print(f"vtank_step_settle_ns = {step_settle * 1e9:.2f}")
    print(f"vtank_step_peak_mv = {step_peak * 1e3:.2f}")
    print(f"vb_run_step_kick_mv = {abs(kick) * 1e3:.2f}")

    # loop gain at each mode's measured load
    opened = open_bias(netlist.read_text(errors="replace"))
    margins = []
    for mode, figures, select in (("start", start, True), ("run", run, False)):
        load = max(figures["load"], 1e-4)
        log = ngspice.run(ac_deck(header, netlist, opened, vdd, load, select), folder, f"regulator_ac_{mode}")
        ac = parse(log, ["ugf", "margin_deg", "dc_gain", "gain_3g", "ac_vb_run_v"])
        if ac["gain_3g"] > -6:
            raise ngspice.SimulationError(f"{mode}: loop gain still {ac['gain_3g']:.1f} dB at 3 GHz")
        print(f"vtank_ugf_{mode}_mhz = {ac['ugf'] / 1e6:.2f}")
        print(f"vtank_phase_margin_{mode}_deg = {ac['margin_deg']:.2f}")
        print(f"vtank_dc_gain_{mode}_db = {ac['dc_gain']:.2f}")
        margins.append(ac["margin_deg"])
        if not select:
            run_level = ac["ac_vb_run_v"]
    print(f"vtank_phase_margin_deg = {min(margins):.2f}")

    # vb_run back within VB_RUN_BAND of its run-mode operating point after the class-C step
    time, vb_run = smoothed(wave["time"], wave["v(vb_run)"], AVERAGE * 1e-9)
    after = time > step_edges[0]
    outside = np.nonzero(after & (np.abs(vb_run - run_level) > VB_RUN_BAND))[0]
    if len(outside) and outside[-1] >= len(time) - 1 - int(FINAL * 1e-9 / TSTEP):
        raise ngspice.SimulationError(f"vb_run is not within {VB_RUN_BAND * 1e3:g} mV of its level "
                                      f"({run_level:.4f} V) over the last {FINAL:g} ns")
    vb_run_settle = time[outside[-1]] - step_edges[0] if len(outside) else 0.0
    print(f"vb_run_step_settle_ns = {vb_run_settle * 1e9:.1f}")

    # A core that stopped leaves the ripple and settling figures meaningless.
    for mode, figures in (("start", start), ("run", run)):
        if figures["amplitude"] < MIN_AMPLITUDE:
            raise ngspice.SimulationError(f"the core is not oscillating in {mode} mode "
                                          f"({figures['amplitude']:.3f} V a side), band {code}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, openloop.OpenLoopError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
