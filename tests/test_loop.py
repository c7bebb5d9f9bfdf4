import numpy as np
import pytest

from komtra import loop

PERIOD = loop.REFERENCE_PERIOD


def edges(count, offset=0.0, start=10e-9):
    return start + PERIOD * np.arange(count) + offset


def test_offsets_sign_follows_feedback_minus_reference():
    ref = edges(40)
    assert loop.edge_offsets(ref, edges(40, 100e-12)) == pytest.approx(np.full(40, 100e-12))
    assert loop.edge_offsets(ref, edges(40, -250e-12)) == pytest.approx(np.full(40, -250e-12))


def test_static_error_is_the_magnitude_of_the_mean():
    ref = edges(64)
    leading = loop.lock_figures(ref, edges(64, -180e-12))
    lagging = loop.lock_figures(ref, edges(64, 90e-12))
    assert leading["locked"] == 1 and lagging["locked"] == 1
    assert leading["static_phase_error_ps"] == pytest.approx(180, abs=1e-6)
    assert lagging["static_phase_error_ps"] == pytest.approx(90, abs=1e-6)


def test_lock_needs_every_offset_within_the_tolerance():
    ref = edges(64)
    fb = edges(64, 20e-12)
    assert loop.lock_figures(ref, fb)["locked"] == 1

    # one late edge 30 ps off the mean breaks the lock in either order of the window
    for index in (-1, -32):
        wobbly = fb.copy()
        wobbly[index] += 30e-12
        assert loop.lock_figures(ref, wobbly)["locked"] == 0

    # an edge outside the last 32 cycles does not count
    early = fb.copy()
    early[0] += 2e-9
    assert loop.lock_figures(ref, early)["locked"] == 1


def test_drifting_phase_is_not_locked():
    ref = edges(64)
    fb = ref + np.linspace(0, 200e-12, 64)
    assert loop.lock_figures(ref, fb)["locked"] == 0


def test_too_few_edges_fail():
    with pytest.raises(loop.LoopError):
        loop.lock_figures(edges(10), edges(10))
    with pytest.raises(loop.LoopError):
        loop.lock_figures(edges(40), [])


def test_lpf_nodes_and_missing_subckt():
    text = ".subckt lpf vctrl vss\nxr vctrl c1top vss sky130_fd_pr__res_high_po w=1 l=10\n" \
           "xc1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends lpf\n"
    assert loop.subckt_nodes(text, "lpf") == ["c1top"]
    with pytest.raises(loop.LoopError):
        loop.subckt_nodes(text.replace(".ends lpf\n", ""), "lpf")
    with pytest.raises(loop.LoopError):
        loop.subckt_nodes(text, "cp")


def test_band_code_bits():
    assert loop.code_bits(8) == [0, 0, 0, 1]
    assert loop.code_bits(5) == [1, 0, 1, 0]
    with pytest.raises(loop.LoopError):
        loop.code_bits(16)
