"""The sequencer's calibration and counting against a scripted sensor in Icarus.

The bench runs PRESET_CYCLES 6, FIRST_CAL 40, FINE_LAST 12, CAL_CYCLES 10, MEAS_COUNTED 16, BLANK 2
and COUNTED 48, so a conversion has three measurement periods of 22 cycles and two later calibration
periods. Every expected figure below is worked out by hand from those values.
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/sequencer.sv", ROOT / "tests/cases/sequencer_tb.sv"]

# 6 preset + 40 first calibration + 3 x 22 measurement + 2 x (2 blank + 10 pumped)
SHORTEST = 136


def run(tmp_path, mode):
    binary = tmp_path / f"sequencer_{mode}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Psequencer_tb.MODE={mode}", "-o", str(binary)]
                   + [str(source) for source in SOURCES], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    figures = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", output, re.MULTILINE):
        figures.setdefault(name, []).append(int(value))
    assert figures, f"the bench printed no figures:\n{output}"
    return figures


def single(figures, name):
    values = figures[name]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def test_fine_pump_takes_the_last_decisions_of_the_first_calibration(tmp_path):
    figures = run(tmp_path, 0)
    assert single(figures, "coarse_pumped") == 28
    assert single(figures, "fine_pumped_first") == 12
    # 6 preset cycles and 28 coarse decisions come before the first fine one
    assert single(figures, "fine_rise") == 34
    assert single(figures, "coarse_later") == 0
    assert single(figures, "fine_idle") == 1
    assert figures["cal_pumped"] == [10, 10]
    assert single(figures, "busy_cycles") == SHORTEST
    assert single(figures, "ones") == 16
    assert single(figures, "flag") == 0
    assert single(figures, "done") == 1


@pytest.mark.parametrize("mode, cal_pumped, flag", [
    (1, [10, 10], 1),   # fine part never reverses; its step from the last coarse decision does not count
    (2, [10, 10], 0),   # only the last fine decision reverses
    (3, [40, 10], 1),   # a later period reaches FIRST_CAL, although its last decision reverses
    (4, [39, 10], 0),   # a later period reverses one decision before FIRST_CAL
])
def test_range_flag(tmp_path, mode, cal_pumped, flag):
    figures = run(tmp_path, mode)
    assert figures["cal_pumped"] == cal_pumped
    assert single(figures, "flag") == flag
    assert single(figures, "busy_cycles") == SHORTEST + sum(cal_pumped) - 20
    assert single(figures, "ones") == 16


@pytest.mark.parametrize("mode, cal_pumped, flag", [
    (0, [10, 10], 0),   # alternating: ends at CAL_CYCLES exactly
    (5, [40, 10], 1),   # 1, 0, 1, 1, 1: the early reversal does not end the period
    (6, [13, 10], 0),   # reversal at decision 9 is too early, the next one at decision 13 ends it
])
def test_reversal_against_the_decision_before(tmp_path, mode, cal_pumped, flag):
    figures = run(tmp_path, mode)
    assert figures["cal_pumped"] == cal_pumped
    assert figures["cal_cycles"] == cal_pumped
    assert single(figures, "flag") == flag


def test_unresolved_pumped_decisions_are_replaced(tmp_path):
    figures = run(tmp_path, 7)
    # every fifth pumped decision is unresolved: the 28th coarse resolved decision is the 34th
    assert single(figures, "coarse_pumped") == 28
    assert single(figures, "fine_pumped_first") == 12
    assert single(figures, "fine_rise") == 6 + 34
    # later periods hold 1 and their unresolved decisions carry 0, which must not end them
    assert figures["cal_pumped"] == [40, 40]
    assert figures["cal_cycles"] == [49, 49]
    assert single(figures, "flag") == 1
    assert single(figures, "busy_cycles") == 6 + 49 + 3 * 22 + 2 * (2 + 49)


def test_unresolved_counted_decisions_are_replaced(tmp_path):
    figures = run(tmp_path, 8)
    # every fourth counted decision is unresolved, so 48 resolved ones take 63 cycles
    assert single(figures, "counted_cycles") == 63
    assert single(figures, "counted_resolved") == 48
    assert single(figures, "counted_chop") == 24
    assert single(figures, "ones") == 16
    assert single(figures, "done") == 1
    # blank decisions advance whether they resolve or not
    assert single(figures, "busy_cycles") == SHORTEST + 15


def test_fine_last_out_of_range_is_refused(tmp_path):
    for fine_last in (0, 257):
        result = subprocess.run(
            ["iverilog", "-g2012", f"-Psequencer.FINE_LAST={fine_last}", "-o", str(tmp_path / "refused.vvp"),
             str(ROOT / "rtl/sequencer.sv")],
            capture_output=True, text=True)
        assert result.returncode != 0
        assert "FINE_LAST must lie between 1 and FIRST_CAL" in result.stdout + result.stderr
