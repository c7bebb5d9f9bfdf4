"""Tests of the logic bench's result reading and test banks."""

import importlib.util
from pathlib import Path

import pytest

from komtra import model

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """note locked 14.16 us after the write
check lock_within_20us pass lock 14.16 us after the write, band 5
check lock_held fail 1 falls of lock
case cold_run checks 2 failed 1 end 22.00 us
"""


def test_case_log_is_read():
    checks, end = logic.read_case(GOOD, "cold_run", "cold_run")
    assert [(name, ok) for name, ok, _ in checks] == [("lock_within_20us", True), ("lock_held", False)]
    assert end == pytest.approx(22.0)


def test_garbled_check_line_fails():
    with pytest.raises(logic.BenchError):
        garbled = GOOD.replace("check lock_held fail", "check lock_held maybe")
        logic.read_case(garbled, "cold_run", "cold_run")


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.read_case("\n".join(GOOD.splitlines()[:3]), "cold_run", "cold_run")


def test_summary_that_disagrees_fails():
    with pytest.raises(logic.BenchError):
        logic.read_case(GOOD.replace("failed 1", "failed 0"), "cold_run", "cold_run")
    with pytest.raises(logic.BenchError):
        logic.read_case(GOOD.replace("checks 2", "checks 3"), "cold_run", "cold_run")


def test_log_of_another_case_fails():
    with pytest.raises(logic.BenchError):
        logic.read_case(GOOD, "cold_boost", "cold_boost")


def test_case_without_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.read_case("case cold_run checks 0 failed 0 end 1.00 us\n", "cold_run", "cold_run")


def test_reset_count_is_read():
    assert logic.read_reset("reset_samples = 147\nreset_unknowns = 3\n") == 3
    with pytest.raises(logic.BenchError):
        logic.read_reset("reset_samples = 147\n")
    with pytest.raises(logic.BenchError):
        logic.read_reset("reset_samples = 0\nreset_unknowns = 0\n")


def model_frequency(params, band_frequency, dv, mode):
    """The settled oscillator of the model at DV from vmid, written out here on its own."""
    if mode == "run":
        curve = params["tune_1"] * dv + params["tune_2"] * dv ** 2 + params["tune_3"] * dv ** 3
        return band_frequency * (1 + params["classc_shift"]) * (1 + curve)
    return band_frequency * (1 + params["boost_tune_1"] * dv + params["boost_tune_2"] * dv ** 2)


def lock_offset(params, bank, code, mode):
    """vctrl - vmid at which CODE of BANK reaches the target in MODE, found by bisection."""
    low, high = -1.0, 1.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if model_frequency(params, bank[code], middle, mode) < logic.TARGET_HZ:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("mode", ["boost", "run"])
def test_edge_bank_puts_lock_inside_inner_edge(side, mode):
    params = model.design_params()
    params["tune_2"] = 0.03
    params["boost_tune_1"] = 0.8 * params["tune_1"]
    params["classc_shift"] = 0.007
    bank = logic.edge_bank(params, side, mode)
    code = 6 if side == "low" else 0
    dv = lock_offset(params, bank, code, mode)
    expected = logic.inner_half(params) - logic.EDGE_MARGIN
    assert dv == pytest.approx(-expected if side == "low" else expected, abs=1e-6)


def test_edge_bank_leaves_one_choice_to_the_search():
    params = model.design_params()
    low = logic.edge_bank(params, "low", "boost")
    assert low[6] > logic.TARGET_HZ * 1.015 and low[7] == pytest.approx(0.985 * logic.TARGET_HZ)
    assert all(low[code] > low[code + 1] for code in range(15))
    high = logic.edge_bank(params, "high", "boost")
    assert high[0] < logic.TARGET_HZ and all(high[code] > high[code + 1] for code in range(15))


def test_drift_points_outward():
    params = model.design_params()
    params["classc_shift"] = 0.003
    rate = logic.drift_rate(params)
    assert rate > 0
    travel = 0.8 * (logic.full_half(params) - logic.inner_half(params) + logic.EDGE_MARGIN)
    assert rate * logic.DRIFT_SPAN == pytest.approx(params["tune_1"] * travel)
    params["classc_shift"] = -0.003
    assert logic.drift_rate(params) == pytest.approx(-rate)


@pytest.mark.parametrize("sign", [1, -1])
def test_outward_side_follows_the_shift(sign):
    params = model.design_params()
    params["classc_shift"] = sign * 0.005
    side = logic.outward_side(params)
    assert side == ("low" if sign > 0 else "high")
    assert logic.travel(params, side) > 0 > logic.travel(params, "high" if side == "low" else "low")


def test_class_c_case_starts_within_half_the_travel():
    params = model.design_params()
    params["classc_shift"] = 0.001
    case_params, _, _ = logic.class_c_case(params)
    side = logic.outward_side(params)
    chosen = case_params["f_band6"] if side == "low" else case_params["f_band0"]
    start = abs(logic.lock_point(params, chosen, "boost"))
    run = abs(logic.lock_point(params, chosen, "run"))
    assert logic.inner_half(params) - start == pytest.approx(0.5 * logic.travel(params, side), rel=1e-6)
    assert run > logic.inner_half(params)
