import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import em_check  # noqa: E402

SD, GATE = 0.29, 0.15
NETS = ["vss", "tank_p", "vss", "tank_n", "vss"]
SMALL = {"run": {"drain_avg": 0.1, "drain_rms": 0.2, "drain_peak": 0.5, "pin_rms": 1.0, "pin_peak": 1.5}}


def box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*em_check.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))


def cut(cell, layout, name, cx, cy, size):
    box(cell, layout, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def tiny_pair(skip=(), labels=("tank_p", "tank_n", "vss")):
    """A pair of two fingers a side on one diffusion, its stacks, collectors, buses and source strap.

    SKIP names (strip index, layer) cuts that are left out."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    pitch = SD + GATE
    box(cell, layout, "diff", 0, 0, 4 * pitch + SD, 2.0)
    for k in range(4):
        box(cell, layout, "poly", SD + k * pitch, -0.2, SD + k * pitch + GATE, 2.2)

    # one stack a strip: drains reach met4 low, sources high
    for index, net in enumerate(NETS):
        cx = SD / 2 + index * pitch
        level = 0.5 if net.startswith("tank") else 1.5
        for layer, size, ys in (("licon", 0.17, (0.5, 1.5)), ("mcon", 0.17, (0.5, 1.5)),
                                ("via1", 0.15, (0.5, 1.5)), ("via2", 0.2, (level,)), ("via3", 0.2, (level,))):
            if (index, layer) in skip:
                continue
            for cy in ys:
                cut(cell, layout, layer, cx, cy, size)
        for metal, half in (("li", 0.085), ("met1", 0.115), ("met2", 0.14), ("met3", 0.19)):
            box(cell, layout, metal, cx - half, 0.2, cx + half, 1.8)

    # collectors out to each side's bus, and the source strap
    right = 4 * pitch + SD
    for cx, x_far, name in ((SD / 2 + pitch, -2.5, "tank_p"), (SD / 2 + 3 * pitch, right + 2.5, "tank_n")):
        box(cell, layout, "met4", min(cx, x_far), 0.3, max(cx, x_far), 0.7)
        box(cell, layout, "met4", x_far - 1.0, -0.5, x_far + 1.0, 0.9)
        cut(cell, layout, "via4", x_far, 0.2, 0.8)
        box(cell, layout, "met5", x_far - 1.0, -5.0, x_far + 1.0, 0.9)
        if name in labels:
            cell.shapes(layout.layer(72, 5)).insert(db.DText(name, db.DTrans(db.DVector(x_far, -4.0))))
    box(cell, layout, "met4", -0.2, 1.2, right + 0.2, 2.6)
    if "vss" in labels:
        cell.shapes(layout.layer(71, 5)).insert(db.DText("vss", db.DTrans(db.DVector(right / 2, 2.2))))
    return layout


def rows_by_item(rows):
    return {(path, item, kind): (amount, limit, current) for path, item, amount, limit, current, kind in rows}


def test_counts_and_widths():
    rows = rows_by_item(em_check.check(tiny_pair(), SMALL, "pair"))
    assert rows[("tank_p drain strips", "via3, fewest a strip", "avg")][0] == 1
    assert rows[("tank_p drain strips", "mcon, fewest a strip", "avg")][0] == 2
    assert rows[("tank_n pin to drains", "via4", "avg")][0] == 1
    assert rows[("tank_p drain strips", "met1 strip, um", "avg")][0] == pytest.approx(0.23, abs=0.002)
    assert rows[("tank_p pin to drains", "met4, um", "avg")][0] == pytest.approx(0.4, abs=0.002)
    assert rows[("tank_p pin to drains", "met5, um", "rms")][0] == pytest.approx(2.0, abs=0.002)
    # two fingers a side: a drain strip carries its whole device, the axis strip a finger of each
    assert rows[("tank_p drain strips", "via3, fewest a strip", "avg")][2] == pytest.approx(0.1)
    assert rows[("source strips", "via3, fewest a strip", "avg")][2] == pytest.approx(0.1)
    assert rows[("tank_p drain strips", "licon, fewest a strip", "avg")][1] is None


def test_small_currents_pass(capsys):
    rows = em_check.check(tiny_pair(), SMALL, "pair")
    assert em_check.report(rows) == 0
    assert "OVER" not in capsys.readouterr().out


def test_current_over_a_cut_fails(capsys):
    # one via3 at half of 0.48 mA carries 0.24 mA
    heavy = {"boost": dict(SMALL["run"], drain_avg=0.3)}
    rows = em_check.check(tiny_pair(), heavy, "pair")
    assert em_check.report(rows) > 0
    out = capsys.readouterr().out
    assert any("via3" in line and "OVER" in line for line in out.splitlines())


def test_missing_cut_is_a_broken_path():
    # without its via3 the tank_n drain strip is off the bus altogether
    with pytest.raises(em_check.PathError, match="no drain diffusion on tank_n"):
        em_check.check(tiny_pair(skip={(3, "via3")}), SMALL, "pair")


def test_source_strip_off_the_strap_is_a_broken_path():
    with pytest.raises(em_check.PathError, match="no source diffusion|fingers"):
        em_check.check(tiny_pair(skip={(0, "via2"), (2, "via2"), (4, "via2")}), SMALL, "pair")


def test_main_fails_without_a_tank_label(tmp_path):
    path = tmp_path / "pair.gds"
    tiny_pair(labels=("tank_p", "vss")).write(str(path))
    assert em_check.main([str(path), "--cell", "pair"]) == 1


def test_main_fails_on_a_missing_file(tmp_path):
    assert em_check.main([str(tmp_path / "none.gds")]) == 1
