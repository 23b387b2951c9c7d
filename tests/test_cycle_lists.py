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


def test_write_list_judges_every_cell_of_each_value_in_both_halves():
    """The write bench judges, in each write to a word written before, every bit that changes: the
    committed list must give sixteen writes of each value, eight of each in each half, and cover all
    sixteen columns in each half."""
    judged = g.timed_writes(g.cycle_list("write"))
    cells = set()
    for _, row, old, new in judged:
        for j in range(16):
            if (old ^ new) >> j & 1:
                cells.add((row >= 8, j, new >> j & 1))
    for half in (False, True):
        for b in (0, 1):
            assert sum(1 for c in cells if c[0] == half and c[2] == b) == 8
        assert {c[1] for c in cells if c[0] == half} == set(range(16))


def test_timed_writes_known_list(tmp_path, monkeypatch):
    """A first write is not judged (the word's content before it is not known), a rewrite is, with the
    bits that change; an unchanged rewrite judges nothing; the order of the writes is kept."""
    (tmp_path / "w.txt").write_text("idle\nwrite 3 0x00F0\nwrite 9 0x1\nwrite 3 0x0F0F\nwrite 9 0x1\nwrite 9 0x3\n")
    monkeypatch.setattr(g, "CYCLES", str(tmp_path))
    judged = g.timed_writes(g.cycle_list("w"))
    assert judged == [(3, 3, 0x00F0, 0x0F0F), (5, 9, 0x1, 0x3)]
