"""doc/records.py against hand-written records and step tables whose answers are known."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import records  # noqa: E402

CASES = ROOT / "tests/cases/records"


def rewritten(tmp_path, name, line_number, old, new):
    """A copy of a case with one line changed."""
    lines = (CASES / name).read_text().splitlines()
    assert old in lines[line_number]
    lines[line_number] = lines[line_number].replace(old, new)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# transfer: ones of 32768 A and 32768 B decisions on normal curves of sigma 200 uV, half at -5 uV
# for A and +3 uV for B, rounded, at 21 inputs from -1 to +1 mV

@pytest.fixture(scope="module")
def transfer():
    meta, rows = records.read_record(CASES / "transfer.csv", "transfer")
    return meta, records.transfer_figures(rows)


def test_transfer_offsets_of_each_phase(transfer):
    _, figures = transfer
    assert figures["offset_a_uv"] == pytest.approx(-5.0, abs=0.05)
    assert figures["offset_b_uv"] == pytest.approx(3.0, abs=0.05)
    assert figures["offset_uv"] == pytest.approx(-1.0, abs=0.05)
    assert figures["sigma_a_uv"] == pytest.approx(200.0, abs=0.3)


def test_transfer_slope_at_zero(transfer):
    meta, figures = transfer
    # 65536 decisions over a normal curve of 200 uV, 1 uV from its middle
    expected = 65536 * math.exp(-0.5 * (1 / 200) ** 2) / (math.sqrt(2 * math.pi) * 200)
    assert figures["slope_counts_per_uv"] == pytest.approx(expected, rel=2e-3)
    assert figures["decisions"] == 65536
    assert len(figures["points"]) == 21
    assert meta["params"] == "hand_written"


def test_probit_fit_in_either_order():
    normal = records.statistics.NormalDist(10.0, 50.0)
    points = [(x, round(10000 * normal.cdf(x)), 10000) for x in range(-100, 101, 20)]
    forward = records.probit_fit(points)
    backward = records.probit_fit(points[::-1])
    assert forward == pytest.approx(backward)
    intercept, slope = forward
    assert 1 / slope == pytest.approx(normal.stdev, rel=1e-3)
    assert -intercept / slope == pytest.approx(10.0, abs=0.05)


def test_a_falling_curve_fails():
    points = [(x, 100 - 10 * index, 100) for index, x in enumerate(range(0, 10))]
    with pytest.raises(records.RecordError):
        records.probit_fit(points)


# resolution: at 2^16, zero-input counts 100 apart and the slope 142.5 counts a uV; at 2^17, two
# conversions a sample, counts 100 apart and the slope 285 counts a uV, so the resolution halves

def test_resolution_by_n():
    meta, rows = records.read_record(CASES / "resolution.csv", "resolution")
    figures = records.resolution_figures(rows, meta["sigma_n_uv"])
    first, second = figures["table"]
    assert first["decisions"] == 65536 and second["decisions"] == 131072
    assert second["conversions"] == 2
    assert first["zero_sd"] == pytest.approx(100.0)
    assert first["slope_counts_per_uv"] == pytest.approx(142.5)
    assert first["resolution_uv"] == pytest.approx(100.0 / 142.5)
    assert second["slope_counts_per_uv"] == pytest.approx(285.0)
    assert second["resolution_uv"] == pytest.approx(100.0 / 285.0)
    assert figures["exponent"] == pytest.approx(-1.0)
    assert first["independent_uv"] == pytest.approx(math.sqrt(math.pi / 2) * 200 / 256)


def test_resolution_needs_every_part(tmp_path):
    # the second part of the last sample renamed to a third
    path = rewritten(tmp_path, "resolution.csv", 18, "slope,131072,0,1,-20.000", "slope,131072,0,2,-20.000")
    meta, rows = records.read_record(path, "resolution")
    with pytest.raises(records.RecordError, match="parts"):
        records.resolution_figures(rows, meta["sigma_n_uv"])


def test_resolution_needs_both_signs(tmp_path):
    path = tmp_path / "resolution.csv"
    path.write_text((CASES / "resolution.csv").read_text().replace(",-20.000,", ",10.000,"))
    meta, rows = records.read_record(path, "resolution")
    with pytest.raises(records.RecordError, match="each sign"):
        records.resolution_figures(rows, meta["sigma_n_uv"])


# residual: -10, 0, 30, 10 and 20 uV from 4 mV; -60 (flagged) and 50 uV from 12 mV

def test_residual_figures():
    _, rows = records.read_record(CASES / "residual.csv", "residual")
    low, high = records.residual_figures(rows)["table"]
    assert low["offset_uv"] == 4000.0 and low["seeds"] == 5
    assert low["mean_uv"] == pytest.approx(10.0)
    assert low["sd_uv"] == pytest.approx(math.sqrt(250.0))
    # magnitudes 0, 10, 10, 20, 30: 99.7% of the way from the fourth to the fifth is 29.88
    assert low["p997_uv"] == pytest.approx(29.88)
    assert high["mean_uv"] == pytest.approx(-5.0)
    assert high["p997_uv"] == pytest.approx(59.97)
    assert (low["flagged"], high["flagged"]) == (0, 1)


def test_percentile_in_either_order():
    assert records.percentile([1.0, 5.0], 0.5) == records.percentile([5.0, 1.0], 0.5) == 3.0
    assert records.percentile([4.0], 0.997) == 4.0
    with pytest.raises(records.RecordError):
        records.percentile([], 0.5)


# missing and garbled records

@pytest.mark.parametrize("name, record, message", [
    ("no_such.csv", "transfer", "No such file"),
    ("garbled_transfer.csv", "transfer", "not a number"),
    ("truncated_transfer.csv", "transfer", "the first line says 21"),
    ("transfer.csv", "residual", "not residual"),
])
def test_bad_records_fail(name, record, message):
    with pytest.raises(records.RecordError, match=message):
        records.read_record(CASES / name, record)


@pytest.mark.parametrize("line, old, new, message", [
    (0, "# record=", "record=", "no '# record"),
    (0, " jobs=21", "", "no jobs"),
    (1, "ones_a,ones_b", "ones_b,ones_a", "header"),
    (5, ",15,8,7,", ",15,8,8,", "is not the count"),
    (5, ",32768,32768,0,1", ",32768,32767,0,1", "A and"),
    (5, ",0,1", ",0,0", "done bit"),
    (5, "transfer,", "zero,", "kind"),
])
def test_garbled_lines_fail(tmp_path, line, old, new, message):
    path = rewritten(tmp_path, "transfer.csv", line, old, new)
    with pytest.raises(records.RecordError, match=message):
        records.read_record(path, "transfer")


def test_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "doc/records.py"), "transfer", str(CASES / "transfer.csv")],
                          capture_output=True, text=True, check=True)
    assert "transfer_offset_a_uv = -4.99" in done.stdout or "transfer_offset_a_uv = -5.00" in done.stdout
    failed = subprocess.run([sys.executable, str(ROOT / "doc/records.py"), "transfer",
                             str(CASES / "garbled_transfer.csv")], capture_output=True, text=True)
    assert failed.returncode != 0 and "not a number" in failed.stderr
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    failed = subprocess.run([sys.executable, str(ROOT / "doc/records.py"), "residual", str(empty)],
                            capture_output=True, text=True)
    assert failed.returncode != 0 and "empty" in failed.stderr


# step tables and the datasheet text

def test_step_tables():
    params = records.read_params(ROOT / "tests/cases/model/params_tt.txt")
    assert params["corner"] == "tt"
    assert params["levels"] == [0.792, 0.936, 1.08, 1.224, 1.368]
    assert params["tables"]["coarse_up_mv"][0] == 3.62
    assert params["tables"]["coarse_down_mv"][0] == 0.70


@pytest.mark.parametrize("text, message", [
    ("corner tt\n", "no level_v"),
    ((CASES / "short_table_params.txt").read_text(), "has 4 values"),
    ((CASES / "params_ss_cold.txt").read_text().replace("0.040", "0.04o"), "does not parse"),
    ((CASES / "params_ss_cold.txt").read_text().replace("corner ss_cold\n", ""), "no corner"),
    ((CASES / "params_ss_cold.txt").read_text().replace("0.8424", "0.6"), "must rise"),
])
def test_bad_step_tables_fail(tmp_path, text, message):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.read_params(path)
    with pytest.raises(records.RecordError):
        records.read_params(tmp_path / "missing.txt")


def datasheet_text(residual_rows=None, step_files=("tests/cases/model/params_tt.txt",
                                                   "tests/cases/records/params_ss_cold.txt")):
    transfer_meta, rows = records.read_record(CASES / "transfer.csv", "transfer")
    transfer = records.transfer_figures(rows)
    resolution_meta, rows = records.read_record(CASES / "resolution.csv", "resolution")
    resolution = records.resolution_figures(rows, resolution_meta["sigma_n_uv"])
    residual_meta, rows = records.read_record(CASES / "residual.csv", "residual")
    residual = records.residual_figures(residual_rows or rows)
    steps = [records.read_params(ROOT / name) for name in step_files]
    return records.rst_text(transfer_meta, transfer, resolution_meta, resolution, residual_meta, residual, steps)


def test_datasheet_text():
    text = datasheet_text()
    flat = " ".join(text.split())
    assert ".. figure:: record_transfer.png" in text and ".. figure:: pump_steps.png" in text
    assert "rises by 130.7 counts per uV" in flat
    assert "at -5.00 and +3.00 uV of input" in flat
    assert "At 2^16 it is 0.70 uV against 0.98 uV" in flat
    assert "falls as N^-1.00" in flat
    # the largest magnitude without the flag is 50 uV, the flagged one 60 uV
    assert "without the range flag is 50 uV, and the 1 conversions with the flag set reach 60 uV" in flat
    assert "``make record-resolution``, ``hand_written``" in flat
    assert "with the 250 uV limit of the cal_residual row dashed" in flat
    assert "at tt and ss_cold" in flat
    assert "Coarse steps run from 0.40 to 3.62 mV" in flat
    assert "fine steps, 36 to 80 uV, stay within 11% of the smallest" in flat
    assert all(len(line) <= 110 or "``" in line for line in text.splitlines())


def test_datasheet_text_orders_corners():
    text = datasheet_text(step_files=("tests/cases/records/params_ss_cold.txt", "tests/cases/model/params_tt.txt"))
    assert "at tt and ss_cold" in " ".join(text.split())


def test_datasheet_text_takes_the_largest_residual_in_either_order():
    _, rows = records.read_record(CASES / "residual.csv", "residual")
    for ordered in (rows, rows[::-1]):
        flat = " ".join(datasheet_text(residual_rows=ordered).split())
        assert "without the range flag is 50 uV" in flat


def test_datasheet_text_needs_2e16():
    transfer_meta, rows = records.read_record(CASES / "transfer.csv", "transfer")
    transfer = records.transfer_figures(rows)
    resolution_meta, rows = records.read_record(CASES / "resolution.csv", "resolution")
    resolution = records.resolution_figures(rows, resolution_meta["sigma_n_uv"])
    resolution["table"] = [dict(row, decisions=2 * row["decisions"]) for row in resolution["table"]]
    residual_meta, rows = records.read_record(CASES / "residual.csv", "residual")
    residual = records.residual_figures(rows)
    steps = [records.read_params(ROOT / "tests/cases/model/params_tt.txt")]
    with pytest.raises(records.RecordError, match="2\\^16"):
        records.rst_text(transfer_meta, transfer, resolution_meta, resolution, residual_meta, residual, steps)
