import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import deckcache  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import fakespice  # noqa: E402

CELLS = """* cells
.param wire=1f
.subckt inner a b
R1 a b 1k
.ends
.subckt outer a b
Xin a b inner
.ends
.subckt unused a b
R1 a b 2k
.ends
"""

# A stand-in ngspice that writes its wrdata file and counts its runs.
FAKE = """#!/usr/bin/env python3
import os, re, sys
deck = open(sys.argv[-1]).read()
with open(os.path.join(os.path.dirname(sys.argv[-1]), "..", "runs"), "a") as runs:
    runs.write("run\\n")
target = re.search(r"^wrdata (\\S+)", deck, re.M).group(1)
open(target, "w").write("time v(a)\\n0 1\\n")
if "stop_here" in deck:
    print("Error: deliberate")
    sys.exit(1)
print("blocks_done = 1")
"""


def deck(folder, cells_path, cell="outer", output="out.txt"):
    return (f"* test deck\n.include {cells_path}\nX1 a 0 {cell}\nV1 a 0 1\n"
            f".control\nop\nwrdata {output} v(a)\n.endc\n.end\n")


def make_cells(tmp_path, text=CELLS, name="cells.sp"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def key(tmp_path, text=CELLS, cell="outer", folder="run1"):
    run = tmp_path / folder
    run.mkdir(exist_ok=True)
    cells = make_cells(tmp_path, text, f"cells_{folder}.sp")
    return deckcache.deck_key(deck(str(run), cells, cell), str(run), tools="t")


def test_lines_join_continuations_and_drop_comments():
    assert deckcache.logical_lines("* c\nR1 a b\n+ 1k\n\n  X2 a b c\n") == ["R1 a b 1k", "X2 a b c"]
    with pytest.raises(deckcache.CacheError):
        deckcache.logical_lines("+ 1k\n")


def test_instance_cell_skips_parameters():
    assert deckcache.instance_cell("Xa n1 n2 Outer w={2*a + 1} l=3") == "outer"
    assert deckcache.instance_cell("Xa n1 n2 cell params: w=1") == "cell"
    with pytest.raises(deckcache.CacheError):
        deckcache.instance_cell("Xa")


def test_key_follows_reached_cells_only(tmp_path):
    base = key(tmp_path, folder="a")
    assert key(tmp_path, folder="b") == base
    assert key(tmp_path, CELLS.replace("2k", "3k"), folder="c") == base
    assert key(tmp_path, CELLS.replace("1k", "5k"), folder="d") != base
    assert key(tmp_path, CELLS.replace("wire=1f", "wire=2f"), folder="e") != base
    assert key(tmp_path, cell="unused", folder="f") != base


def test_key_rejects_broken_netlists(tmp_path):
    with pytest.raises(deckcache.CacheError):
        key(tmp_path, CELLS.replace(".ends\n.subckt unused", ".subckt unused"), folder="g")
    run = tmp_path / "h"
    run.mkdir()
    with pytest.raises(deckcache.CacheError):
        deckcache.deck_key(deck(str(run), str(tmp_path / "missing.sp")), str(run), tools="t")


def test_run_keeps_results_and_never_failures(tmp_path, monkeypatch):
    fakespice.install(tmp_path, monkeypatch, FAKE)
    monkeypatch.setattr(deckcache, "ROOT", str(tmp_path / "cache"))
    monkeypatch.setattr(deckcache, "_tools", lambda: "t")
    cells = make_cells(tmp_path)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()

    figures, _, _, key_one = deckcache.run(str(first), "d", deck(str(first), cells), ["blocks_done"])
    figures_two, _, seconds, key_two = deckcache.run(str(second), "d", deck(str(second), cells),
                                                     ["blocks_done"])
    assert key_one == key_two and seconds == 0.0 and figures == figures_two
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()
    assert (tmp_path / "runs").read_text().count("run") == 1

    failing = deck(str(first), cells).replace("V1 a 0 1", "V1 a 0 1\nV2 stop_here 0 1")
    for _ in range(2):
        with pytest.raises(deckcache.spice.SimulationError):
            deckcache.run(str(first), "f", failing)
    assert (tmp_path / "runs").read_text().count("run") == 3
