"""The sequencer's calibration and counting against a scripted sensor in Icarus.

The bench runs PRESET_CYCLES 6, FIRST_CAL 40, FINE_LAST 12, CAL_CYCLES 10, MEAS_COUNTED 16, BLANK 2
and COUNTED 48, so a conversion has three measurement periods and two later calibration periods. The
sequencer uses each decision one cycle after it is made, so a phase of the measurement period takes its
blanks, its counted decisions and one guard decision (2 + 4 + 1, 2 + 8 + 1, 2 + 4 + 1: 25 cycles), the
first calibration takes its 40 pumped decisions and a guard, and a later period that ends at a reversal
still pumps the decision in flight. Every expected figure below is worked out by hand from those values.
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/sequencer.sv", ROOT / "tests/cases/sequencer_tb.sv"]

# 6 preset + (40 + 1 guard) first calibration + 3 x 25 measurement + 2 x (2 blank + 10 pumped + 1 in flight)
SHORTEST = 148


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
    assert figures["cal_pumped"] == [11, 11]
    assert single(figures, "busy_cycles") == SHORTEST
    assert single(figures, "ones") == 16
    assert single(figures, "flag") == 0
    assert single(figures, "done") == 1


@pytest.mark.parametrize("mode, cal_pumped, flag, busy_cycles", [
    (1, [11, 11], 1, SHORTEST),        # fine part never reverses; its step from the last coarse decision does not count
    (2, [11, 11], 0, SHORTEST),        # only the last fine decision reverses
    (3, [40, 11], 1, SHORTEST + 30),   # a later period reaches FIRST_CAL and waits a guard, although its last decision reverses
    (4, [40, 11], 0, SHORTEST + 29),   # a later period reverses one decision before FIRST_CAL, the 40th in flight
])
def test_range_flag(tmp_path, mode, cal_pumped, flag, busy_cycles):
    figures = run(tmp_path, mode)
    assert figures["cal_pumped"] == cal_pumped
    assert single(figures, "flag") == flag
    assert single(figures, "busy_cycles") == busy_cycles
    assert single(figures, "ones") == 16


@pytest.mark.parametrize("mode, cal_pumped, flag", [
    (0, [11, 11], 0),   # alternating: the reversal at CAL_CYCLES ends it, the next decision is in flight
    (5, [40, 11], 1),   # 1, 0, 1, 1, 1: the early reversal does not end the period
    (6, [14, 11], 0),   # reversal at decision 9 is too early, the next one at decision 13 ends it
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
    # each calibration ends with a guard after its 49 pumped cycles
    assert single(figures, "busy_cycles") == 6 + 50 + 3 * 25 + 2 * (2 + 49 + 1)


def test_unresolved_counted_decisions_are_replaced(tmp_path):
    figures = run(tmp_path, 8)
    # every fourth counted decision is unresolved, so 48 resolved ones take 63 cycles
    assert single(figures, "counted_cycles") == 63
    assert single(figures, "counted_resolved") == 48
    assert single(figures, "counted_chop") == 24
    assert single(figures, "ones") == 16
    assert single(figures, "done") == 1
    # Blank decisions advance whether they resolve or not. A failed decision in the middle of a phase
    # costs one cycle, one in flight at the guard costs two (a new counted decision and its guard):
    # the three periods take 32, 31 and 30 cycles in place of 25.
    assert single(figures, "busy_cycles") == SHORTEST + 18


def test_fine_last_out_of_range_is_refused(tmp_path):
    for fine_last in (0, 257):
        result = subprocess.run(
            ["iverilog", "-g2012", f"-Psequencer.FINE_LAST={fine_last}", "-o", str(tmp_path / "refused.vvp"),
             str(ROOT / "rtl/sequencer.sv")],
            capture_output=True, text=True)
        assert result.returncode != 0
        assert "FINE_LAST must lie between 1 and FIRST_CAL" in result.stdout + result.stderr
