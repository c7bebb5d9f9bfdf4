import math

import numpy as np
import pytest

from komtra import ngspice, pump

FREF = 150e6


def uneven_grid(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


# charge per cycle

def test_net_charge_of_a_pulse_and_its_sign():
    time = uneven_grid(10e-9, 4000)
    current = np.where((time > 2e-9) & (time < 3e-9), 0.4e-3, 0.0)
    assert pump.net_charge(time, current, 1e-9, 5e-9) == pytest.approx(0.4e-12, rel=0.01)
    assert pump.net_charge(time, -current, 1e-9, 5e-9) == pytest.approx(-0.4e-12, rel=0.01)
    assert pump.net_charge(time, current, 3.5e-9, 9e-9) == pytest.approx(0.0, abs=1e-18)


def test_net_charge_rejects_bad_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(pump.MeasurementError):
        pump.net_charge(time, np.ones(100), 1e-9, 2e-9)
    with pytest.raises(pump.MeasurementError):
        pump.net_charge(time, np.ones(101), 5e-9, 12e-9)
    garbled = np.ones(101)
    garbled[40] = np.nan
    with pytest.raises(pump.MeasurementError):
        pump.net_charge(time, garbled, 1e-9, 9e-9)


# zero of the charge against offset

@pytest.mark.parametrize("zero", [37e-12, -37e-12, 0.0])
def test_zero_crossing_of_both_signs_in_either_order(zero):
    offsets = np.array([-80e-12, 0.0, 40e-12, 120e-12]) + 3e-12
    charges = 0.4e-3 * (offsets - zero)
    assert pump.zero_crossing(offsets, charges) == pytest.approx(zero, abs=1e-15)
    assert pump.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(zero, abs=1e-15)


def test_zero_crossing_is_not_fooled_by_a_gain_of_two():
    offsets = [0.0, 40e-12]
    assert pump.zero_crossing(offsets, [-4e-15, 12e-15]) == pytest.approx(10e-12)
    assert pump.zero_crossing(offsets, [-8e-15, 8e-15]) == pytest.approx(20e-12)


def test_zero_crossing_needs_a_sign_change_and_clean_input():
    with pytest.raises(pump.MeasurementError):
        pump.zero_crossing([0.0, 40e-12], [1e-15, 5e-15])
    with pytest.raises(pump.MeasurementError):
        pump.zero_crossing([0.0], [1e-15])
    with pytest.raises(pump.MeasurementError):
        pump.zero_crossing([0.0, 40e-12], [1e-15, float("nan")])
    with pytest.raises(pump.MeasurementError):
        pump.zero_crossing([0.0, 0.0], [-1e-15, 1e-15])


def test_next_offset_moves_against_the_charge():
    assert pump.next_offset([0.0], [2e-15], 40e-12, 1e-9) == pytest.approx(-40e-12)
    assert pump.next_offset([0.0], [-2e-15], 40e-12, 1e-9) == pytest.approx(40e-12)
    # bracketed: interpolate
    assert pump.next_offset([0.0, 40e-12], [-2e-15, 14e-15], 40e-12, 1e-9) == pytest.approx(5e-12)
    # not bracketed: extrapolate along the slope, never past the limit
    assert pump.next_offset([0.0, 40e-12], [4e-15, 20e-15], 40e-12, 1e-9) == pytest.approx(-10e-12)
    assert pump.next_offset([0.0, 40e-12], [-162e-15, -154e-15], 40e-12, 3e-9) == pytest.approx(810e-12)
    assert pump.next_offset([0.0, 40e-12], [400e-15, 416e-15], 40e-12, 1e-9) == pytest.approx(-1e-9)


def test_next_offset_keeps_its_own_late_limit():
    # far behind: clipped at the late limit, not at the early one
    assert pump.next_offset([0.0, 40e-12], [-162e-15, -154e-15], 40e-12, 0.5e-9, 3e-9) == pytest.approx(810e-12)
    assert pump.next_offset([0.0, 40e-12], [-162e-15, -154e-15], 40e-12, 3e-9, 0.5e-9) == pytest.approx(0.5e-9)
    # far ahead: the early limit still holds
    assert pump.next_offset([0.0, 40e-12], [400e-15, 416e-15], 40e-12, 1e-9, 3e-9) == pytest.approx(-1e-9)
    with pytest.raises(pump.MeasurementError):
        pump.next_offset([0.0], [2e-15], 40e-12, 1e-9, 0.0)


def test_next_offset_refuses_a_falling_charge():
    with pytest.raises(pump.MeasurementError):
        pump.next_offset([0.0, 40e-12], [4e-15, 2e-15], 40e-12, 1e-9)


# first guess of the balance from two long-pulse cycles

def test_balance_guess_is_the_typical_offset_between_the_two_cycles():
    assert pump.balance_guess(-1e-9, -400e-15, 1e-9, 420e-15, 0.4e-3, 0.4e-3, -10e-12, 1.8e-9) == -10e-12
    assert pump.balance_guess(-1e-9, -420e-15, 1e-9, 0.0, 0.4e-3, 0.4e-3, 5e-12, 1.8e-9) == 5e-12


def test_balance_guess_beyond_either_cycle_follows_that_side_current():
    # feedback far behind: the up pulse alone grows, so half the up current gives twice the distance
    assert pump.balance_guess(-1e-9, -600e-15, 1e-9, -60e-15, 0.15e-3, 0.4e-3, -10e-12, 3e-9) == pytest.approx(1.4e-9)
    assert pump.balance_guess(-1e-9, -600e-15, 1e-9, -60e-15, 0.3e-3, 0.4e-3, -10e-12, 3e-9) == pytest.approx(1.2e-9)
    # feedback far ahead: the dn pulse alone grows
    assert pump.balance_guess(-1e-9, 80e-15, 1e-9, 700e-15, 0.4e-3, 0.2e-3, -10e-12, 3e-9) == pytest.approx(-1.4e-9)
    # never past the limit
    far = pump.balance_guess(-1e-9, -600e-15, 1e-9, -300e-15, 0.15e-3, 0.4e-3, -10e-12, 1.8e-9)
    assert far == pytest.approx(1.8e-9)
    # a late limit of its own lets the guess go further behind than ahead
    far = pump.balance_guess(-1e-9, -600e-15, 1e-9, -300e-15, 0.15e-3, 0.4e-3, -10e-12, 1.8e-9, 3.3e-9)
    assert far == pytest.approx(3e-9)
    early = pump.balance_guess(-1e-9, 900e-15, 1e-9, 1500e-15, 0.4e-3, 0.2e-3, -10e-12, 1.8e-9, 3.3e-9)
    assert early == pytest.approx(-1.8e-9)


def test_balance_guess_rejects_bad_input():
    with pytest.raises(pump.MeasurementError):
        pump.balance_guess(1e-9, -400e-15, -1e-9, 420e-15, 0.4e-3, 0.4e-3, 0.0, 1.8e-9)
    with pytest.raises(pump.MeasurementError):
        pump.balance_guess(0.5e-9, -400e-15, 1e-9, 420e-15, 0.4e-3, 0.4e-3, 0.0, 1.8e-9)
    with pytest.raises(pump.MeasurementError):
        pump.balance_guess(-1e-9, 420e-15, 1e-9, -400e-15, 0.4e-3, 0.4e-3, 0.0, 1.8e-9)
    with pytest.raises(pump.MeasurementError):
        pump.balance_guess(-1e-9, -400e-15, 1e-9, 420e-15, 0.0, 0.4e-3, 0.0, 1.8e-9)
    with pytest.raises(pump.MeasurementError):
        pump.balance_guess(-1e-9, -400e-15, 1e-9, 420e-15, 0.4e-3, 0.4e-3, float("inf"), 1.8e-9)
    with pytest.raises(pump.MeasurementError):
        pump.balance_guess(-1e-9, float("nan"), 1e-9, 420e-15, 0.4e-3, 0.4e-3, 0.0, 1.8e-9)


# spur and oscillator gain

def test_spur_from_gain_and_ripple():
    assert pump.spur_dbc(300e6, 7.943e-3, FREF) == pytest.approx(-42.0, abs=0.01)
    assert pump.spur_dbc(300e6, 2 * 7.943e-3, FREF) == pytest.approx(-42.0 + 20 * math.log10(2), abs=0.01)
    assert pump.spur_dbc(600e6, 7.943e-3, FREF) == pytest.approx(-42.0 + 20 * math.log10(2), abs=0.01)
    for bad in (0.0, -1e-3, float("nan")):
        with pytest.raises(pump.MeasurementError):
            pump.spur_dbc(300e6, bad, FREF)


def trapezoidal_tank_steps(frequency, steps):
    """Zero-crossing frequency of an ideal LC tank integrated by the trapezoidal rule with STEPS."""
    omega = 2 * math.pi * frequency
    system = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    state, samples, time = np.array([1.0, 0.0]), [1.0], [0.0]
    for step in steps:
        update = np.linalg.solve(np.eye(2) - step * system / 2, np.eye(2) + step * system / 2)
        state = update @ state
        samples.append(state[0])
        time.append(time[-1] + step)
    time = np.array(time)
    rises = ngspice.crossings(time, np.array(samples), 0.0, "rise")
    return (len(rises) - 1) / (rises[-1] - rises[0]), time


def trapezoidal_tank(frequency, step, count):
    """Zero-crossing frequency of an ideal LC tank integrated by the trapezoidal rule."""
    return trapezoidal_tank_steps(frequency, [step] * (count - 1))[0]


@pytest.mark.parametrize("per_cycle", [50, 30, 20])
def test_trapezoidal_frequency_recovers_the_tank(per_cycle):
    step = 1 / 4.8e9 / per_cycle
    simulated = trapezoidal_tank(4.8e9, step, 60 * per_cycle)
    assert simulated < 4.8e9 * (1 - 0.3 * (2 * math.pi / per_cycle) ** 2 / 12)
    assert pump.trapezoidal_frequency(simulated, step) == pytest.approx(4.8e9, rel=1e-5)
    assert pump.trapezoidal_frequency(simulated, 2 * step) > 1.002 * pump.trapezoidal_frequency(simulated, step)


def test_effective_step_corrects_a_record_of_uneven_steps():
    largest = 1 / 4.8e9 / 30
    steps = np.tile([largest, 0.9 * largest, largest, 0.95 * largest], 600)
    simulated, time = trapezoidal_tank_steps(4.8e9, steps)
    step = pump.effective_step(time, largest)
    assert 0.9 * largest < step < largest
    assert pump.trapezoidal_frequency(simulated, step) == pytest.approx(4.8e9, rel=2e-5)
    # the largest step alone would over-correct by more than that
    assert pump.trapezoidal_frequency(simulated, largest) > 4.8e9 * (1 + 5e-5)


def test_effective_step_rejects_steps_it_cannot_correct():
    largest = 7e-12
    with pytest.raises(pump.MeasurementError):
        pump.effective_step(np.arange(100) * 1.01 * largest, largest)
    with pytest.raises(pump.MeasurementError):
        pump.effective_step(np.cumsum(np.tile([largest, 0.5 * largest], 50)), largest)
    with pytest.raises(pump.MeasurementError):
        pump.effective_step(np.array([0.0, 1e-12, 1e-12, 2e-12]), largest)


def test_trapezoidal_frequency_rejects_bad_input():
    for frequency, step in ((float("nan"), 7e-12), (4.8e9, 0.0), (-4.8e9, 7e-12), (4.8e9, 1 / 4.8e9 / 3)):
        with pytest.raises(pump.MeasurementError):
            pump.trapezoidal_frequency(frequency, step)


def test_gain_needs_rising_frequency_and_ordered_voltages():
    assert pump.gain(4.785e9, 4.815e9, 0.85, 0.95) == pytest.approx(300e6)
    with pytest.raises(pump.MeasurementError):
        pump.gain(4.815e9, 4.785e9, 0.85, 0.95)
    with pytest.raises(pump.MeasurementError):
        pump.gain(4.785e9, 4.815e9, 0.95, 0.85)
    with pytest.raises(pump.MeasurementError):
        pump.gain(float("nan"), 4.815e9, 0.85, 0.95)


# detector pulses and flag

def test_pulse_widths_and_start():
    time = np.linspace(0, 20e-9, 200001)
    value = np.zeros_like(time)
    for rise in (2e-9, 8e-9, 14e-9):
        value[(time >= rise) & (time < rise + 370e-12)] = 1.8
    widths = pump.pulse_widths(time, value, 0.9)
    assert widths == pytest.approx([370e-12] * 3, abs=0.2e-12)
    assert len(pump.pulse_widths(time, value, 0.9, start=5e-9)) == 2
    with pytest.raises(pump.MeasurementError):
        pump.pulse_widths(time, value[:-1], 0.9)


def test_flag_state():
    assert pump.flag_state([1.8, 1.7, 1.79], 0.9) == 1.0
    assert pump.flag_state([0.0, 0.1], 0.9) == 0.0
    assert pump.flag_state([0.0, 1.8], 0.9) == 0.5
    assert pump.flag_state([1.8, 0.0], 0.9) == 0.5
    with pytest.raises(pump.MeasurementError):
        pump.flag_state([], 0.9)
    with pytest.raises(pump.MeasurementError):
        pump.flag_state([1.8, float("nan")], 0.9)


# enable error and worst point

def test_relative_error_in_both_directions():
    assert pump.relative_error_pct(367.6e-15, 365.2e-15) == pytest.approx(0.657, abs=0.001)
    assert pump.relative_error_pct(0.0, 365.2e-15) == pytest.approx(100.0)
    assert pump.relative_error_pct(2 * 365.2e-15, 365.2e-15) == pytest.approx(100.0)
    assert pump.relative_error_pct(-380e-15, -400e-15) == pytest.approx(5.0)
    with pytest.raises(pump.MeasurementError):
        pump.relative_error_pct(1.0, 0.0)
    with pytest.raises(pump.MeasurementError):
        pump.relative_error_pct(float("nan"), 1.0)


def test_highest_in_either_order():
    assert pump.highest({"low": -61.0, "lock": -70.5, "high": -58.2}) == ("high", -58.2)
    assert pump.highest({"high": -58.2, "lock": -70.5, "low": -61.0}) == ("high", -58.2)
    assert pump.highest({"up": 0.3, "dn": 12.0}) == ("dn", 12.0)
    assert pump.highest({"dn": 12.0, "up": 0.3}) == ("dn", 12.0)
    with pytest.raises(pump.MeasurementError):
        pump.highest({})
    with pytest.raises(pump.MeasurementError):
        pump.highest({"lock": float("nan"), "low": 1.0})
    with pytest.raises(pump.MeasurementError):
        pump.highest({"lock": "3.5"})
