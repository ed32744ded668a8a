"""The whole-circuit bench logic (sequencer, scan and tester) against made-up sensors in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "rtl/sequencer.sv",
    ROOT / "rtl/tsuba_cosim.sv",
    ROOT / "benches/scan_tester.sv",
    ROOT / "benches/bench_cosim.sv",
    ROOT / "tests/cases/bench_cosim_tb.sv",
]


def run(tmp_path, mode, timeout=4000):
    binary = tmp_path / f"tb_{mode}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", f"-Pbench_cosim_tb.MODE={mode}", f"-Pbench_cosim_tb.TIMEOUT={timeout}",
         "-o", str(binary)] + [str(source) for source in SOURCES],
        check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        figures.setdefault(name, []).append(value)
    return figures, output


@pytest.mark.parametrize("mode, agree", [
    (0, ["64", "64"]),   # ideal sensor
    (1, ["0", "0"]),     # inverted
    (2, ["32", "32"]),   # stuck at 1: chopping splits it evenly
    (3, ["64", "32"]),   # unequal, positive first
    (4, ["32", "64"]),   # unequal, negative first
])
def test_agreement(tmp_path, mode, agree):
    figures, _ = run(tmp_path, mode)
    assert figures["agree"] == agree


def test_flag_set_without_reversal(tmp_path):
    figures, _ = run(tmp_path, 0)
    assert figures["flag_pos"] == ["1"] and figures["flag_neg"] == ["1"]


def test_flag_clear_with_reversal(tmp_path):
    figures, _ = run(tmp_path, 5)
    assert figures["flag_pos"] == ["0"] and figures["flag_neg"] == ["0"]


def test_unfinished_conversion_prints_no_figure(tmp_path):
    figures, output = run(tmp_path, 0, timeout=10)
    assert "agree" not in figures
    assert "no result within 10 cycles" in output


def test_unresolved_decisions_are_neither_counted_nor_pumped(tmp_path):
    # every fourth decision is unresolved and wrong, the rest follow the input
    figures, _ = run(tmp_path, 6)
    assert figures["agree"] == ["64", "64"]
    assert figures["flag_pos"] == ["1"] and figures["flag_neg"] == ["1"]


def test_every_start_presets_and_done_waits(tmp_path):
    figures, _ = run(tmp_path, 5)
    assert figures["presets"] == ["2"]
    assert figures["done_while_busy"] == ["0"]


def test_first_calibration_pumps_coarse_until_the_fine_part(tmp_path):
    # FIRST_CAL 256 less FINE_LAST 64, at each of the two starts
    figures, _ = run(tmp_path, 5)
    assert figures["coarse_pumped"] == ["384"]
