"""The logic bench's runner: reading the benches' output, and its exit status when a run breaks."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches/logic/run.py")
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def text(name):
    return (CASES / name).read_text()


def test_clean_run():
    cases, failures = runner.parse_bench(text("bench_clean.txt"), runner.SHORT_CASES)
    assert failures == 0
    assert list(cases) == runner.SHORT_CASES
    assert set(cases.values()) == {0}


def test_run_with_failures():
    # the short cases on the sequencer with the planted phase-count fault
    cases, failures = runner.parse_bench(text("bench_failures.txt"), runner.SHORT_CASES)
    assert failures == 52
    assert cases["zero_input"] == 2
    assert cases["chain_scan"] == 15
    assert cases["reset_mid_conversion"] == 7
    assert cases["single_flip"] == 4


def test_missing_failures_line():
    with pytest.raises(runner.BenchError, match="no failures line"):
        runner.parse_bench(text("bench_missing_failures.txt"), runner.SHORT_CASES)


def test_garbled_failures_line():
    with pytest.raises(runner.BenchError, match="unreadable"):
        runner.parse_bench(text("bench_garbled.txt"), runner.SHORT_CASES)


@pytest.mark.parametrize("old, new, complaint", [
    ("failures = 0", "failures = -1", "unreadable"),
    ("failures = 0", "failures = 0.5", "unreadable"),
    ("failures = 0", "failures = 0\nfailures = 0", "repeated"),
    ("case long_idle: 0 failed checks", "case long_idle: O failed checks", "unreadable case line"),
    ("case long_idle: 0 failed checks", "case long_idle: 0 failed checks\ncase long_idle: 0 failed checks", "twice"),
    ("case long_idle: 0 failed checks\n", "", "not reported: long_idle"),
    ("case long_idle: 0 failed checks", "case long_idle: 1 failed checks", "add up to 1, not 0"),
    ("cases run: 14", "cases run: 13", "13 cases run, 14 reported"),
    ("cases run: 14\n", "", "no cases run line"),
    ("failures = 0", "timeout: chain_scan: a still busy\nfailures = 0", "stopped"),
])
def test_edited_clean_run(old, new, complaint):
    edited = text("bench_clean.txt")
    assert old in edited
    with pytest.raises(runner.BenchError, match=complaint):
        runner.parse_bench(edited.replace(old, new, 1), runner.SHORT_CASES)


def test_failed_checks_must_match_their_lines():
    # one failed check counted in both the case and the total, but never printed
    edited = text("bench_clean.txt").replace("case long_idle: 0 failed", "case long_idle: 1 failed")
    edited = edited.replace("failures = 0", "failures = 1")
    with pytest.raises(runner.BenchError, match="0 failed checks printed against failures = 1"):
        runner.parse_bench(edited, runner.SHORT_CASES)


def test_unexpected_case():
    with pytest.raises(runner.BenchError, match="not expected: single_flip"):
        runner.parse_bench(text("bench_clean.txt"), runner.SHORT_CASES[:-1])


def test_reset_clean():
    assert runner.parse_reset(text("reset_clean.txt")) == (0, [])


def test_reset_with_unknowns():
    # the sequencer with chop left out of the reset
    unknowns, named = runner.parse_reset(text("reset_unknowns.txt"))
    assert unknowns == 2
    assert named == ["chop after release, clock stopped",
                     "chop before a start, after the reset with the clock stopped"]


def test_reset_missing_line():
    with pytest.raises(runner.BenchError, match="no reset_unknowns line"):
        runner.parse_reset(text("reset_missing.txt"))


@pytest.mark.parametrize("old, new, complaint", [
    ("reset_unknowns = 0", "reset_unknowns = zero", "unreadable"),
    ("reset_unknowns = 0", "reset_unknowns = 1", "1 but 0 outputs named"),
    ("reset checks: 32", "reset checks: 24", "24 reset checks"),
    ("reset checks: 32\n", "", "no reset checks line"),
    ("reset checks: 32", "unknown: en\nreset checks: 32", "unreadable"),
])
def test_edited_reset_run(old, new, complaint):
    edited = text("reset_clean.txt")
    assert old in edited
    with pytest.raises(runner.BenchError, match=complaint):
        runner.parse_reset(edited.replace(old, new, 1))


def copy_sources(destination):
    for name in [runner.SEQUENCER, runner.MODEL, runner.PARAMS, runner.RESET_BENCH] + runner.BENCH:
        (destination / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, destination / name)


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert runner.main([]) == 2


def test_build_failure(tmp_path):
    copy_sources(tmp_path)
    sequencer = tmp_path / runner.SEQUENCER
    sequencer.write_text(sequencer.read_text().replace("endmodule", ""))
    assert runner.main(["--dir", str(tmp_path / "run"), "--root", str(tmp_path)]) == 1


def test_simulation_that_stops(tmp_path):
    # the model stops the bench when its parameter file is missing
    copy_sources(tmp_path)
    (tmp_path / runner.PARAMS).unlink()
    assert runner.main(["--dir", str(tmp_path / "run"), "--root", str(tmp_path)]) == 1


def test_simulation_over_time(tmp_path):
    binary = runner.build(ROOT, tmp_path, "reset", "reset_tb", [runner.SEQUENCER, runner.RESET_BENCH], {})
    with pytest.raises(runner.BenchError, match="ran over"):
        runner.simulate(tmp_path, "reset", binary, [], seconds=0.001)


def figures(output):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        found.setdefault(name, []).append(value)
    return found


def test_bench_on_the_sequencer(tmp_path, capsys):
    assert runner.main(["--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {"failures": ["0"], "reset_unknowns": ["0"]}


def test_planted_fault_is_caught(tmp_path, capsys):
    copy_sources(tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests/faults/phase_count_in_flight.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    assert runner.main(["--dir", str(tmp_path / "run"), "--root", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert int(found["failures"][0]) > 0
    assert found["reset_unknowns"] == ["0"]
