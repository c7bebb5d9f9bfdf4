from pathlib import Path

import pytest

from komtra.netlist import NetlistError, merge_parallel, parse_netlist, read_netlist

CASES = Path(__file__).parent / "cases" / "netlist"


@pytest.fixture(scope="module")
def cells():
    return read_netlist(CASES / "cells.spice")


# subcircuits and their ports

def test_subcircuit_ports_and_parameters(cells):
    inverter = cells.subcircuit("inverter")
    assert inverter.ports == ["a", "y", "vdd", "vss"]
    assert inverter.parameters == {"wn": "1", "wp": "2"}
    assert cells.subcircuit("BUFFER").ports == ["in", "out", "vdd", "vss"]
    assert [block.name for block in cells.blocks] == ["inverter", "buffer"]


def test_missing_subcircuit_is_an_error(cells):
    with pytest.raises(NetlistError, match="no .subckt vco_core"):
        cells.subcircuit("vco_core")
    assert not cells.has("vco_core")
    assert cells.has("inverter")


# instances

def test_instance_nodes_model_and_parameters(cells):
    pull_down = cells.subcircuit("inverter").instance("xn")
    assert pull_down.name == "XN"
    assert pull_down.kind == "x"
    assert pull_down.nodes == ["y", "a", "vss", "vss"]
    assert pull_down.model == "sky130_fd_pr__nfet_01v8"
    assert pull_down.parameters == {"w": "{wn}", "l": "{lmin}"}

    first = cells.subcircuit("buffer").instance("X1")
    assert first.nodes == ["in", "mid", "vdd", "vss"]
    assert first.model == "inverter"
    assert first.parameters == {"wn": "0.5", "wp": "1"}

    load = cells.subcircuit("inverter").instance("cload")
    assert load.nodes == ["y", "vss"] and load.model is None and load.values == ["2f"]
    source = cells.instances[1]
    assert source.nodes == ["in", "0"] and source.values == ["pwl(0 0 1n 1.8)"]


def test_continuation_lines_are_joined_and_comments_dropped(cells):
    inverter = cells.subcircuit("inverter")
    pull_up = inverter.instance("xp")
    assert pull_up.parameters == {"w": "{wp * 2}", "l": "{lmin}", "nf": "1"}
    assert pull_up.line == "XP y a vdd vdd sky130_fd_pr__pfet_01v8 w = {wp * 2} l={lmin} nf=1"
    assert inverter.lines[pull_up.position] == pull_up.line
    assert inverter.instance("xn").line.endswith("l={lmin}")
    assert inverter.lines[0] == ".subckt inverter a y vdd vss params: wn=1 wp=2"
    assert inverter.lines[-1] == ".ends inverter"
    assert len(inverter.lines) == 5


def test_instance_lookup_refuses_a_missing_or_repeated_name(cells):
    with pytest.raises(NetlistError, match="0 instances named xq"):
        cells.subcircuit("inverter").instance("xq")
    text = (CASES / "cells.spice").read_text().replace("X2 mid", "X1 mid")
    with pytest.raises(NetlistError, match="2 instances named x1"):
        parse_netlist(text).subcircuit("buffer").instance("x1")


BIAS = """* bias cell
.subckt bias en vb_run vdd vss
XMrr vb_run pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 $ one unit
XMrep vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 $ sky130_fd_pr__nfet_g5v0d10v5 once
.ends bias
.subckt other a vss
XMrep a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends other
"""


def test_instance_model_by_cell():
    cells = parse_netlist(BIAS)
    assert cells.subcircuit("bias").instance("xmrep").model == "sky130_fd_pr__nfet_01v8"
    assert cells.subcircuit("other").instance("XMrep").model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert cells.subcircuit("bias").instance("xmrep").parameters["ad"] == "14.5"


def test_xspice_vectors_are_split_into_nodes():
    detector = read_netlist(CASES / "behavioural.spice").subcircuit("pfd")
    assert detector.instance("aadc").nodes == ["ref", "fb", "refd", "fbd"]
    assert detector.instance("aup").nodes == ["high", "refd", "rst", "upd"]
    assert detector.instance("adac").model == "beh_dac"
    assert detector.inner_nodes() == ["dnd", "fbd", "high", "refd", "rst", "upd"]


# what the benches read

def test_inner_and_top_level_nodes(cells):
    assert cells.subcircuit("buffer").inner_nodes() == ["mid"]
    assert cells.subcircuit("inverter").inner_nodes() == []
    assert cells.nodes() == {"vdd", "0", "in", "out"}
    assert cells.cards == [".param lmin=0.15"]
    lpf = parse_netlist(".subckt lpf vctrl vss\nxr vctrl c1top vss sky130_fd_pr__res_high_po w=1 l=10\n"
                        "xc1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends lpf\n")
    assert lpf.subcircuit("lpf").inner_nodes() == ["c1top"]


def test_text_without_subcircuits(cells):
    text = cells.without(["inverter", "coil"])
    assert ".subckt inverter" not in text and "+ nf=1" not in text and "Cload" not in text
    assert text.startswith("* Two cells and a top level")
    assert "X1 in mid vdd vss inverter wn=0.5 wp=1" in text
    assert parse_netlist(text).nodes() == cells.nodes()
    assert cells.without([]) == cells.text


# broken or cut-off netlists

@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index(".ends buffer")], "ends inside .subckt buffer"),
    (lambda text: text.replace("R1 out vss 1meg", "R1 out"), "element line 'R1 out' is incomplete"),
    (lambda text: text.replace(".subckt buffer in out vdd vss\n", ""), ".ends without .subckt"),
    (lambda text: text.replace(".ends inverter\n", ""), ".subckt inside .subckt inverter"),
    (lambda text: "+ w=1\n" + text, "starts with a continuation"),
    (lambda text: text + "+", "bare continuation"),
    (lambda text: text + ".control\ntran 1n 10n\n", "ends inside .control"),
    (lambda text: " \n\n", "is empty"),
])
def test_broken_netlists_are_refused(edit, message):
    text = edit((CASES / "cells.spice").read_text())
    with pytest.raises(NetlistError, match=message):
        parse_netlist(text)


def test_control_block_is_skipped():
    text = (CASES / "cells.spice").read_text() + ".control\ntran 1n 10n\nwrdata out.txt v(out)\n.endc\n.end\n"
    cells = parse_netlist(text)
    assert cells.cards == [".param lmin=0.15", ".control", ".endc", ".end"]
    assert len(cells.instances) == 3


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        read_netlist(tmp_path / "absent.spice")


# parallel fingers

FINGERS = """\
.subckt pair a b g vss
X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X4 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15 m=2
X5 a
+ g vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X6 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.15
C1 a vss 1f
C2 a vss 1f
.ends pair
"""


def test_parallel_fingers_merge_either_way_round():
    text, merged = merge_parallel(FINGERS)
    assert merged == 2
    pair = parse_netlist(text).subcircuit("pair")
    first = pair.instance("X1")
    assert first.parameters["m"] == "3" and first.parameters["mult"] == "3"
    assert [node.lower() for node in first.nodes] == ["a", "g", "vss", "vss"]
    assert first.parameters["ad"] == "0.725" and first.parameters["ps"] == "5.29"


def test_fingers_that_differ_stay_apart():
    text, _ = merge_parallel(FINGERS)
    pair = parse_netlist(text).subcircuit("pair")
    assert [item.name for item in pair.instances] == ["X1", "X3", "X4", "X6", "C1", "C2"]
    assert "m" not in pair.instance("X3").parameters
    assert pair.instance("X4").parameters["m"] == "2"
    # the drain figures of X6 sit on the other side, so its junction is not the same
    assert "m" not in pair.instance("X6").parameters
