#!/usr/bin/env python3
"""Bias network bench: levels, replica margins, window taps, reference currents, Icp*R, settling, noise, power."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from komtra import ngspice, noise  # noqa: E402

LEVELS = ["vb_start", "vb_run", "vvar", "vtank", "vmid", "vref_amp", "vwin_lo", "vwin_hi"]
TAPS = [name for name in LEVELS if name != "vmid"]
FILTER_NODES = ["pg", "pg_replica", "vt_run", "vt_ref"]
EN_RISE = 0.2e-6
STEP = 1.8e-6
STOP = 2.4e-6
NOISE_AT = 1e6


def loads(select="0"):
    return f"""
* mode pins, inner window
Vsel selin 0 {select}
Rsel selin sel_start 1k
Vwide widein 0 0
Rwide widein wide 1k

* tank supply load, about 4 mA at 0.6 V
Vtank vtank tank_load 0
XRtank tank_load 0 0 sky130_fd_pr__res_high_po_5p73 l=1.4

* receiving diodes of the pump and the buffer
Vicp icp_ref dcp 0
XMdcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vicml icml_ref dcml 0
XMdcml dcml dcml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold switch into C1
XRsw vmid vhold 0 sky130_fd_pr__res_high_po_1p41 l={{(1000-278)/230.3}}
XC1 vhold 0 sky130_fd_pr__cap_mim_m3_1 w=150 l=150

* gate-bias resistors of the oscillator core
XRgs vb_start gs 0 sky130_fd_pr__res_high_po_0p35 l=50
XCgs gs 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRgr vb_run gr 0 sky130_fd_pr__res_high_po_0p35 l=50
XCgr gr 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRgv vvar gv 0 sky130_fd_pr__res_high_po_0p35 l=50
XCgv gv 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* comparator gates
XMga 0 vref_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgl 0 vwin_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgh 0 vwin_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter-type resistor for Icp*R, read with 1 V across it
Vrf rf 0 1
XRf rf 0 0 sky130_fd_pr__res_high_po w=1 l=15.1
"""


def dc_deck(header, netlist, vdd):
    echoes = "\n".join(f"let x_{name} = v({name})\necho \"{name}_v = $&x_{name}\"" for name in LEVELS)
    return f"""* bias levels and currents
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Ven enin 0 {vdd}
Ren enin en 1k
Xdut en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias
{loads()}
.control
op
{echoes}
let x_icp = i(vicp)
let x_icml = i(vicml)
let x_supply = -i(vdd)
let x_tank = i(vtank)
let x_rf = -1/i(vrf)
echo "icp_a = $&x_icp"
echo "icml_a = $&x_icml"
echo "supply_a = $&x_supply"
echo "tank_load_a = $&x_tank"
echo "filter_r_ohm = $&x_rf"
let x_vth = @m.xdut.xmrep.msky130_fd_pr__nfet_01v8[vth]
echo "replica_vth = $&x_vth"
alter vwide dc={vdd}
op
let x_lofull = v(vwin_lo)
let x_hifull = v(vwin_hi)
echo "vwin_lo_full = $&x_lofull"
echo "vwin_hi_full = $&x_hifull"
alter vwide dc=0
alter vsel dc={vdd}
op
let x_tstart = v(vtank)
echo "vtank_start = $&x_tstart"
alter vsel dc=0
alter ven dc=0
op
let x_off = -i(vdd)
let x_offmid = v(vmid)
let x_offstart = v(vb_start)
let x_offrun = v(vb_run)
let x_offtank = v(vtank)
echo "off_supply_a = $&x_off"
echo "off_vmid_v = $&x_offmid"
echo "off_vb_start_v = $&x_offstart"
echo "off_vb_run_v = $&x_offrun"
echo "off_vtank_v = $&x_offtank"
.endc
.end
"""


def tran_deck(header, netlist, vdd):
    """Enable at the start bias, as the sequencer does, and the class-C step at STEP."""
    return f"""* enable at the start bias, vmid settling into the hold switch and C1, class-C step
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Ven enin 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 100e-12} {vdd})
Ren enin en 1k
Xdut en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias
{loads(f"pwl(0 {vdd} {STEP} {vdd} {STEP + 100e-12} 0)")}
.ic v(vhold)=0
.control
set wr_singlescale
set wr_vecnames
tran 2n {STOP} uic
wrdata settle.txt v(vhold) v(en) v(sel_start) i(vicp) i(vicml) {' '.join(f'v({name})' for name in TAPS)} {' '.join(f'v(xdut.{name})' for name in FILTER_NODES)}
.endc
.end
"""


def noise_deck(header, netlist, vdd):
    """Output noise of vb_run and vtank in run mode. KLU breaks .noise, so the default solver stays."""
    return f"""* bias noise in run mode
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd 0 bias
{loads()}

* input of the noise analysis only
Vin in 0 dc 0 ac 1
Rin in 0 1 noisy=0
.control
set wr_singlescale
set wr_vecnames
op
noise v(vb_run) Vin dec 10 1e4 1e8 1
setplot previous
wrdata noise_vb_run.txt all
destroy all
noise v(vtank) Vin dec 10 1e4 1e8 1
setplot previous
wrdata noise_vtank.txt all
.endc
.end
"""


def parse(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ngspice.SimulationError(f"no single value for {name} in the log")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ngspice.SimulationError(f"{name} is not a number: {found[0]}") from None
    return values


def main():
    header, netlist = ngspice.signoff_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = ngspice.work_dir("build/dev/bias/run")

    log = ngspice.run(dc_deck(header, netlist, vdd), folder, "bias_dc")
    names = [f"{name}_v" for name in LEVELS] + ["icp_a", "icml_a", "supply_a", "tank_load_a", "filter_r_ohm",
                                                 "off_supply_a", "off_vmid_v", "off_vb_start_v",
                                                 "off_vb_run_v", "off_vtank_v", "replica_vth",
                                                 "vwin_lo_full", "vwin_hi_full", "vtank_start"]
    dc = parse(log, names)

    ngspice.run(tran_deck(header, netlist, vdd), folder, "bias_tran", expect=["settle.txt"])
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

    log = ngspice.run(noise_deck(header, netlist, vdd), folder, "bias_noise",
                      expect=["noise_vb_run.txt", "noise_vtank.txt"])
    noise.check_noise_log(log, "bias_noise")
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
