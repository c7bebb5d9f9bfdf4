import importlib.util
from pathlib import Path

import numpy as np
import pytest

from komtra import loop

PERIOD = loop.REFERENCE_PERIOD


def edges(count, offset=0.0, start=10e-9):
    return start + PERIOD * np.arange(count) + offset


def flat_vctrl(ref, level=0.9):
    time = np.linspace(0, ref[-1] + PERIOD, 5001)
    return time, np.full_like(time, level)


def figures(ref, fb, vctrl=None):
    time, value = flat_vctrl(ref) if vctrl is None else vctrl
    return loop.lock_figures(ref, fb, time, value)


def test_offsets_sign_follows_feedback_minus_reference():
    ref = edges(40)
    assert loop.edge_offsets(ref, edges(40, 100e-12)) == pytest.approx(np.full(40, 100e-12))
    assert loop.edge_offsets(ref, edges(40, -250e-12)) == pytest.approx(np.full(40, -250e-12))


def test_static_error_is_the_magnitude_of_the_mean():
    ref = edges(64)
    leading = figures(ref, edges(64, -180e-12))
    lagging = figures(ref, edges(64, 90e-12))
    assert leading["locked"] == 1 and lagging["locked"] == 1
    assert leading["static_phase_error_ps"] == pytest.approx(180, abs=1e-6)
    assert lagging["static_phase_error_ps"] == pytest.approx(90, abs=1e-6)
    assert leading["offset_mean_ps"] == pytest.approx(-180, abs=1e-6)


def test_settled_loop_with_a_small_tail_is_locked():
    # a 40 ps balance point, the filter zero's tail decaying with 159 ns from 6 ps at the
    # window's start, and 2 ps of ripple alternating cycle by cycle
    ref = edges(150)
    age = ref - ref[-32]
    tail = 6e-12 * np.exp(-age / 159e-9)
    ripple = 2e-12 * (-1.0) ** np.arange(150)
    fb = ref + 40e-12 + tail + ripple
    time = np.linspace(0, ref[-1] + PERIOD, 20001)
    vctrl = 0.92 + 1.5e-3 * np.exp(-(time - ref[-32]) / 159e-9)
    result = figures(ref, fb, (time, vctrl))
    assert result["locked"] == 1
    assert result["static_phase_error_ps"] == pytest.approx(40 + 6 * 159 / 200 * (1 - np.exp(-200 / 159)), abs=0.5)


def test_ramp_of_45_ps_is_not_locked():
    # every offset of the ramp lies within +/-22.5 ps of its mean, so only the drift test catches it
    ref = edges(64)
    fb = ref + np.concatenate([np.zeros(32), np.linspace(0, 45e-12, 32)])
    result = figures(ref, fb)
    assert result["offset_spread_ps"] <= 25
    assert result["offset_drift_ps"] == pytest.approx(45, abs=0.01)
    assert result["locked"] == 0
    assert "static_phase_error_ps" not in result


def test_free_running_clock_200_ppm_off_is_not_locked():
    ref = edges(64)
    for sign in (1, -1):
        fb = 10e-9 + 30e-12 + PERIOD * (1 + sign * 200e-6) * np.arange(64)
        result = figures(ref, fb)
        assert result["offset_spread_ps"] <= 25
        assert result["offset_drift_ps"] == pytest.approx(sign * 41.3, abs=0.1)
        assert result["locked"] == 0


def test_feedback_at_twice_the_reference_is_not_locked():
    ref = edges(64)
    fb = 10e-9 + 20e-12 + PERIOD / 2 * np.arange(128)
    result = figures(ref, fb)
    assert result["one_feedback_edge_each"] == 0
    assert result["feedback_edges_in_window"] == 64
    assert result["locked"] == 0


def test_missing_feedback_edge_is_not_locked():
    ref = edges(64)
    fb = np.delete(edges(64, 20e-12), 50)
    assert figures(ref, fb)["locked"] == 0


def test_drift_limit_is_ten_picoseconds():
    ref = edges(64)
    for total, locked in ((8e-12, 1), (12e-12, 0), (-8e-12, 1), (-12e-12, 0)):
        fb = ref + 30e-12 + np.concatenate([np.zeros(32), np.linspace(0, total, 32)])
        assert figures(ref, fb)["locked"] == locked


def test_vctrl_halves_must_agree_within_five_millivolts():
    # a straight ramp of vctrl across the window moves the half means by half the ramp
    ref = edges(64)
    fb = edges(64, 30e-12)
    time = np.sort(np.concatenate([np.linspace(0, ref[-1] + PERIOD, 3001),
                                   np.linspace(ref[-32], ref[-1], 7777)]))
    for total, locked in ((8e-3, 1), (12e-3, 0), (-8e-3, 1), (-12e-3, 0)):
        ramp = np.clip((time - ref[-32]) / (ref[-1] - ref[-32]), 0, 1)
        result = figures(ref, fb, (time, 0.9 + total * ramp))
        assert result["vctrl_step_mv"] == pytest.approx(total / 2 * 1e3, rel=1e-3)
        assert result["locked"] == locked


def test_lock_needs_every_offset_within_the_tolerance():
    ref = edges(64)
    fb = edges(64, 20e-12)
    assert figures(ref, fb)["locked"] == 1

    # one edge 30 ps off the mean breaks the lock at either end of the window
    for index in (-1, -32):
        wobbly = fb.copy()
        wobbly[index] += 30e-12
        assert figures(ref, wobbly)["locked"] == 0

    # an edge before the last 32 cycles does not count
    early = fb.copy()
    early[0] += 2e-9
    assert figures(ref, early)["locked"] == 1


def test_missing_or_garbled_input_fails():
    ref = edges(64)
    fb = edges(64, 20e-12)
    time, vctrl = flat_vctrl(ref)
    with pytest.raises(loop.LoopError):
        loop.lock_figures(edges(10), edges(10), time, vctrl)
    with pytest.raises(loop.LoopError):
        loop.lock_figures(ref, [], time, vctrl)
    with pytest.raises(loop.LoopError):
        loop.lock_figures(ref, fb[::-1], time, vctrl)
    garbled = fb.copy()
    garbled[40] = np.nan
    with pytest.raises(loop.LoopError):
        loop.lock_figures(ref, garbled, time, vctrl)
    with pytest.raises(loop.LoopError):
        loop.lock_figures(ref, ["x"] * 64, time, vctrl)
    with pytest.raises(loop.LoopError):
        loop.lock_figures(ref, fb, time[: len(time) // 2], vctrl[: len(time) // 2])
    with pytest.raises(loop.LoopError):
        loop.lock_figures(ref, fb, time, vctrl[:-1])
    with pytest.raises(loop.LoopError):
        loop.lock_figures(ref, fb, [], [])


def test_time_mean_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    value = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    assert loop.time_mean(time, value, 0.0, 4.0) == pytest.approx(2.0)
    assert loop.time_mean(time, value, 0.5, 3.5) == pytest.approx(2.0)


def test_presets_checked_against_the_filter():
    table = {"tt_027C_1v80": {"band": 6, "vctrl_v": 0.92, "filter_v": {"mid": 0.92}}}
    assert loop.preset(table, "tt_027C_1v80", ["mid"])["band"] == 6
    with pytest.raises(loop.LoopError):
        loop.preset(table, "nokit_corner", ["mid"])
    with pytest.raises(loop.LoopError):
        loop.preset(table, "tt_027C_1v80", ["mid", "c1top"])
    with pytest.raises(loop.LoopError):
        loop.preset({"tt_027C_1v80": {"band": 16, "vctrl_v": 0.9, "filter_v": {"mid": 0.9}}},
                    "tt_027C_1v80", ["mid"])


def test_band_code_bits():
    assert loop.code_bits(8) == [0, 0, 0, 1]
    assert loop.code_bits(5) == [1, 0, 1, 0]
    with pytest.raises(loop.LoopError):
        loop.code_bits(16)


def make_presets_module():
    path = Path(__file__).resolve().parents[1] / "benches" / "make_presets.py"
    spec = importlib.util.spec_from_file_location("make_presets", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LPF = ".subckt lpf vctrl vss\nXR vctrl mid vss sky130_fd_pr__res_high_po w=1 l=15\n" \
      "XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150\n.ends lpf\n"


def vco_run(folder, logs):
    (folder / "spec").mkdir()
    rows = ["row,where,value,unit,netlist"]
    for corner, text in logs.items():
        rows.append(f"tuning_low,{corner},4.2,GHz,schematic")
        (folder / "spec" / "vco" / corner).mkdir(parents=True)
        (folder / "spec" / "vco" / corner / "command.log").write_text(text)
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def test_presets_from_a_vco_run(tmp_path):
    make_presets = make_presets_module()
    vco_run(tmp_path, {"tt_027C_1v80": "fmin_ghz = 4.2\nlocked_band = 7\nvctrl_lock_v = 0.93456\n",
                       "ss_125C_1v71": "locked_band = 3\nvctrl_lock_v = 0.81\nclassc_settle_ns = 35.2\n"})
    table = make_presets.presets(tmp_path, LPF)
    assert table["tt_027C_1v80"]["band"] == 7
    assert table["tt_027C_1v80"]["filter_v"] == {"mid": 0.9346}
    assert table["ss_125C_1v71"]["classc_settle_ns"] == 35.2
    assert "classc_settle_ns" not in table["tt_027C_1v80"]
    text = make_presets.render(table, "build/run")
    assert text.splitlines()[0].startswith("# Generated by benches/make_presets.py")
    scope = {}
    exec(text, scope)
    assert scope["PRESETS"] == table


def test_presets_refuse_a_broken_vco_run(tmp_path):
    make_presets = make_presets_module()
    with pytest.raises(make_presets.PresetError):
        make_presets.presets(tmp_path, LPF)
    vco_run(tmp_path, {"tt_027C_1v80": "locked_band = 7\nvco bench failed: no oscillation\n"})
    with pytest.raises(make_presets.PresetError):
        make_presets.presets(tmp_path, LPF)
    (tmp_path / "spec" / "vco" / "tt_027C_1v80" / "command.log").write_text("locked_band = 6.5\nvctrl_lock_v = 0.9\n")
    with pytest.raises(make_presets.PresetError):
        make_presets.presets(tmp_path, LPF)
