import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from komtra import noise
from komtra.netlist import parse_netlist, read_netlist
from komtra.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "noise"
CARRIER = 4.8e9


# known answers, shared with the planted bugs below

def check_flat_spectrum(module):
    """A flat L of 1e-12 /Hz from 10 kHz to 40 MHz: sigma = sqrt(2 L (f2 - f1)) / (2 pi f0)."""
    frequency = np.geomspace(1e3, 1e8, 51)
    found = module.integrated_jitter(frequency, np.full(51, 1e-12), CARRIER)
    expected = math.sqrt(2 * 1e-12 * (40e6 - 1e4)) / (2 * math.pi * CARRIER)
    assert found == pytest.approx(expected, rel=1e-6)
    assert found * 1e15 == pytest.approx(296.5, abs=0.1)


def check_hajimiri_white(module):
    """gamma_rms 0.5, 1e-22 A^2/Hz, q_max 0.1 pC at 1 MHz: L = 0.25e-22 / (2e-26 (2 pi 1e6)^2)."""
    found = module.white_current_noise(0.5, 1e-22, 1e-13, 1e6)
    assert float(found) == pytest.approx(3.16629e-11, rel=1e-4)


def planted(tmp_path, name):
    """komtra/noise.py with the deliberate test bug NAME applied, loaded as its own module."""
    copy = tmp_path / "komtra" / "noise.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "komtra" / "noise.py", copy)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(CASES / name)], check=True)
    spec = importlib.util.spec_from_file_location(f"planted_{copy.stem}_{name.split('.')[0]}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_flat_spectrum_integrates_to_known_jitter():
    check_flat_spectrum(noise)


def test_power_law_spectrum_integrates_exactly():
    frequency = np.geomspace(1e4, 1e8, 9)
    ssb = 1e-2 / frequency ** 2
    area = 1e-2 * (1 / 1e4 - 1 / 40e6)
    expected = math.sqrt(2 * area) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, ssb, CARRIER) == pytest.approx(expected, rel=1e-4)


def test_double_sideband_integral_is_caught(tmp_path):
    wrong = planted(tmp_path, "double_sideband.patch")
    with pytest.raises(AssertionError):
        check_flat_spectrum(wrong)


def test_hajimiri_white_noise_known_value():
    check_hajimiri_white(noise)


def test_factor_of_two_in_white_noise_is_caught(tmp_path):
    wrong = planted(tmp_path, "white_factor.patch")
    with pytest.raises(AssertionError):
        check_hajimiri_white(wrong)


def test_spectrum_short_of_the_band_is_refused():
    frequency = np.geomspace(1e5, 1e8, 10)
    with pytest.raises(NoiseError, match="covers"):
        noise.integrated_jitter(frequency, np.full(10, 1e-12), CARRIER)
    with pytest.raises(NoiseError, match="non-negative"):
        noise.integrated_jitter(np.geomspace(1e3, 1e8, 3), np.array([1e-12, -1e-12, 1e-12]), CARRIER)


# ISF from a synthetic kick response

def synthetic_run(gamma, kicks=30, charge=3e-15, q_max=6e-13, period=1 / 4.78e9, tail=None):
    """Crossings of sin(psi), psi = w t + slow drift + each kick's phase step, a ringing that dies
    within 0.5 ns and, with TAIL = (share, tau), a slow extra step of SHARE of the kick's own."""
    omega = 2 * math.pi / period
    times = 5e-9 + np.arange(kicks) * 12.618 * period
    grid = np.arange(0, times[-1] + 5e-9, period / 400)
    psi = omega * grid + 2e-3 * (grid / 1e-8) ** 2
    steps, phases = [], []
    for kick in times:
        before = np.interp(kick, grid, psi)
        phase = before % (2 * math.pi)
        step = gamma(phase) * charge / q_max
        after = grid > kick
        elapsed = grid[after] - kick
        psi[after] += step * (1 + 0.5 * np.exp(-elapsed / 0.1e-9) * np.cos(omega * elapsed))
        if tail is not None:
            share, tau = tail
            psi[after] += share * step * (1 - np.exp(-elapsed / tau))
        steps.append(step)
        phases.append(phase)
    levels = np.arange(math.ceil(psi[0] / math.pi), math.floor(psi[-1] / math.pi) + 1) * math.pi
    crossings = np.interp(levels, psi, grid)
    falling = (np.round(levels / math.pi) % 2).astype(bool)
    return crossings, falling, times, np.full(kicks, charge), q_max, np.array(steps), np.array(phases)


def isf_of(run, tail=None):
    crossings, falling, kicks, charges, q_max, _, _ = run
    shifts, tails, residual = noise.kick_shifts(crossings, falling, kicks, settle=1.0e-9, tail=tail)
    phases, periods = noise.kick_phases(crossings[~falling], kicks)
    return phases, noise.isf_samples(shifts, periods, charges, q_max), noise.isf_samples(tails, periods, charges, q_max)


def test_sine_isf_from_kicks():
    run = synthetic_run(np.sin)
    phases, gamma, _ = isf_of(run)
    assert np.max(np.abs(gamma - np.sin(phases))) < 0.01
    assert phases == pytest.approx(run[6], abs=0.01)
    assert noise.isf_rms(phases, gamma) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert noise.isf_dc(phases, gamma) == pytest.approx(0.0, abs=0.01)


def test_isf_with_an_offset_has_that_dc_value():
    phases, gamma, _ = isf_of(synthetic_run(lambda phase: 0.3 + np.cos(phase)))
    assert noise.isf_dc(phases, gamma) == pytest.approx(0.3, abs=0.01)
    assert noise.isf_rms(phases, gamma) == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.01)


def test_slow_tail_is_kept_apart_from_the_step():
    run = synthetic_run(np.sin, tail=(0.8, 8e-9))
    phases, gamma, tail = isf_of(run, tail=8e-9)
    assert np.max(np.abs(gamma - np.sin(phases))) < 0.02
    assert np.max(np.abs(tail - 0.8 * np.sin(phases))) < 0.05


def test_isf_refuses_a_missed_crossing_and_bunched_kicks():
    crossings, falling, kicks, *_ = synthetic_run(np.sin)
    with pytest.raises(NoiseError, match="evenly spaced"):
        noise.kick_shifts(np.delete(crossings, 200), np.delete(falling, 200), kicks, settle=1e-9)
    with pytest.raises(NoiseError, match="gap"):
        noise.isf_rms(np.linspace(0, 1, 8), np.ones(8))


# the oscillator's other sources

def test_cyclostationary_forms_reduce_to_the_stationary_ones():
    phases = 2 * math.pi * np.arange(64) / 64
    gamma = 0.2 + np.sin(phases)
    steady = np.full((64, 3), 2e-22)
    white = noise.cyclostationary_white(gamma, steady)
    flicker = noise.cyclostationary_flicker(gamma, steady)
    assert white == pytest.approx(np.full(3, noise.isf_rms(phases, gamma) ** 2 * 2e-22), rel=1e-9)
    assert flicker == pytest.approx(np.full(3, noise.isf_dc(phases, gamma) ** 2 * 2e-22), rel=1e-9)


def test_fm_noise_known_value():
    assert float(noise.fm_noise(1e8, 1e-16, 1e6)) == pytest.approx(5e-13, rel=1e-9)


def test_step_sensitivity_of_a_first_order_response():
    times = np.arange(0, 30e-9, 0.2e-9)
    start = 10e-9
    response = np.where(times > start, -6e8 + (-1.8e9 + 6e8) * np.exp(-(times - start) / 1.5e-9), 0.0)
    fit = noise.step_sensitivity(times, 4.8e9 + 0.01 * response, start, 0.01)
    assert fit["final"] == pytest.approx(-6e8, rel=1e-3)
    assert fit["start"] == pytest.approx(-1.8e9, rel=0.02)
    assert abs(noise.sensitivity_at(fit, 1e3)) == pytest.approx(6e8, rel=1e-3)


# detector, pump and edges

def test_pump_and_edge_known_values():
    assert float(noise.pump_noise(1e-22, 4e-4)) == pytest.approx(1.23370e-14, rel=1e-4)
    assert noise.edge_jitter(1e-23, 1e-4, 1e10, 1.8) == pytest.approx(2.12132e-13, rel=1e-5)
    assert noise.edge_noise(1e-26, 150e6) == pytest.approx(5.92176e-17, rel=1e-5)
    assert float(noise.gated_pump_psd(1e-21, 1e-20, 0.1)) == pytest.approx(2e-22, rel=1e-9)


def test_edge_slope_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    rising = np.clip((time - 0.2e-9) * 1.8e10, 0, 1.8)
    assert noise.edge_slope(time, rising, 1.8) == pytest.approx(1.8e10, rel=1e-6)
    with pytest.raises(NoiseError, match="no whole fall"):
        noise.edge_slope(time, rising, 1.8, "fall")


def test_loop_shaping_splits_the_output():
    gain = np.array([1e4, 1.0, 1e-4]) * np.exp(-1j * 2.0)
    vco, reference = noise.vco_shaping(gain), noise.reference_shaping(gain, 32)
    assert vco[0] < 1e-7 and vco[-1] == pytest.approx(1, rel=1e-3)
    assert reference[0] == pytest.approx(1024, rel=1e-3) and reference[-1] < 1e-4


# .noise output

def test_good_noise_output_reads_by_device():
    frequency, columns = noise.read_noise(CASES / "good.txt")
    assert list(frequency) == [1e4, 1e5]
    devices = noise.device_noise(columns)
    assert sorted(devices) == ["m.x1.msky130_fd_pr__nfet_01v8", "r.xr.rbody"]
    assert devices["m.x1.msky130_fd_pr__nfet_01v8"]["flicker"][0] == pytest.approx(16e-18)
    assert devices["r.xr.rbody"]["total"][1] == pytest.approx(16e-18)
    assert noise.instance_path("m.xdut.xmp.msky130_fd_pr__nfet_01v8") == ["xdut", "xmp"]


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "missing"),
    ("garbled.txt", "cannot read"),
    ("no_total.txt", "no onoise_spectrum"),
    ("zero_total.txt", "not positive"),
    ("not_finite.txt", "not finite"),
    ("header_only.txt", "no noise points"),
])
def test_missing_or_garbled_noise_output_raises(case, message):
    with pytest.raises(NoiseError, match=message):
        noise.read_noise(CASES / case)


def test_contributions_that_do_not_add_up_raise():
    _, columns = noise.read_noise(CASES / "wrong_sum.txt")
    with pytest.raises(NoiseError, match="do not add up"):
        noise.device_noise(columns)


def test_aborted_noise_analysis_raises():
    with pytest.raises(NoiseError, match="did not run"):
        noise.check_noise_log((CASES / "aborted.log").read_text())
    noise.check_noise_log("No. of Data Rows : 41\n")


# core devices

GROUPS = {"xmp": "pair", "xmn": "pair", "xrbp": "bias", "xrbn": "bias", "xtg": "bias", "xrl1": "varactor",
          "xrl2": "varactor", "xv": "varactor", "xrv": "varactor", "xs0": "bank", "xh0": "bank",
          "xbi0": "bank", "xi": "other"}


def test_core_groups_by_connection():
    _, devices = noise.core_devices(read_netlist(CASES / "core.spice"))
    pair = noise.pair_devices(devices)
    assert sorted(device["name"] for device in pair) == ["xmn", "xmp"]
    assert {device["tank"]: device["gate"] for device in pair} == {"tank_p": "gp", "tank_n": "gn"}
    assert noise.core_groups(devices, pair) == GROUPS


def test_core_groups_do_not_need_the_inner_names():
    text = (CASES / "core.spice").read_text()
    renamed = {" gp ": " a_1 ", " gn ": " a_2 ", " vbias ": " a_3 ", " var_high ": " a_4 ", " var_p ": " a_5 ",
               " x0 ": " a_6 ", " bb0 ": " a_7 ", " s_run ": " a_8 "}
    for old, new in renamed.items():
        text = text.replace(old, new)
    for index, name in enumerate(GROUPS):
        text = text.replace(f"\n{name.upper()} ", f"\nX{index} ")
    _, devices = noise.core_devices(parse_netlist(text))
    pair = noise.pair_devices(devices)
    groups = noise.core_groups(devices, pair)
    assert groups == {f"x{index}": group for index, group in enumerate(GROUPS.values())}


def test_core_without_a_pair_is_refused():
    text = (CASES / "core.spice").read_text().replace("XMN tank_n gn vss", "XMN tank_n gn vdd")
    _, devices = noise.core_devices(parse_netlist(text))
    with pytest.raises(NoiseError, match="pair"):
        noise.pair_devices(devices)
