"""Tests of scripts/pins (hold and set-up at the input pins) and of Seq.change in
benches/gen/gen_benches.py: the input times, the deck's form, and the log reader on known logs
(tests/cases/pins_*.log: a pass, a wrong bit, a garbled word, a stopped run; a missing log)."""
import importlib.machinery
import importlib.util
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches", "gen"))
import gen_benches as g  # noqa: E402


def load_pins():
    path = os.path.join(ROOT, "scripts", "pins")
    loader = importlib.machinery.SourceFileLoader("pins_script", path)
    spec = importlib.util.spec_from_loader("pins_script", loader)
    mod = importlib.util.module_from_spec(spec)
    loader.exec_module(mod)
    return mod


pins = load_pins()
READS = [4, 5, 8, 9, 10, 11, 12]


# ---- Seq.change ----

def test_default_change_is_as_clk_falls():
    seq, _ = g.macro_seq("function", 10e-9)
    assert seq.change is None
    sig = seq.inputs()
    # the first write (cycle 2) takes ME as CLK falls before edge 2: 20 ns - 5 ns
    assert sig["ME"][2][0] == pytest.approx(seq.edge(2) - 5e-9)
    assert "changes as CLK falls, leaving 5.0 ns of set-up" in "".join(g.harness(seq))


def test_change_after_the_edge_before():
    seq, _ = g.macro_seq("pins", 10e-9)
    seq.change = 0.3e-9
    sig = seq.inputs()
    for k in range(1, len(seq.cycles)):
        assert sig["A0"][k][0] == pytest.approx(seq.edge(k - 1) + 0.3e-9)
    assert "(hold 0.300 ns, set-up 9.700 ns)" in "".join(g.harness(seq))


def test_change_outside_the_cycle_fails():
    seq, _ = g.macro_seq("pins", 10e-9)
    seq.change = 10e-9
    with pytest.raises(ValueError):
        seq.inputs()


# ---- the cycle list ----

def test_pins_list_neighbours_differ_in_every_data_bit():
    acc = pins.expected_accesses()
    ks = sorted(acc)
    assert [k for k in ks if acc[k][0] == "read"] == READS
    for k0, k1 in zip(ks, ks[1:]):
        assert acc[k0][2] ^ acc[k1][2] == 0xFFFF, (k0, k1)
    # most consecutive accesses differ in every address bit (and so in A3)
    full = sum(1 for k0, k1 in zip(ks, ks[1:]) if acc[k0][1] ^ acc[k1][1] == 0xF)
    assert full >= 7
    # the list ends with an idle cycle, and at most 14 cycles
    seq, _ = g.macro_seq("pins", 10e-9)
    assert seq.cycles[-1]["me"] == 0 and len(seq.cycles) <= 14


# ---- the deck ----

@pytest.mark.parametrize("kind,off,change", [("hold", 0.05, 0.05e-9), ("setup", 0.4, 9.6e-9)])
def test_deck(kind, off, change):
    d = pins.deck(kind, off)
    seq, _ = g.macro_seq("pins", 10e-9)
    end = seq.edge(len(seq.cycles) - 1)
    assert f".tran 50p {end:.4g} 0 50p\n" in d
    assert g.OPTIONS_MACRO in d
    assert f"each input changes {change * 1e9:.3f} ns after the CLK edge" in d
    assert d.count('echo "errors = $&errors"') == 1
    # a read's D pins carry its word: D0 of read 0 (cycle 4, 0xC35A: bit 0 = 0) after write 15
    # (0x3CA5: bit 0 = 1), so D0 falls where cycle 4's inputs change
    t4 = (seq.edge(3) + change) * 1e9
    src = [l for l in d.splitlines() if l.startswith("Vd0_src")][0]
    assert f"{t4:.3f}n {{vdd}} {t4 + 0.05:.3f}n 0" in src


def test_macro_decks_change_as_a_flip_flop_drives_them():
    # the sign-off macro decks change every input a kit flip-flop's clock-to-Q after the edge and say
    # so in their opening lines; the read deck (tcq) changes them at the stated set-up time
    d = g.function_deck(10e-9, "function", "t")
    head = "".join(d.splitlines(True)[:3])
    assert "each input changes 0.320 ns after the CLK edge" in head and "(hold 0.320 ns, set-up 9.680 ns)" in head
    assert "(hold 0.320 ns, set-up 4.680 ns)" in "".join(g.function_deck(5e-9, "speed200", "t").splitlines(True)[:3])
    for deck in (g.pattern_deck(), g.power_deck(), g.hold_deck()):
        assert "(hold 0.320 ns, set-up 9.680 ns)" in "".join(deck.splitlines(True)[:3])
    r = g.read_deck()
    assert "(hold 8.000 ns, set-up 2.000 ns)" in "".join(r.splitlines(True)[:3])
    seq, _ = g.macro_seq("read", 10e-9)
    seq.change = seq.T - g.SETUP_READ
    sig = seq.inputs()
    assert sig["A0"][5][0] == pytest.approx(seq.edge(5) - 2e-9)


# ---- the log reader ----

def test_pass_log():
    r = pins.parse_log(os.path.join(CASES, "pins_pass.log"), READS)
    assert r["errors"] == 0
    assert r["reads"][4] == (0xC35A, 0xC35A)
    assert pins.describe(r) == ""


def test_wrong_bit_log():
    r = pins.parse_log(os.path.join(CASES, "pins_wrong_bit.log"), READS)
    assert r["errors"] == 1
    assert "read c8 (A=10) gave 0xC35B, want 0xC35A" in pins.describe(r)


@pytest.mark.parametrize("name", ["pins_garbled.log", "pins_stopped.log", "no_such.log"])
def test_bad_logs_fail(name):
    with pytest.raises(pins.LogError):
        pins.parse_log(os.path.join(CASES, name), READS)


def edited_log_fails(tmp_path, case, old, new):
    """A known log with one edit must not be read as a whole result."""
    text = open(os.path.join(CASES, case)).read()
    assert old in text
    p = tmp_path / "run.log"
    p.write_text(text.replace(old, new))
    with pytest.raises(pins.LogError):
        pins.parse_log(str(p), READS)


def test_log_missing_a_read_fails(tmp_path):
    edited_log_fails(tmp_path, "pins_pass.log", "read_12_word = 50010\nread_12_want = 50010\n", "")


def test_count_and_words_disagree_fails(tmp_path):
    edited_log_fails(tmp_path, "pins_wrong_bit.log", "errors = 1", "errors = 0")


# ---- a run and the search ----

def _stub(tmp_path, monkeypatch, log_case, rc):
    """A stand-in for scripts/spsim that writes a known log into the run folder and exits rc."""
    root = tmp_path / "root"
    stub = tmp_path / "spsim"
    stub.write_text("#!/bin/sh\n"
                    f'd="{root}/build/spsim/$(basename "$1" .sp)/$2_v$3_t$4"\n'
                    f'mkdir -p "$d"\ncp "{os.path.join(CASES, log_case)}" "$d/run.log"\nexit {rc}\n')
    stub.chmod(0o755)
    monkeypatch.setattr(pins, "ROOT", str(root))
    monkeypatch.setattr(pins, "OUT", str(root / "build" / "pins"))
    monkeypatch.setattr(pins, "SPSIM", str(stub))
    os.makedirs(root / "build" / "pins" / "runs")


def test_run_passes_on_a_whole_log(tmp_path, monkeypatch):
    _stub(tmp_path, monkeypatch, "pins_pass.log", 0)
    r = pins.run_one("ss", "0.75", "0", "hold", 0.1, 60)
    assert not r["failed"] and r["result"]["errors"] == 0


def test_run_that_failed_is_never_a_pass(tmp_path, monkeypatch):
    # spsim exits non-zero although the log it left reads as a pass
    _stub(tmp_path, monkeypatch, "pins_pass.log", 1)
    r = pins.run_one("ss", "0.75", "0", "hold", 0.1, 60)
    assert r["failed"] and "FAILED" in pins.line(r)


def test_stopped_run_is_failed(tmp_path, monkeypatch):
    _stub(tmp_path, monkeypatch, "pins_stopped.log", 0)
    r = pins.run_one("ff", "0.85", "85", "setup", 0.4, 60)
    assert r["failed"] and r["log"] in pins.line(r)


def test_smallest_passing():
    assert pins.smallest_passing([(0.0, False), (0.1, True), (0.2, True)]) == 0.1
    # a pass below a failure does not count: every larger value must pass
    assert pins.smallest_passing([(0.0, True), (0.1, False), (0.2, True)]) == 0.2
    assert pins.smallest_passing([(0.0, False), (1.2, False)]) is None
    assert pins.smallest_passing([]) is None


def test_corner_arguments():
    assert pins.parse_corner("ss") == ("ss", "0.75", "0")
    assert pins.parse_corner("ff:0.75:85") == ("ff", "0.75", "85")
    assert pins.parse_corner("sf:0.85") == ("sf", "0.85", "0")
    with pytest.raises(SystemExit):
        pins.parse_corner("xx")
    assert pins.parse_list("none") == [] and pins.parse_list("0,0.05") == [0.0, 0.05]


# ---- the hold and set-up at the pins ----

def test_deck_measures_the_pins():
    d = pins.deck("hold", 0.1)
    assert "meas tran tclk_1 when v(clk)=vh rise=1" in d
    assert "meas tran tp_a0_3 when v(a0)=vh rise=1" in d
    assert 'echo "pin_hold_ns = $&ph_ns"' in d and 'echo "pin_time_missing = $&pmiss"' in d
    assert "v(clk)" in d and "v(d15)" in d


def test_pass_log_gives_the_pins():
    r = pins.parse_log(os.path.join(CASES, "pins_pass.log"), READS)
    assert r["pin_hold"] == pytest.approx(0.0412) and r["pin_setup"] == pytest.approx(9.8234)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("pin_hold_ns = 0.0412\n", ""),
    lambda t: t.replace("pin_hold_ns = 0.0412\npin_setup_ns = 9.8234\n", "pin_time_missing = 2\n"),
    lambda t: t.replace("pin_setup_ns = 9.8234\n", "pin_setup_ns = 9.8234\npin_setup_ns = 9.8234\n"),
])
def test_log_without_the_pins_fails(tmp_path, edit):
    # a trial whose pins' hold or set-up is missing states no figure: FAILED, never a pass
    p = tmp_path / "run.log"
    p.write_text(edit(open(os.path.join(CASES, "pins_pass.log")).read()))
    with pytest.raises(pins.LogError):
        pins.parse_log(str(p), READS)


def test_tree_outside_a_checkout_is_unknown(tmp_path, monkeypatch):
    monkeypatch.setattr(pins, "ROOT", str(tmp_path))
    assert pins.describe_tree().startswith("unknown")
