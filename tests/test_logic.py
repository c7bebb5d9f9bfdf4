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


def lock_offset(params, bank, code, shift):
    """vctrl - vmid at which CODE of BANK reaches the target, found by bisection."""
    low, high = -1.0, 1.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if bank[code] * (1 + shift) * logic.tune(params, middle) < logic.TARGET_HZ:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("shift", [0.0, 0.007])
def test_edge_bank_puts_lock_inside_inner_edge(side, shift):
    params = model.design_params()
    params["tune_2"] = 0.03
    bank = logic.edge_bank(params, side, shift)
    code = 6 if side == "low" else 0
    dv = lock_offset(params, bank, code, shift)
    expected = logic.inner_half(params) - logic.EDGE_MARGIN
    assert dv == pytest.approx(-expected if side == "low" else expected, abs=1e-6)


def test_edge_bank_leaves_one_choice_to_the_search():
    params = model.design_params()
    low = logic.edge_bank(params, "low", 0.0)
    assert low[6] > logic.TARGET_HZ * 1.015 and low[7] == pytest.approx(0.985 * logic.TARGET_HZ)
    assert all(low[code] > low[code + 1] for code in range(15))
    high = logic.edge_bank(params, "high", 0.0)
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
