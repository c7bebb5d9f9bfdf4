from pathlib import Path

import numpy as np
import pytest

from komtra import ngspice, openloop
from komtra.netlist import NetlistError, parse_netlist, read_netlist
from komtra.openloop import OpenLoopError, Port

CASES = Path(__file__).parent / "cases" / "openloop"
INPUT = Port("p1", "vg")
OUTPUT = Port("p2", "vg")

# tank two-port values, as in its netlist
GM, RIN, RT, CT, LT, CF = 20e-3, 200.0, 200.0, 4e-12, 6.332574e-9, 1e-12
RP = RIN * RT / (RIN + RT)
F0 = 1 / (2 * np.pi * np.sqrt(LT * CT))
Q = 2 * np.pi * F0 * CT * RP


def tank_s(frequency):
    """S-parameters of the tank two-port in 50 ohm, from its admittance matrix."""
    omega = 2 * np.pi * np.asarray(frequency)
    out = []
    for w in np.atleast_1d(omega):
        y = np.array([[1 / RIN + 1j * w * CF, -1j * w * CF],
                      [-GM - 1j * w * CF, 1 / RT + 1j * w * CT + 1 / (1j * w * LT) + 1j * w * CF]])
        unit = np.eye(2)
        out.append((unit - 50 * y) @ np.linalg.inv(unit + 50 * y))
    return np.array(out)


@pytest.fixture(scope="module")
def tank():
    return read_netlist(CASES / "tank_twoport.spice").text


# formula

def test_corrected_gain_matches_loop_admittance():
    rng = np.random.default_rng(7)
    y = rng.normal(size=(2, 2)) * 1e-2 + 1j * rng.normal(size=(2, 2)) * 1e-2
    expected = (y[0, 1] - y[1, 0]) / (y[0, 0] + y[1, 1] + 2 * y[0, 1])
    for z0 in (25.0, 50.0, 75.0):
        s = (np.eye(2) - z0 * y) @ np.linalg.inv(np.eye(2) + z0 * y)
        gain = openloop.corrected_gain(s[0, 0], s[0, 1], s[1, 0], s[1, 1])
        assert gain == pytest.approx(expected, rel=1e-9)


# tank two-port with a known answer

def test_tank_s_parameters_match_analysis(tank, tmp_path):
    frequencies = [0.9e9, 1.0e9, 1.1e9]
    sweep = openloop.measure(tank, INPUT, OUTPUT, frequencies, 2e-3, tmp_path, points=200)
    assert np.abs(sweep.s - tank_s(frequencies)).max() < 2e-3
    assert np.abs(sweep.s[:, 0, 1]).min() > 0.3


def test_tank_gain_frequency_and_q(tank, tmp_path):
    result = openloop.small_signal(tank, INPUT, OUTPUT, np.arange(0.7e9, 1.31e9, 0.05e9),
                                   tmp_path, points=200)
    assert result.gain_db == pytest.approx(20 * np.log10(GM * RP), abs=0.02)
    assert result.frequency == pytest.approx(F0, rel=5e-4)
    assert result.loaded_q == pytest.approx(Q, rel=5e-3)

    # a doubled or sign-swapped S12 must land outside the tolerances above
    fine = result.sweeps[-1]
    for s12 in (2 * fine.s[:, 0, 1], -fine.s[:, 0, 1]):
        wrong = openloop.Sweep(fine.frequency, fine.s.copy(), fine.drive_voltage, fine.incident, 0.0)
        wrong.s[:, 0, 1] = s12
        gain = wrong.gain
        crossing = openloop.zero_phase(wrong.frequency, gain)
        assert crossing.size == 0 or abs(crossing[0] / F0 - 1) > 5e-3 \
            or abs(20 * np.log10(np.abs(gain[2])) - 20 * np.log10(GM * RP)) > 0.05


@pytest.mark.parametrize("low, high, side", [(0.7e9, 0.9e9, "above"), (1.1e9, 1.3e9, "below")])
def test_zero_phase_outside_the_span_fails(tank, tmp_path, low, high, side):
    with pytest.raises(OpenLoopError, match=f"lies {side} the searched span"):
        openloop.small_signal(tank, INPUT, OUTPUT, np.linspace(low, high, 3), tmp_path,
                              points=50, settle_periods=20, measure_periods=4)


def test_reversed_ports_are_refused(tank, tmp_path):
    with pytest.raises(OpenLoopError, match="port 1 must be the loop's input"):
        openloop.small_signal(tank, OUTPUT, INPUT, np.arange(0.7e9, 1.31e9, 0.05e9), tmp_path)


def tanh_limit_amplitude():
    """Amplitude where the describing function of 2 mA tanh(v / 0.1 V) falls to 1 / Rp."""
    theta = (np.arange(4096) + 0.5) / 4096 * 2 * np.pi
    low, high = 0.01, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        current = 2e-3 * np.tanh(middle * np.sin(theta) / 0.1)
        if 2 * np.mean(current * np.sin(theta)) / middle * RP > 1:
            low = middle
        else:
            high = middle
    return low


# injection at the closed loop's operating point

def test_injected_gain_of_the_tank_matches_its_admittance(tank, tmp_path):
    # port 2 carries port 1's current, so V2 / V1 = -(Y11 + Y21) / (Y12 + Y22)
    frequencies = np.array([0.9e9, 1.0e9, 1.1e9])
    run = openloop.inject(tank, INPUT, OUTPUT, frequencies, 2e-3, tmp_path, points=200,
                          settle_periods=40, check_periods=10)
    omega = 2 * np.pi * frequencies
    y11, y12 = 1 / RIN + 1j * omega * CF, -1j * omega * CF
    y21, y22 = -GM - 1j * omega * CF, 1 / RT + 1j * omega * CT + 1 / (1j * omega * LT) + 1j * omega * CF
    expected = -(y11 + y21) / (y12 + y22)
    assert np.abs(run.gain / expected - 1).max() < 2e-3
    assert run.gain[1] == pytest.approx((GM - 1 / RIN) * RT, rel=2e-3)
    assert run.settling < 1e-3


@pytest.mark.parametrize("offset", [0.0, 0.025, -0.05])
def test_injected_level_finds_the_tank_resonance_off_centre(tank, tmp_path, offset):
    # 1 / G is linear in frequency for this tank, so the pair may sit beside f0
    level = openloop.injected_level(tank, INPUT, OUTPUT, F0 * (1 + offset), 2e-3, tmp_path, "level",
                                    0.01, points=200, settle_periods=40, check_periods=10)
    assert level.frequency == pytest.approx(F0, rel=1e-3)
    assert level.gain == pytest.approx((GM - 1 / RIN) * RT, rel=2e-3)


def test_injected_compression_of_tanh(tmp_path):
    # with port 1's 200 ohm carried to port 2, V2 / V1 reaches 1 where the describing
    # function of 2 mA tanh(v / 0.1 V) falls to 1 / Rp, as the corrected gain does
    netlist = read_netlist(CASES / "tanh_twoport.spice").text
    result = openloop.injected_compression(netlist, INPUT, OUTPUT, F0, tmp_path, [0.01, 0.03, 0.1, 0.3],
                                           refinements=3, points=100, settle_periods=40, check_periods=10)
    assert result.port_voltage == pytest.approx(tanh_limit_amplitude(), rel=0.01)
    assert result.frequency == pytest.approx(F0, rel=2e-3)


def test_injected_amplitude_of_the_toy_core_matches_its_transient(tmp_path):
    # The S-parameter compression puts this core at 2.46 V against 1.68 V in its own
    # transient, since the driven device never sees its drain swing.
    text = (CASES / "cross_coupled.spice").read_text()
    supply = """
Vdd vdd 0 1.8
Vbias vbias 0 1.3
Rbias vbias vb_start 1k
X2 tank_p tank_n vdd 0 toy_coil
"""
    closed = text + supply + """X1 tank_p tank_n 0 vb_start 0 0 vdd vdd 0 0 0 0 vdd 0 vco_core
Ikick 0 tank_p PWL(0 0 20p 1m 40p 0)
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n)
tran 2p 60n 0 2p
let half = (v(tank_p) - v(tank_n)) / 2
wrdata closed.txt half
quit
.endc
.end
"""
    ngspice.run(closed, tmp_path, "closed", expect=["closed.txt"])
    columns = ngspice.read_wrdata(tmp_path / "closed.txt", ["half"])
    amplitude, frequency = openloop.steady_amplitude(columns["time"], columns["half"])

    opened = text + openloop.broken_loop(parse_netlist(text)) + supply
    opened += "X1 tank_p tank_n 0 vb_start 0 0 vdd vdd 0 0 0 0 vdd 0 loop_in vco_core_open\n"
    result = openloop.injected_compression(opened, Port("loop_in", "tank_n"), Port("tank_p", "tank_n"),
                                           frequency, tmp_path / "open", [0.1, 0.3, 1.0, 3.0],
                                           points=100, settle_periods=40, check_periods=10)
    assert result.port_voltage / 2 == pytest.approx(amplitude, rel=0.02)
    assert result.frequency == pytest.approx(frequency, rel=5e-3)


def test_injection_reads_and_holds_a_supply_load(tmp_path):
    netlist = read_netlist(CASES / "tanh_twoport_supply.spice").text
    settings = dict(points=100, settle_periods=40, measure_periods=10, check_periods=10)
    bare = openloop.inject(netlist, INPUT, OUTPUT, [F0], 0.05, tmp_path / "bare",
                           load=openloop.Load("sup", ("vsense#branch",)), **settings)
    assert bare.load[0] == pytest.approx(0.25 * bare.drive_voltage[0] ** 2, rel=0.01)
    assert bare.settling > 0.01

    # held at the load it draws, the supply starts where it settles
    held = openloop.inject(netlist, INPUT, OUTPUT, [F0], 0.05, tmp_path / "held",
                           load=openloop.Load("sup", ("vsense#branch",), float(bare.load[0])), **settings)
    assert held.settling < 2e-3
    assert held.load[0] == pytest.approx(bare.load[0], rel=0.01)


def test_injected_compression_refuses_a_drifting_gain(tmp_path):
    netlist = read_netlist(CASES / "tanh_twoport.spice").text
    netlist = netlist.replace("2m * tanh(v(in, ref) / 0.1)", "2m * tanh(v(in, ref) / 0.1) * (1 + time / 1e-8)")
    with pytest.raises(OpenLoopError, match="still moved"):
        openloop.injected_compression(netlist, INPUT, OUTPUT, F0, tmp_path, [0.01, 0.03, 0.1, 0.3, 1.0],
                                      points=50, settle_periods=20, check_periods=10)


def test_injection_refuses_ports_on_two_references(tank, tmp_path):
    with pytest.raises(OpenLoopError, match="same reference"):
        openloop.inject(tank, Port("p1", "0"), OUTPUT, [1e9], 2e-3, tmp_path)


# bad input

def test_truncated_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="truncated"):
        read_netlist(CASES / "tank_twoport_truncated.spice")
    text = (CASES / "tank_twoport_truncated.spice").read_text()
    with pytest.raises(OpenLoopError, match="truncated"):
        openloop.measure(text, INPUT, OUTPUT, [1e9], 2e-3, tmp_path)


def test_unknown_port_node_fails(tank, tmp_path):
    with pytest.raises(OpenLoopError, match="not a top-level node"):
        openloop.measure(tank, Port("p3", "vg"), OUTPUT, [1e9], 2e-3, tmp_path)


# broken loop of the cross-coupled core

def test_broken_loop_rewires_only_xcbn():
    text = (CASES / "cross_coupled.spice").read_text()
    opened = openloop.broken_loop(parse_netlist(text)).splitlines()
    original = openloop.subcircuit(text, "vco_core")
    assert opened[0].split()[1] == "vco_core_open"
    assert opened[0].split()[2:] == original[0].split()[2:] + ["loop_in"]
    assert len(opened) == len(original) and opened[-1] == ".ends vco_core_open"
    changed = [(old, new) for old, new in zip(original[1:-1], opened[1:-1]) if old != new]
    assert changed == [("XCBN tank_p gn toy_block", "XCBN loop_in gn toy_block")]


def test_broken_loop_finds_an_extracted_core_by_nets():
    # devices renamed and split as an extraction writes them, with wiring capacitance
    text = (CASES / "cross_coupled.spice").read_text()
    text = text.replace("XMP tank_p gp vss vss toy_fet", "X7 vss gp tank_p vss toy_fet\nX8 tank_p gp vss vss toy_fet")
    text = text.replace("XCBN tank_p gn toy_block", "X3 gn tank_p toy_block\nX4 tank_p gn toy_block\nC9 tank_p gn 0.2f")
    text = text.replace("CTP tank_p vss 1.85p", "CTP tank_p vss 1.85p\nC10 gn vss 0.3f")
    opened = openloop.broken_loop(parse_netlist(text)).splitlines()
    original = openloop.subcircuit(text, "vco_core")
    changed = [(old, new) for old, new in zip(original[1:-1], opened[1:-1]) if old != new]
    assert changed == [("X3 gn tank_p toy_block", "X3 gn loop_in toy_block"),
                       ("X4 tank_p gn toy_block", "X4 loop_in gn toy_block"),
                       ("C9 tank_p gn 0.2f", "C9 loop_in gn 0.2f")]


@pytest.mark.parametrize("edit, error, message", [
    (lambda text: text.replace("XCBP tank_n gp toy_block\n", ""), OpenLoopError, "no DC block joins tank_n and gp"),
    (lambda text: text.replace("XMN tank_n gn", "XMN tank_p gn"), OpenLoopError,
     "no pair device with gate gn on tank_n"),
    (lambda text: text.replace(".subckt vco_core ", ".subckt vco_other "), NetlistError, "no .subckt vco_core"),
    (lambda text: text[:text.index("RBN gn")], NetlistError, "truncated"),
])
def test_broken_loop_refuses_a_bad_core(edit, error, message):
    text = edit((CASES / "cross_coupled.spice").read_text())
    with pytest.raises(error, match=message):
        openloop.broken_loop(parse_netlist(text))


def test_subcircuit_lines_for_the_regulator_bench():
    text = (CASES / "cross_coupled.spice").read_text()
    lines = openloop.subcircuit(text, "vco_core")
    assert lines[0] == ".subckt vco_core tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss"
    assert lines[1] == "XMP tank_p gp vss vss toy_fet" and lines[-1] == ".ends"
    with pytest.raises(OpenLoopError, match="no .subckt bias"):
        openloop.subcircuit(text, "bias")


def test_cross_coupled_core_opens_and_runs(tmp_path):
    text = (CASES / "cross_coupled.spice").read_text()
    bench = text + openloop.broken_loop(parse_netlist(text)) + """
Vdd vdd 0 1.8
Vbias vbias 0 1.3
Rbias vbias vb_start 1k
X1 tank_p tank_n 0 vb_start 0 0 vdd vdd 0 0 0 0 vdd 0 loop_in vco_core_open
X2 tank_p tank_n vdd 0 toy_coil
"""
    result = openloop.small_signal(bench, Port("loop_in", "tank_n"), Port("tank_p", "tank_n"),
                                   np.arange(4.0e9, 5.61e9, 0.2e9), tmp_path)
    assert 4.6e9 < result.frequency < 5.0e9
    assert result.gain_db > 3
    assert result.forward > 3


# closed-loop amplitude

def test_steady_amplitude_of_known_sine():
    time = np.sort(np.random.default_rng(3).uniform(0, 20e-9, 20000))
    values = 0.5 * np.sin(2 * np.pi * 4.8e9 * time + 0.3) + 0.05 * np.sin(2 * np.pi * 9.6e9 * time) + 1.8
    amplitude, frequency = openloop.steady_amplitude(time, values)
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert frequency == pytest.approx(4.8e9, rel=1e-4)


def test_steady_amplitude_refuses_a_growing_oscillation():
    time = np.linspace(0, 20e-9, 20001)
    values = (0.1 + 0.02e9 * time) * np.sin(2 * np.pi * 4.8e9 * time)
    with pytest.raises(OpenLoopError, match="still moving"):
        openloop.steady_amplitude(time, values)
    with pytest.raises(OpenLoopError, match="crossings"):
        openloop.steady_amplitude(time[:2000], values[:2000], periods=10)


def test_amplitude_drift_of_known_ramps():
    # envelopes moving by 20 mV over the 20 ns span, read at the last window's centre
    time = np.linspace(0, 60e-9, 60001)
    carrier = np.sin(2 * np.pi * 4.8e9 * time)
    centre = 60e-9 - 5 / 4.8e9
    growing = openloop.amplitude_drift(time, (0.5 + 1e6 * time) * carrier, 20e-9)
    assert growing == pytest.approx(0.02 / (0.5 + 1e6 * centre), rel=0.03)
    falling = openloop.amplitude_drift(time, (1.1 - 1e6 * time) * carrier, 20e-9)
    assert falling == pytest.approx(-0.02 / (1.1 - 1e6 * centre), rel=0.03)
    assert abs(openloop.amplitude_drift(time, 0.5 * carrier, 20e-9)) < 1e-4


def test_amplitude_drift_refuses_a_short_or_broken_record():
    time = np.linspace(0, 60e-9, 60001)
    values = 0.5 * np.sin(2 * np.pi * 4.8e9 * time)
    with pytest.raises(OpenLoopError, match="does not hold"):
        openloop.amplitude_drift(time[:10000], values[:10000], 20e-9)
    broken = values.copy()
    broken[500] = np.nan
    with pytest.raises(OpenLoopError, match="non-finite"):
        openloop.amplitude_drift(time, broken, 20e-9)
    with pytest.raises(OpenLoopError, match="equal"):
        openloop.amplitude_drift(time, values[:-1], 20e-9)
