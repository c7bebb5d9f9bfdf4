import numpy as np
import pytest

from komtra import vco
from komtra.netlist import NetlistError, parse_netlist


def test_overlap_of_known_bands():
    # band 1 sits 1.5 units below band 0, each band 5 wide: 70% overlap
    ranges = {0: (10.0, 15.0), 1: (8.5, 13.5), 2: (7.0, 12.0)}
    assert vco.band_overlap_pct(ranges) == pytest.approx(70.0)


def test_overlap_takes_worst_pair_in_either_order():
    wide = {0: (10.0, 15.0), 1: (8.5, 13.5), 2: (5.0, 9.0)}
    assert vco.band_overlap_pct(wide) == pytest.approx(12.5)
    swapped = {0: (9.0, 5.0), 1: (8.5, 13.5), 2: (10.0, 15.0)}
    assert vco.band_overlap_pct(swapped) == pytest.approx(12.5)


def test_overlap_of_a_gap_is_negative():
    assert vco.band_overlap_pct({0: (10.0, 12.0), 1: (7.0, 9.0)}) == pytest.approx(-50.0)


def test_overlap_rejects_missing_code_and_flat_band():
    with pytest.raises(vco.MeasurementError):
        vco.band_overlap_pct({0: (1.0, 2.0), 2: (0.5, 1.5)})
    with pytest.raises(vco.MeasurementError):
        vco.band_overlap_pct({0: (1.0, 2.0), 1: (1.5, 1.5)})


def test_crossing_and_locked_band():
    vctrl = [0.45, 0.9, 1.35]
    curves = {3: (vctrl, [4.60, 4.72, 4.84]), 4: (vctrl, [4.70, 4.80, 4.90]), 5: (vctrl, [4.80, 4.90, 5.0])}
    assert vco.crossing_vctrl(*curves[3], 4.8) == pytest.approx(0.9 + 0.45 * 8 / 12)
    assert vco.locked_band(curves, 4.8, 0.9) == (4, pytest.approx(0.9))
    reordered = {5: curves[5], 3: curves[3]}
    assert vco.locked_band(reordered, 4.8, 0.9)[0] == 3
    assert vco.crossing_vctrl(vctrl, [5.0, 5.1, 5.2], 4.8) is None
    with pytest.raises(vco.MeasurementError):
        vco.locked_band({0: (vctrl, [5.0, 5.1, 5.2])}, 4.8, 0.9)


def test_kvco_of_known_curve():
    # f = 4.8 GHz + 0.3 GHz/V * x + 0.1 GHz/V^2 * x^2 about vmid
    vctrl = 0.9 + 0.1125 * np.arange(-4, 5)
    x = vctrl - 0.9
    gain, spread = vco.kvco(vctrl, 4.8 + 0.3 * x + 0.1 * x * x, 0.9, 0.315)
    assert gain == pytest.approx(0.3)
    # steepest secant reaching the window: x from 0.225 to 0.3375
    assert spread == pytest.approx(100 * 0.1 * (0.225 + 0.3375) / 0.3)
    falling, spread_falling = vco.kvco(vctrl, 4.8 - 0.3 * x - 0.1 * x * x, 0.9, 0.315)
    assert falling == pytest.approx(-0.3)
    assert spread_falling == pytest.approx(spread)


def test_kvco_rejects_short_or_garbled_curves():
    vctrl = 0.9 + 0.1125 * np.arange(-4, 5)
    with pytest.raises(vco.MeasurementError):
        vco.kvco(vctrl[:5], vctrl[:5], 0.9, 0.315)
    with pytest.raises(vco.MeasurementError):
        vco.kvco(vctrl, np.full(9, np.nan), 0.9, 0.315)
    with pytest.raises(vco.MeasurementError):
        vco.kvco(vctrl + 0.05, vctrl, 0.9, 0.315)


def test_single_ended_peak():
    time = np.linspace(0, 1e-9, 1001)
    assert vco.single_ended_peak(1.8 + 0.55 * np.sin(2 * np.pi * 4.8e9 * time)) == pytest.approx(0.55, rel=1e-3)
    with pytest.raises(vco.MeasurementError):
        vco.single_ended_peak([1.0, np.nan, 2.0])


NETLIST = """* two cells
.subckt other a b
XQ a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt core p n g vdd vss
XP p g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XS x_p g x_n vss sky130_fd_pr__nfet_01v8 w=5
+ l=0.15 nf=1
XI y g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ minimum, gate loads only
XC p x_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends core
"""


def test_thin_oxide_devices_of_one_cell():
    devices = vco.thin_oxide_devices(parse_netlist(NETLIST), "core")
    assert devices == [("XS", ("x_p", "g", "x_n", "vss")), ("XI", ("y", "g", "vdd", "vdd"))]


def test_thin_oxide_devices_missing_or_unreadable():
    with pytest.raises(NetlistError):
        vco.thin_oxide_devices(parse_netlist(NETLIST), "nothere")
    without = NETLIST.replace("XQ a b b b sky130_fd_pr__nfet_01v8", "XQ a b b b toy_fet")
    with pytest.raises(vco.MeasurementError, match="no 1.8 V device"):
        vco.thin_oxide_devices(parse_netlist(without), "other")
    cut = NETLIST.replace("x_n vss sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(vco.MeasurementError, match="terminals of XS"):
        vco.thin_oxide_devices(parse_netlist(cut), "core")


def test_supply_power_of_known_current():
    # 24 whole cycles of ripple at 9.6 GHz
    time = np.linspace(0, 2.5e-9, 2400, endpoint=False)
    current = 3e-3 + 1e-3 * np.sin(2 * np.pi * 9.6e9 * time)
    assert vco.supply_power(np.full_like(time, 0.6), current) == pytest.approx(1.8e-3, rel=1e-3)


def test_supply_power_refuses_reversed_or_garbled_current():
    with pytest.raises(vco.MeasurementError):
        vco.supply_power([0.6, 0.6, 0.6], [-3e-3, -3e-3, -3e-3])
    with pytest.raises(vco.MeasurementError):
        vco.supply_power([0.6, 0.6], [3e-3])
    with pytest.raises(vco.MeasurementError):
        vco.supply_power([0.6, np.nan], [3e-3, 3e-3])


def test_keeps_running_by_level_and_trend():
    assert vco.keeps_running(0.60, 0.595, 0.2, 0.02)
    assert not vco.keeps_running(0.60, 0.57, 0.2, 0.02)
    assert not vco.keeps_running(0.15, 0.15, 0.2, 0.02)
    # a swing that grows holds whatever its size
    assert vco.keeps_running(0.30, 0.60, 0.2, 0.02)
    with pytest.raises(vco.MeasurementError):
        vco.keeps_running(0.6, np.nan, 0.2, 0.02)
    with pytest.raises(vco.MeasurementError):
        vco.keeps_running(0.6, 0.6, 0.2, 1.5)
