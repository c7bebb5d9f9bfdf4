from komtra import runcache

CELLS = """\
.subckt divider in out
r1 in out 1k
xload out leg
.ends divider
.subckt leg a
r2 a 0 1k
.ends leg
.subckt spare a
r3 a 0 5k
.ends spare
"""


def deck(cells):
    return f"""* divider
.include {cells}
v1 in 0 1
x1 in out divider
.control
op
print v(out)
wrdata out.txt v(out)
.endc
.end
"""


def test_key_follows_the_cells_the_deck_reaches(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    first = runcache.key(deck(cells))

    cells.write_text(CELLS.replace("r3 a 0 5k", "r3 a 0 6k"))
    assert runcache.key(deck(cells)) == first

    cells.write_text(CELLS.replace("r2 a 0 1k", "r2 a 0 2k"))
    assert runcache.key(deck(cells)) != first


def test_second_run_reads_the_first_back(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    cache = tmp_path / "cache"
    log = runcache.run(deck(cells), tmp_path / "one", "divider", ["out.txt"], cache=cache)
    assert "v(out) = 5" in log
    assert not (tmp_path / "one" / "divider.reused").exists()

    again = runcache.run(deck(cells), tmp_path / "two", "divider", ["out.txt"], cache=cache)
    assert again == log
    assert (tmp_path / "two" / "divider.reused").is_file()
    assert (tmp_path / "two" / "out.txt").read_text() == (tmp_path / "one" / "out.txt").read_text()


def test_a_changed_cell_runs_again(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    cache = tmp_path / "cache"
    runcache.run(deck(cells), tmp_path / "one", "divider", ["out.txt"], cache=cache)
    cells.write_text(CELLS.replace("r2 a 0 1k", "r2 a 0 3k"))
    log = runcache.run(deck(cells), tmp_path / "two", "divider", ["out.txt"], cache=cache)
    assert "v(out) = 7.5" in log
    assert not (tmp_path / "two" / "divider.reused").exists()


def test_key_does_not_follow_where_the_cells_lie(tmp_path):
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "cells.spice").write_text(CELLS)
    assert runcache.key(deck(tmp_path / "one" / "cells.spice")) == runcache.key(deck(tmp_path / "two" / "cells.spice"))


def test_an_entry_without_its_log_runs_again(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    cache = tmp_path / "cache"
    runcache.run(deck(cells), tmp_path / "one", "divider", ["out.txt"], cache=cache)
    (cache / runcache.key(deck(cells)) / "log.txt").unlink()
    log = runcache.run(deck(cells), tmp_path / "two", "divider", ["out.txt"], cache=cache)
    assert "v(out) = 5" in log
    assert not (tmp_path / "two" / "divider.reused").exists()
