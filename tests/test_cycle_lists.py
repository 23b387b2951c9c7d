"""The benches' cycle lists (tests/cases/cycles) are read by benches/gen/gen_benches.py: each committed
list parses, a read always follows a write of its address, and a garbled line stops the generator."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "gen"))
import gen_benches as g  # noqa: E402

NAMES = ["function", "pattern", "read", "hold", "power", "split", "disturb", "write", "slicerw", "pins"]


@pytest.mark.parametrize("name", NAMES)
def test_committed_lists_parse(name):
    ops = g.cycle_list(name)
    assert ops, name
    written = set()
    for op in ops:
        if op[0] == "w":
            written.add(op[1])
        elif op[0] == "r":
            assert op[1] in written, f"{name}: read of {op[1]} before any write"


def test_function_list_reads_every_word_with_its_own_data():
    seq, reads = g.macro_seq("function", 10e-9)
    assert sorted(a for _, a, _ in reads) == list(range(16))
    assert len({d for _, _, d in reads}) == 16


def test_garbled_line_fails(tmp_path, monkeypatch):
    (tmp_path / "bad.txt").write_text("# a list\nwrite 3\n")
    monkeypatch.setattr(g, "CYCLES", str(tmp_path))
    with pytest.raises(ValueError):
        g.cycle_list("bad")


def test_missing_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(g, "CYCLES", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        g.cycle_list("absent")


def test_slicerw_list_writes_and_reads_both_values_in_both_halves():
    ops = g.cycle_list("slicerw")
    mem, seen = {}, set()
    for op in ops:
        if op[0] == "w":
            mem[op[1]] = op[2]
        elif op[0] == "r":
            seen.add((op[1] >= 8, mem[op[1]]))
    assert seen == {(False, 0), (False, 1), (True, 0), (True, 1)}
