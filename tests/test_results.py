"""The datasheet's results table against a made-up values.csv."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

CASES = ROOT / "tests/cases/results"


def row_cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line[len("     -"):].strip() for line in lines[start + 1:start + 10]]


@pytest.fixture(scope="module")
def text():
    rows = results.load_rows(ROOT / "signoff/tsuba.toml")
    return results.table(rows, results.read_values(CASES / "values.csv"), "of the test")


def test_max_row_takes_the_greatest_and_its_margin(text):
    limit, tt, ss_cold, ss_hot, ff_hot, worst, margin, source = row_cells(text, "offset_after_cal")[:8]
    assert limit == "at most 250 uV"
    assert tt == "3 to 12.5"
    assert ss_hot == "30"
    assert worst == "30 uV"
    assert margin == "220 uV"
    assert source == "extracted core, other cells schematic"


def test_min_row_takes_the_least_in_either_order(text):
    cells = row_cells(text, "cal_reach")
    assert cells[5] == "2.988e+04 uV"
    assert cells[6] == "4875 uV"
    reversed_rows = results.read_values(CASES / "values.csv")
    reversed_rows["cal_reach"] = {"tt": [29875.0], "ss_cold": [30600.0]}
    rows = results.load_rows(ROOT / "signoff/tsuba.toml")
    cells = row_cells(results.table(rows, reversed_rows, "x"), "cal_reach")
    assert cells[5] == "2.988e+04 uV"


def test_a_missed_row_says_so(text):
    cells = row_cells(text, "decision_time")
    assert cells[5] == "4.5 ns"
    assert cells[6] == "-0.5 ns (missed)"
    assert row_cells(text, "powerdown_current")[0] == "at most 100 (stretch) nA"


def test_rows_without_figures_are_not_measured(text):
    assert row_cells(text, "resolution")[5] == "not measured"
    assert row_cells(text, "resolution")[7] == "model, parameters from the extracted core at the same corner"


@pytest.mark.parametrize("content, message", [
    ("row,where,value,unit,netlist\noffset_after_cal,tt sample 1,twelve,uV,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\noffset_after_cal,tt sample 1,12\n", "fields"),
    ("row,where,value,unit,netlist\noffset_after_cal,nokit sample 1,12,uV,schematic\n", "unknown corner"),
    ("offset_after_cal,tt sample 1,12,uV,schematic\n", "header"),
])
def test_garbled_values_fail(tmp_path, content, message):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(ValueError, match=message):
        results.read_values(path)


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc/results.py"), str(tmp_path), "x"],
                            capture_output=True, text=True)
    assert result.returncode != 0
