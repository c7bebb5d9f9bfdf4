import math

import numpy as np
import pytest

from komtra import model
from komtra.waveform import cycle_frequencies


# second-order loop with a known answer

def second_order(icp, kvco, r, c1, divide=32):
    """Crossover, phase margin and -3 dB bandwidth (Hz) of K (1 + s tau) / s^2 in closed form."""
    k = icp * kvco / (divide * c1)
    tau = r * c1
    crossover = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    margin = math.degrees(math.atan(crossover * tau))
    natural = math.sqrt(k)
    zeta = tau * natural / 2
    a = 1 + 2 * zeta * zeta
    bandwidth = natural * math.sqrt(a + math.sqrt(a * a + 1))
    return crossover / (2 * math.pi), margin, bandwidth / (2 * math.pi)


def response(icp, kvco, r=5.3e3, c1=45e-12, c2=0.0, delay=0.0, pole_tau=0.0, zero_tau=0.0):
    return model.loop_response(
        lambda f: model.open_loop_gain(f, icp, kvco, r, c1, c2, pole_tau, zero_tau, delay))


def test_second_order_loop_matches_closed_form():
    crossover, margin, bandwidth = second_order(0.4e-3, 300e6, 5.3e3, 45e-12)
    found_bandwidth, found_margin, found_crossover = response(0.4e-3, 300e6)
    assert found_crossover == pytest.approx(crossover, rel=1e-3)
    assert found_margin == pytest.approx(margin, abs=0.05)
    assert found_bandwidth == pytest.approx(bandwidth, rel=1e-3)


@pytest.mark.parametrize("icp, kvco", [(0.8e-3, 300e6), (0.4e-3, 600e6), (0.2e-3, 300e6), (0.4e-3, 150e6)])
def test_a_factor_of_two_in_icp_or_kvco_moves_the_answer(icp, kvco):
    nominal = response(0.4e-3, 300e6)
    moved = response(icp, kvco)
    crossover, margin, bandwidth = second_order(icp, kvco, 5.3e3, 45e-12)
    assert moved[0] == pytest.approx(bandwidth, rel=1e-3)
    assert abs(moved[0] / nominal[0] - 1) > 0.3
    assert abs(moved[1] - nominal[1]) > 3


def test_sampling_delay_costs_its_phase_at_crossover():
    bandwidth, margin, crossover = response(0.4e-3, 300e6)
    delay = 0.5 / 150e6
    _, delayed, same_crossover = response(0.4e-3, 300e6, delay=delay)
    assert same_crossover == pytest.approx(crossover, rel=1e-4)
    assert delayed == pytest.approx(margin - math.degrees(2 * math.pi * crossover * delay), abs=0.05)


def test_varactor_lag_costs_phase():
    _, plain, _ = response(0.4e-3, 300e6, c2=2.4e-12)
    _, lagged, _ = response(0.4e-3, 300e6, c2=2.4e-12, pole_tau=20e-9, zero_tau=5e-9)
    assert plain - lagged > 5


def test_design_values_give_the_planned_loop():
    point = model.loop_point(model.design_params(), 6, 0.9)
    assert point["bandwidth_hz"] == pytest.approx(4.96e6, rel=0.02)
    assert point["phase_margin_deg"] == pytest.approx(59.7, abs=0.5)


# worst of three

@pytest.mark.parametrize("values, worst", [
    ([4.5e6, 5.8e6, 5.0e6], 5.8e6),
    ([5.0e6, 4.1e6, 5.85e6], 4.1e6),
    ([3.9e6, 5.0e6, 6.05e6], 3.9e6),
    ([6.3e6, 5.0e6, 3.8e6], 6.3e6),
])
def test_worst_bandwidth_in_both_orders(values, worst):
    assert model.worst_bandwidth(values) == worst
    assert model.worst_bandwidth(values[::-1]) == worst


def test_worst_margin_in_both_orders():
    assert model.worst_margin([62.0, 57.5, 60.0]) == 57.5
    assert model.worst_margin([60.0, 57.5, 62.0]) == 57.5
    with pytest.raises(model.ModelError):
        model.worst_margin([60.0, float("nan")])
    with pytest.raises(model.ModelError):
        model.worst_bandwidth([])


# model against deck

def decay(edges, start, step, tau):
    return step * np.exp(-(edges - start) / tau)


def test_step_error_of_a_known_gap():
    period = 1 / 150e6
    deck_edges = 40e-9 + period * np.arange(150)
    deck = decay(deck_edges, 40e-9, -0.4e-9, 100e-9)
    model_edges = deck_edges + period / 2
    trajectory = decay(model_edges, 40e-9, -0.4e-9, 100e-9)
    exact = model.step_error_pct(model_edges, trajectory, deck_edges, deck, -0.4e-9)
    assert exact < 2.0

    gapped = trajectory.copy()
    gapped[60:] += 40e-12
    assert model.step_error_pct(model_edges, gapped, deck_edges, deck, -0.4e-9) == pytest.approx(10.0, abs=0.2)
    assert model.step_error_pct(model_edges, gapped, deck_edges, deck, 0.4e-9) == pytest.approx(10.0, abs=0.2)


def test_step_error_of_a_mirrored_response_is_large():
    edges = 40e-9 + np.arange(100) / 150e6
    deck = decay(edges, 40e-9, -0.4e-9, 100e-9)
    assert model.step_error_pct(edges, -deck, edges, deck, -0.4e-9) == pytest.approx(200.0)


def test_step_error_refuses_bad_input():
    edges = np.arange(10) * 1e-9
    offsets = np.zeros(10)
    with pytest.raises(model.ModelError):
        model.step_error_pct(edges, offsets[:5], edges, offsets, 1e-9)
    with pytest.raises(model.ModelError):
        model.step_error_pct(edges, offsets, edges + 1e-6, offsets, 1e-9)
    with pytest.raises(model.ModelError):
        model.step_error_pct(edges, offsets, edges, offsets, 0.0)
    garbled = offsets.copy()
    garbled[3] = np.nan
    with pytest.raises(model.ModelError):
        model.step_error_pct(edges, garbled, edges, offsets, 1e-9)


# settling

def test_settle_time_finds_the_last_edge_outside():
    edges = np.arange(700) / 150e6
    offsets = np.where(edges < 1.5e-6, 100e-12, 10e-12)
    offsets[300] = -30e-12
    settled = model.settle_time(edges, offsets, 0.0)
    assert settled == pytest.approx(edges[301])


def test_settle_time_of_a_record_that_never_settles():
    edges = np.arange(600) / 150e6
    assert model.settle_time(edges, np.full(600, 30e-12), 0.0) is None
    assert model.settle_time(edges, np.where(edges < 3.5e-6, 30e-12, 0.0), 0.0) is None


# parameters and records

def test_parameters_must_be_complete():
    params = model.design_params()
    del params["lpf_c1"]
    with pytest.raises(model.ModelError):
        model.plusargs(params)
    params = model.design_params()
    params["icp_up"] = float("nan")
    with pytest.raises(model.ModelError):
        model.check_params(params)
    with pytest.raises(model.ModelError):
        model.plusargs(model.design_params(), {"no_such_knob": 1})


def test_spread_sets_reach_both_sides_of_the_design():
    design = model.design_params()
    slow, fast = model.spread_params()
    assert slow["f_band15"] < design["f_band15"] < fast["f_band15"]
    assert slow["icp_up"] < design["icp_up"] < fast["icp_up"]
    for params in (slow, fast):
        model.check_params(params)


def test_garbled_event_line_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("ref 1000.0 0.9\nfb 1200.0\nref 7666.6 zero\n")
    with pytest.raises(model.ModelError):
        model.read_events(path)
    with pytest.raises(model.ModelError):
        model.read_events(tmp_path / "missing.txt")


def test_sweep_file_without_its_column_fails(tmp_path):
    path = tmp_path / "pump_up.txt"
    path.write_text(" v-sweep i(vvctrl)\n 0.0 1e-4\n 0.1 2e-4\n")
    scale, columns = model.read_sweep(path, ["i(vvctrl)"])
    assert list(scale) == [0.0, 0.1]
    with pytest.raises(model.ModelError):
        model.read_sweep(path, ["i(vhold)"])
    path.write_text(" v-sweep i(vvctrl)\n 0.0 1e-4\n 0.1\n")
    with pytest.raises(model.ModelError):
        model.read_sweep(path, ["i(vvctrl)"])


def test_window_frequency_needs_eight_cycles():
    time = np.linspace(0, 10e-9, 2001)
    centres, frequencies = cycle_frequencies(time, np.sin(2 * np.pi * 4.8e9 * time + 0.1))
    assert np.mean(frequencies) == pytest.approx(4.8e9, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.window_frequency(centres, frequencies, 9.5e-9, 10e-9)


def test_fit_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(model.ModelError):
        model.fit(header, tmp_path / "cells.spice", tmp_path / "fit", "tt_027C_1v80", 1.8)


def test_fit_without_the_band_sweep_needs_a_preset_band(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    with pytest.raises(model.ModelError, match="preset band"):
        model.fit(header, cells, tmp_path / "fit", "nokit_corner", 1.8, every_band=False)


def synthetic_tuning(vdd, shift=0.01, fast=5e-9, slow=40e-9, share=0.4, pole=4e-9, zero=2e-9):
    levels, select, stop = model.tuning_plan(vdd)
    time = np.arange(8.5e-9, stop, 1e-9)
    dv = model.varactor_response(time, levels, pole, zero) - vdd / 2
    s = model.settling(time, select, fast, slow, share)
    frequency = 4.8e9 * (1 + shift * s) * (1 + (1 - s) * (0.075 * dv) + s * (0.07 * dv - 0.02 * dv ** 2))
    return {"time": time, "frequency": frequency, "levels": levels, "select": select}


def test_settling_follows_the_select_both_ways():
    select = [(0.0, 1), (20e-9, 0), (220e-9, 1)]
    time = np.array([10e-9, 30e-9, 219e-9, 230e-9])
    s = model.settling(time, select, 10e-9, 100e-9, 0.5)
    assert s[0] == 0.0
    assert s[1] == pytest.approx(0.5 * (1 - math.exp(-1)) + 0.5 * (1 - math.exp(-0.1)))
    top = 0.5 * (1 - math.exp(-19.9)) + 0.5 * (1 - math.exp(-1.99))
    assert s[2] == pytest.approx(top, rel=1e-6)
    back = 0.5 * (1 - math.exp(-20)) * math.exp(-1) + 0.5 * (1 - math.exp(-2)) * math.exp(-0.1)
    assert s[3] == pytest.approx(back, rel=1e-3)


def test_tuning_fit_recovers_a_known_lag_and_curve():
    vdd = 1.8
    fitted = model.fit_tuning(synthetic_tuning(vdd), vdd)
    assert fitted["tune"][0] == pytest.approx(0.07, rel=0.03)
    assert fitted["boost_tune"][0] == pytest.approx(0.075, rel=0.05)
    assert fitted["classc_shift"] == pytest.approx(0.01, rel=0.05)
    # two close time constants trade against each other, so the settling curve is compared
    select = [(0.0, 1), (0.0, 0)]
    after = np.array([2e-9, 5e-9, 20e-9, 60e-9, 150e-9])
    true = model.settling(after, select, 5e-9, 40e-9, 0.4)
    found = model.settling(after, select, fitted["classc_tau"], fitted["classc_slow_tau"],
                           fitted["classc_slow_share"])
    assert np.max(np.abs(found - true)) < 0.03
    assert fitted["varactor_pole_tau"] == pytest.approx(4e-9, rel=0.35)
    assert fitted["residual_pct"] < 0.02


def test_tuning_fit_refuses_a_record_it_cannot_describe():
    vdd = 1.8
    measured = synthetic_tuning(vdd)
    measured["frequency"] = 4.8e9 * (1 + 0.02 * np.sign(np.sin(measured["time"] / 3e-9)))
    with pytest.raises(model.ModelError):
        model.fit_tuning(measured, vdd)


def test_boost_lock_solves_the_boost_curve():
    params = model.design_params()
    params["f_band6"] = 4.8e9 / (1 + 0.06 * -0.1 + 0.02 * 0.01)
    params["boost_tune_1"], params["boost_tune_2"] = 0.06, 0.02
    assert model.boost_lock(params, 6, 0.9) == pytest.approx(0.8, abs=1e-9)
    params["f_band6"] = 4.0e9
    with pytest.raises(model.ModelError):
        model.boost_lock(params, 6, 0.9)


def test_tuning_band_without_a_preset_is_the_nearest_in_either_order():
    frequencies = [4.95e9, 4.83e9, 4.74e9, 4.66e9]
    assert model.tuning_band("no_such_corner", frequencies) == (1, "nearest")
    assert model.tuning_band("no_such_corner", frequencies[::-1]) == (2, "nearest")


# the model itself, in Icarus

def test_model_feedback_period_is_exact(tmp_path):
    params = model.design_params()
    for code in range(16):
        params[f"f_band{code}"] = 4.8e9 * 1.001
    params["classc_shift"] = 0.0
    binary = model.compile_bench(tmp_path, model.BENCHES / "model_step_tb.sv")
    model.run_binary(binary, tmp_path, params, {"vctrl_start": 0.9},
                     {"band": 3, "ref_start": 30e-9, "start_step": 20e-9, "close_at": 1.0, "stop": 200e-9})
    events = model.read_events(tmp_path / "events.txt")
    periods = np.diff(events["fb"][:, 0])[5:]
    assert np.all(np.abs(periods - 32 / (4.8e9 * 1.001)) < 2e-15)


def test_model_closes_a_phase_step(tmp_path):
    edges, offsets = model.phase_step(model.design_params(), tmp_path, 6, 0.885, 0.4e-9, 40e-9, 1.0e-6)
    assert offsets[0] == pytest.approx(-0.4e-9, abs=30e-12)
    assert np.all(np.abs(offsets[-32:]) < 25e-12)
    assert edges[0] > 40e-9


def averaged_loop(params, band, vctrl, first_edge, first_offset, stop, gain=1.0, step=2e-12):
    """Offset against time of the loop with the detector averaged over each reference period."""
    icp = gain * model.pump_current(params, vctrl)
    kvco = model.oscillator_gain(params, band, vctrl)
    r, c1, c2 = params["lpf_r"], params["lpf_c1"], params["lpf_c2"]
    pole, zero = params["varactor_pole_tau"], params["varactor_zero_tau"]
    period = 1 / params["ref_frequency"]
    carrier = params["ref_frequency"] * model.DIVIDE
    offset, node, inner, lagged = first_offset, 0.0, 0.0, 0.0
    times, offsets = [], []
    for k in range(int((stop - first_edge) / step)):
        current = icp * offset / period
        node, inner = (node + (current - (node - inner) / r) / c2 * step,
                       inner + (node - inner) / (r * c1) * step)
        lagged += (node - lagged) / pole * step
        gate = zero / pole * node + (1 - zero / pole) * lagged
        offset -= kvco * gate / carrier * step
        if k % 250 == 0:
            times.append(first_edge + k * step)
            offsets.append(offset)
    return np.array(times), np.array(offsets)


def test_model_step_follows_the_averaged_loop(tmp_path):
    params = model.design_params()
    edges, offsets = model.phase_step(params, tmp_path, 6, 0.885, 0.4e-9, 40e-9, 1.0e-6)
    time, linear = averaged_loop(params, 6, 0.885, edges[0], offsets[0], 1.0e-6)
    gap = np.max(np.abs(np.interp(edges, time, linear) - offsets)) / 0.4e-9
    assert gap < 0.15
    time, doubled = averaged_loop(params, 6, 0.885, edges[0], offsets[0], 1.0e-6, gain=2.0)
    assert np.max(np.abs(np.interp(edges, time, doubled) - offsets)) / 0.4e-9 > 0.2


def test_class_c_settling_moves_the_feedback_with_both_time_constants(tmp_path):
    params = model.design_params()
    params.update(classc_shift=0.01, classc_tau=10e-9, classc_slow_tau=200e-9, classc_slow_share=0.5,
                  tune_1=0.0, boost_tune_1=0.0)
    binary = model.compile_bench(tmp_path, model.BENCHES / "model_step_tb.sv")
    model.run_binary(binary, tmp_path, params, {"vctrl_start": 0.9},
                     {"band": 6, "ref_start": 30e-9, "start_step": 20e-9, "close_at": 1.0, "stop": 500e-9})
    edges = model.read_events(tmp_path / "events.txt")["fb"][:, 0]
    centres = 0.5 * (edges[1:] + edges[:-1])
    frequency = 32 / np.diff(edges)
    start = params["f_band6"]
    for at in (60e-9, 120e-9, 300e-9):
        expected = 1 + 0.01 * (1 - 0.5 * math.exp(-(at - 20e-9) / 10e-9) - 0.5 * math.exp(-(at - 20e-9) / 200e-9))
        assert np.interp(at, centres, frequency) / start == pytest.approx(expected, abs=2e-4)


def test_tuning_fit_recovers_a_dip_after_the_step():
    vdd = 1.8
    measured = synthetic_tuning(vdd, shift=0.007, fast=1e-9, slow=12e-9, share=6.0)
    fitted = model.fit_tuning(measured, vdd)
    assert fitted["classc_shift"] == pytest.approx(0.007, rel=0.05)
    assert fitted["classc_slow_tau"] == pytest.approx(12e-9, rel=0.2)
    assert fitted["classc_slow_share"] == pytest.approx(6.0, rel=0.2)
    assert fitted["tune"][0] == pytest.approx(0.07, rel=0.03)
