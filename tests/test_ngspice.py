import os
import re
from pathlib import Path

import numpy as np
import pytest

from komtra import ngspice
from komtra.netlist import merge_parallel
from komtra.ngspice import run


def test_crossings_of_known_sine():
    time = np.linspace(0, 1e-6, 200001)
    value = np.sin(2 * np.pi * 5e6 * time + 0.3)
    rises = ngspice.crossings(time, value, 0.0, "rise")
    falls = ngspice.crossings(time, value, 0.0, "fall")
    assert rises[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * 5e6), abs=1e-12)
    assert falls[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi * 5e6), abs=1e-12)
    assert ngspice.frequency(time, value, 0.0) == pytest.approx(5e6, rel=1e-6)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ngspice.SimulationError):
        ngspice.frequency(time, np.zeros_like(time), 0.5)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1 2\n1 2 3\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(garbled, ["v(a)"])


def test_wrdata_reads_named_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n0 1 2\n1 3 4\n")
    columns = ngspice.read_wrdata(good, ["v(b)"])
    assert list(columns["v(b)"]) == [2, 4]


def test_amplitude_at_follows_a_ramped_sine():
    time = np.linspace(0, 100e-9, 100001)
    envelope = 0.1 + 2e6 * time
    value = 1.8 + envelope * np.sin(2 * np.pi * 1e9 * time)
    assert ngspice.amplitude_at(time, value, 20e-9, 1e-9) == pytest.approx(0.14, abs=2e-3)
    assert ngspice.amplitude_at(time, value, 80e-9, 1e-9) == pytest.approx(0.26, abs=2e-3)
    assert ngspice.amplitude_at(time, -value, 80e-9, 1e-9) == pytest.approx(0.26, abs=2e-3)


def test_amplitude_at_needs_a_full_period():
    time = np.linspace(0, 10e-9, 1001)
    value = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(ngspice.SimulationError):
        ngspice.amplitude_at(time, value, 0.5e-9, 1e-9)
    with pytest.raises(ngspice.SimulationError):
        ngspice.amplitude_at(time, value, 12e-9, 1e-9)
    with pytest.raises(ngspice.SimulationError):
        ngspice.amplitude_at(time[::400], value[::400], 9e-9, 1e-9)


def exponential(final, step, tau, start):
    time = np.linspace(0, 2e-6, 40001)
    value = final + step * np.exp(-np.clip(time - start, 0, None) / tau)
    return time, value


def test_settle_time_of_known_exponentials():
    for step in (-0.9, 0.45):
        time, value = exponential(0.9, step, 50e-9, 0.1e-6)
        expected = 50e-9 * np.log(abs(step) / 0.009)
        assert ngspice.settle_time(time, value, 0.1e-6) == pytest.approx(expected, rel=2e-3)
    time, value = exponential(0.9, -0.9, 50e-9, 0.1e-6)
    assert ngspice.settle_time(time, value, 0.1e-6, tolerance=0.001) == pytest.approx(
        50e-9 * np.log(1000), rel=2e-3)


def test_settle_time_takes_the_last_excursion_in_either_order():
    time = np.linspace(0, 2e-6, 20001)
    for first, second in ((0.2, 0.02), (0.02, 0.2)):
        value = np.full_like(time, 0.9)
        value[(time > 0.3e-6) & (time < 0.4e-6)] += first
        value[(time > 0.6e-6) & (time < 0.7e-6)] -= second
        assert ngspice.settle_time(time, value, 0.1e-6) == pytest.approx(0.6e-6, abs=2e-10)


def test_settle_time_already_settled():
    time = np.linspace(0, 1e-6, 101)
    assert ngspice.settle_time(time, np.full_like(time, 0.5), 0.2e-6) == 0.0


def test_settle_time_refuses_bad_records():
    time, value = exponential(0.9, -0.9, 50e-9, 0.1e-6)
    with pytest.raises(ngspice.SimulationError):
        ngspice.settle_time(time, value[:-1], 0.1e-6)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ngspice.SimulationError):
        ngspice.settle_time(time, broken, 0.1e-6)
    with pytest.raises(ngspice.SimulationError):
        ngspice.settle_time(time, value, 3e-6)
    with pytest.raises(ngspice.SimulationError):
        ngspice.settle_time(time, np.zeros_like(time), 0.1e-6)
    slow_time, slow_value = exponential(0.9, -0.9, 1e-6, 0.1e-6)
    with pytest.raises(ngspice.SimulationError):
        ngspice.settle_time(slow_time, slow_value, 0.1e-6)


def square(duty, period=1e-9, cycles=10, points=200):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period + 0.25) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_duty_cycle_of_known_squares():
    for duty in (0.3, 0.62):
        time, value = square(duty)
        assert ngspice.duty_cycle(time, value, 0.9) == pytest.approx(duty, abs=0.01)
        assert ngspice.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(1 - duty, abs=0.01)


def test_duty_cycle_refuses_too_few_edges_or_garbled_records():
    time, value = square(0.4)
    with pytest.raises(ngspice.SimulationError):
        ngspice.duty_cycle(time, value, 0.9, start=9.0e-9)
    with pytest.raises(ngspice.SimulationError):
        ngspice.duty_cycle(time, value[:-1], 0.9)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(ngspice.SimulationError):
        ngspice.duty_cycle(time, broken, 0.9)


def test_cycle_counts_of_a_divider_that_drops_an_edge():
    edges = np.array([0.0, 32.0, 64.0, 97.0, 129.0]) / 4.8e9
    counts = ngspice.cycle_counts(edges, 4.8e9)
    assert counts == pytest.approx([32, 32, 33, 32])
    assert ngspice.cycle_counts(edges, 2.4e9) == pytest.approx([16, 16, 16.5, 16])


def test_cycle_counts_refuses_garbled_edges():
    with pytest.raises(ngspice.SimulationError):
        ngspice.cycle_counts([0.0, 2e-9, 1e-9], 1e9)
    with pytest.raises(ngspice.SimulationError):
        ngspice.cycle_counts([0.0, np.nan], 1e9)
    with pytest.raises(ngspice.SimulationError):
        ngspice.cycle_counts([0.0, 1e-9], 0.0)


def test_passing_span_in_either_order():
    frequencies = [4.0, 4.2, 4.4, 4.6]
    results = [True, True, False, True]
    assert ngspice.passing_span(frequencies, results) == (4.0, 4.2)
    assert ngspice.passing_span(frequencies[::-1], results[::-1]) == (4.0, 4.2)
    assert ngspice.passing_span([4.6, 4.0], [True, False]) == (4.6, None)
    assert ngspice.passing_span([4.0, 4.6], [True, True]) == (4.0, 4.6)
    assert ngspice.passing_span([4.0, 4.0], [False, False]) == (None, None)


def test_passing_span_needs_every_entry_of_a_value():
    assert ngspice.passing_span([4.0, 4.8, 4.8, 5.6], [True, True, False, True]) == (4.0, 4.0)
    assert ngspice.passing_span([4.8, 4.0, 5.6, 4.8], [False, True, True, True]) == (4.0, 4.0)


def test_passing_span_refuses_garbled_lists():
    with pytest.raises(ngspice.SimulationError):
        ngspice.passing_span([4.0, 4.2], [True])
    with pytest.raises(ngspice.SimulationError):
        ngspice.passing_span([], [])
    with pytest.raises(ngspice.SimulationError):
        ngspice.passing_span([4.0, 4.2], [1, 0])


def test_flag_edges_orders_edges_and_counts_runts():
    time = np.linspace(0, 100e-9, 10001)
    flag = np.where((time > 20e-9) & (time < 60e-9), 1.8, 0.0)
    edges, most = ngspice.flag_edges(time, flag, 1.8, 0, 100e-9)
    assert [kind for _, kind in edges] == ["rise", "fall"]
    assert edges[0][0] == pytest.approx(20e-9, abs=0.02e-9)
    assert edges[1][0] == pytest.approx(60e-9, abs=0.02e-9)
    assert most == 2

    inverted, most = ngspice.flag_edges(time, 1.8 - flag, 1.8, 0, 100e-9)
    assert [kind for _, kind in inverted] == ["fall", "rise"]

    runt = flag + np.where((time > 80e-9) & (time < 82e-9), 0.5, 0.0)
    edges, most = ngspice.flag_edges(time, runt, 1.8, 0, 100e-9)
    assert len(edges) == 2 and most == 4

    edges, most = ngspice.flag_edges(time, flag, 1.8, 30e-9, 50e-9)
    assert edges == [] and most == 0


def test_flag_edges_rejects_garbled_input():
    with pytest.raises(ngspice.SimulationError):
        ngspice.flag_edges([0.0, 1.0, 2.0], [0.0, 1.8], 1.8, 0, 2)
    with pytest.raises(ngspice.SimulationError):
        ngspice.flag_edges([0.0], [0.0], 1.8, 0, 1)


# merged fingers on the kit's own devices

FINGER_CELL = """\
.subckt fingers d g s
X1 d g s s sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 s g d s sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 d g s s sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 d g s s sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1.45 ps=10.58 w=5 l=0.15
.ends fingers
"""


def kit_deck(cells):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return f"""* fingers
.lib {library} tt
{cells}
vd d 0 dc 1.0 ac 1
vg g 0 0.8
x1 d g 0 fingers
.control
op
print i(vd)
ac lin 1 1e9 1e9
print imag(i(vd))
.endc
.end
"""


def test_merged_fingers_draw_the_same_current_and_charge(tmp_path):
    merged, count = merge_parallel(FINGER_CELL)
    assert count == 2
    values = []
    for name, cells in (("apart", FINGER_CELL), ("merged", merged)):
        log = run(kit_deck(cells), tmp_path, name)
        current = re.search(r"^i\(vd\)\s*=\s*(\S+)", log, re.MULTILINE)
        charge = re.search(r"^imag\(i\(vd\)\)\s*=\s*(\S+)", log, re.MULTILINE)
        assert current and charge, log[-2000:]
        values.append((float(current.group(1)), float(charge.group(1))))
    (current, charge), (merged_current, merged_charge) = values
    assert merged_current == pytest.approx(current, rel=1e-6)
    assert merged_charge == pytest.approx(charge, rel=1e-6)
