import numpy as np
import pytest

from komtra.ngspice import SimulationError
from komtra.waveform import WaveformError, cycle_frequencies, fundamental, zero_crossings

FREF = 150e6


def uneven_grid(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


# fundamental

def test_fundamental_of_a_known_sine():
    time = np.linspace(0, 10e-9, 1001)
    value = 0.3 * np.cos(2 * np.pi * 1e9 * time - 0.4) + 0.1 * np.cos(2 * np.pi * 3e9 * time) + 1.0
    found = fundamental(time, value, 1e9, 0.0, 10e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found) == pytest.approx(-0.4, abs=1e-9)

    # the phase is read at the window's start
    later = fundamental(time, value, 1e9, 2.25e-9, 7.25e-9)
    assert abs(later) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(later) == pytest.approx(-0.4 + 2 * np.pi * 0.25, abs=1e-9)


def test_fundamental_on_uneven_steps():
    start = 1 / FREF
    time = uneven_grid(3 / FREF, 30000)
    value = 1e-4 + 2e-6 * np.cos(2 * np.pi * FREF * (time - start) - 0.7)
    value += 1e-6 * np.cos(2 * np.pi * 2 * FREF * time)
    found = fundamental(time, value, FREF, start, start + 1 / FREF)
    assert abs(found) == pytest.approx(2e-6, rel=0.002)
    assert np.angle(found) == pytest.approx(-0.7, abs=0.002)
    assert abs(fundamental(time, 2 * value, FREF, start, start + 2 / FREF)) == pytest.approx(4e-6, rel=0.002)


def test_fundamental_of_a_pulse_train():
    # 0.4 mA for 1 ns each period: the fundamental is 2 * Q * f * sinc(f * width)
    time = uneven_grid(4 / FREF, 40000)
    phase = np.mod(time * FREF, 1.0) / FREF
    current = np.where((phase > 1e-9) & (phase < 2e-9), 0.4e-3, 0.0)
    expected = 2 * 0.4e-3 * 1e-9 * FREF * np.sinc(FREF * 1e-9)
    found = fundamental(time, current, FREF, 1 / FREF, 2 / FREF)
    assert abs(found) == pytest.approx(expected, rel=0.01)
    # the pulse centre lies 1.5 ns into the period, so the phase lags by that much
    assert np.angle(found) == pytest.approx(-2 * np.pi * FREF * 1.5e-9, abs=0.02)
    assert fundamental(time, -current, FREF, 1 / FREF, 2 / FREF) == pytest.approx(-found, rel=1e-9)


def test_window_of_part_cycles_is_refused():
    time = np.linspace(0, 10e-9, 2001)
    value = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(WaveformError, match="not a whole number"):
        fundamental(time, value, 1e9, 0.0, 2.5e-9)
    with pytest.raises(WaveformError, match="not a whole number"):
        fundamental(time, value, 1.07e9, 0.0, 3e-9)


def test_frequency_without_a_cycle_in_the_window_is_refused():
    time = np.linspace(0, 10e-9, 2001)
    value = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(WaveformError, match="no whole cycle"):
        fundamental(time, value, 1e8, 0.0, 4e-9)
    with pytest.raises(WaveformError, match="no whole cycle"):
        fundamental(time, value, 1e9, 1e-9, 1.4e-9)


def test_fundamental_refuses_short_or_garbled_records():
    time = np.linspace(0, 1.5 / FREF, 3000)
    value = np.sin(2 * np.pi * FREF * time)
    with pytest.raises(WaveformError, match="outside the record"):
        fundamental(time, value, FREF, 1 / FREF, 2 / FREF)
    with pytest.raises(WaveformError, match="equal"):
        fundamental(time, value[:-1], FREF, 0.0, 1 / FREF)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(WaveformError, match="not finite"):
        fundamental(time, garbled, FREF, 0.0, 1 / FREF)
    with pytest.raises(WaveformError, match="time order"):
        fundamental(time[::-1], value, FREF, 0.0, 1 / FREF)
    with pytest.raises(WaveformError, match="positive"):
        fundamental(time, value, 0.0, 0.0, 1 / FREF)
    # benches that catch a failed simulation catch these too
    assert issubclass(WaveformError, SimulationError)


# cycles

def test_zero_crossings_alternate_in_time_order():
    time = np.linspace(0, 10e-9, 5001)
    times, falling = zero_crossings(time, np.sin(2 * np.pi * 1e9 * time + 0.3))
    assert len(times) == 20
    assert np.all(np.diff(times) > 0)
    assert np.all(falling[1:] != falling[:-1])
    rises = times[~falling]
    assert rises[0] == pytest.approx((1 - 0.3 / (2 * np.pi)) * 1e-9, rel=1e-5)


def test_cycle_frequencies_follow_a_step():
    # 4.8 GHz for 20 ns, then 4.9 GHz, sampled at 50 points a cycle
    time = np.arange(0, 40e-9, 1 / (50 * 4.9e9))
    phase = 2 * np.pi * np.where(time < 20e-9, 4.8e9 * time, 4.8e9 * 20e-9 + 4.9e9 * (time - 20e-9))
    middle, freq = cycle_frequencies(time, np.sin(phase), 16)
    assert np.all(np.diff(middle) > 0)
    assert freq[middle < 15e-9] == pytest.approx(4.8e9, rel=1e-4)
    assert freq[middle > 25e-9] == pytest.approx(4.9e9, rel=1e-4)

    single, each = cycle_frequencies(time, np.sin(phase))
    assert len(single) == len(middle) + 15
    assert np.mean(each[single < 15e-9]) == pytest.approx(4.8e9, rel=1e-4)


def test_cycle_frequencies_refuse_dead_short_or_garbled_records():
    time = np.linspace(0, 1e-9, 200)
    with pytest.raises(WaveformError, match="rising crossings"):
        cycle_frequencies(time, np.sin(2 * np.pi * 4.8e9 * time), 16)
    with pytest.raises(WaveformError, match="rising crossings"):
        cycle_frequencies(time, np.zeros_like(time))
    with pytest.raises(WaveformError, match="time order"):
        cycle_frequencies(time[::-1], np.sin(2 * np.pi * 4.8e9 * time), 1)
    with pytest.raises(WaveformError, match="whole number"):
        cycle_frequencies(time, np.sin(2 * np.pi * 4.8e9 * time), 0)
