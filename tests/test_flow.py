"""figures.py against OpenROAD reports of the sequencer whose figures are known."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def paths(text):
    return re.split(r"(?m)^(?=Startpoint:)", text)[1:]


def run_folder(tmp_path):
    shutil.copy(CASES / "setup.rpt", tmp_path / "slow_setup.rpt")
    shutil.copy(CASES / "hold.rpt", tmp_path / "fast_hold.rpt")
    shutil.copy(CASES / "power.rpt", tmp_path / "typical_power.rpt")
    shutil.copy(CASES / "layout.rpt", tmp_path / "typical_layout.rpt")
    return tmp_path, CASES / "route.json"


def test_setup_worst_in_both_orders():
    setup = (CASES / "setup.rpt").read_text()
    recovery, data = paths(setup)
    assert figures.worst_slack(recovery + data, "max") == pytest.approx(-5.3881)
    assert figures.worst_slack(data + recovery, "max") == pytest.approx(-5.3881)


def test_hold_worst_in_both_orders():
    hold = (CASES / "hold.rpt").read_text()
    removal, data = paths(hold)
    assert figures.worst_slack(removal + data, "min") == pytest.approx(0.2362)
    assert figures.worst_slack(data + removal, "min") == pytest.approx(0.2362)


def test_report_of_the_other_path_type_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slack((CASES / "setup.rpt").read_text(), "min")


def test_report_without_paths_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slack("No paths found.\n", "max")


def test_cut_path_fails():
    setup = (CASES / "setup.rpt").read_text()
    cut = setup[: setup.rindex("slack (VIOLATED)")]
    with pytest.raises(figures.ReportError):
        figures.worst_slack(cut, "max")


def test_power_total_in_microwatts():
    assert figures.total_power_uw((CASES / "power.rpt").read_text()) == pytest.approx(1920.853)


def test_power_without_total_fails():
    text = (CASES / "power.rpt").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("Total"))
    with pytest.raises(figures.ReportError):
        figures.total_power_uw(without)


def test_layout_values():
    values = figures.named_values((CASES / "layout.rpt").read_text(), figures.LAYOUT_NAMES)
    assert values["area_um2"] == pytest.approx(8674.6)
    assert values["antenna_violations"] == 2
    assert values["core_height_um"] == pytest.approx(127.84)


def test_layout_missing_or_unparsed_fails():
    text = (CASES / "layout.rpt").read_text()
    with pytest.raises(figures.ReportError):
        figures.named_values(text.replace("unrouted_nets = 1\n", ""), figures.LAYOUT_NAMES)
    with pytest.raises(figures.ReportError):
        figures.named_values(text.replace("unrouted_nets = 1", "unrouted_nets = none"), figures.LAYOUT_NAMES)


def test_drc_count_is_the_final_one():
    metrics = json.loads((CASES / "route.json").read_text())
    assert figures.drc_count(metrics) == 3
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(figures.ReportError):
        figures.drc_count(metrics)


def test_figures_add_every_violation(tmp_path):
    out, metrics = run_folder(tmp_path)
    found = dict(figures.figures(out, metrics))
    assert found["drc_violations"] == 3
    assert found["antenna_violations"] == 2
    assert found["unrouted_nets"] == 1
    assert found["violations"] == 6
    assert found["setup_slack_ns"] == pytest.approx(-5.3881)
    assert found["hold_slack_ns"] == pytest.approx(0.2362)
    assert found["power_uw"] == pytest.approx(1920.85)


def test_missing_report_exits_non_zero(tmp_path):
    out, metrics = run_folder(tmp_path)
    (out / "fast_hold.rpt").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(out), str(metrics)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "hold_slack_ns" not in result.stdout
