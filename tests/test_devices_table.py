"""Tests of scripts/devices_table.py, the device survey's tabulator, on known survey lines."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import devices_table  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_parse_known_values():
    rows = devices_table.parse(os.path.join(CASES, "survey_ok.log"))
    r = rows[(0.3e-6, 0.13e-6)]
    assert r["vtn@0"] == pytest.approx(0.458)
    assert r["vtn@0.6"] == pytest.approx(0.531)
    assert r["vtp@0.2"] == pytest.approx(0.494)
    assert r["ion_n"] == pytest.approx(2.595e-5)
    assert r["ioff_p"] == pytest.approx(1.041e-11)
    # the long device must not be confused with the short one (keys carry W and L)
    assert rows[(1e-6, 1e-6)]["vtn@0"] == pytest.approx(0.225)


def test_table_units_per_um(capsys):
    devices_table.main([os.path.join(CASES, "survey_ok.log")])
    out = capsys.readouterr().out
    # 25.95 uA over 0.3 um is 86.5 uA/um; 4.23 pA over 0.3 um is 14.10 pA/um
    line = [l for l in out.splitlines() if l.startswith("| 0.30 | 0.13 |")][0]
    cols = [c.strip() for c in line.strip("|").split("|")]
    assert cols[5] == "86.5"
    assert cols[6] == "14.10"
    # the pMOS columns are the pMOS values, not the nMOS ones swapped in
    assert cols[7] == "0.462"
    assert cols[10] == "49.0"


def test_garbled_line_fails():
    with pytest.raises(SystemExit):
        devices_table.parse(os.path.join(CASES, "survey_garbled.log"))


def test_missing_file_fails():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "devices_table.py"),
                        os.path.join(CASES, "no_such.log")], capture_output=True)
    assert r.returncode != 0


def test_empty_log_fails(tmp_path):
    p = tmp_path / "empty.log"
    p.write_text("Circuit: nothing here\n")
    with pytest.raises(SystemExit):
        devices_table.parse(str(p))
