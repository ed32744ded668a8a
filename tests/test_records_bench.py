"""Short runs of model/records_bench.sv on the hand-written parameters of tests/cases/model/params_tt.txt."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import records  # noqa: E402

PARAMS = ROOT / "tests/cases/model/params_tt.txt"
SOURCES = ["model/records_bench.sv", "model/model_bench.sv", "model/tsuba_model.sv", "rtl/sequencer.sv"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records_bench")
    subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--build-jobs", "2",
                    "-GFULL_POOL=2", "-GCAL_POOL=2", "--top-module", "records_bench", "--Mdir", str(folder / "obj"),
                    "-o", "../records_bench"] + SOURCES, cwd=ROOT, check=True, capture_output=True)
    return folder / "records_bench"


def run(binary, tmp_path, record, *arguments):
    path = tmp_path / f"{record}.csv"
    done = subprocess.run([str(binary), f"+model_params={PARAMS}", f"+record={record}", f"+csv={path}", *arguments],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return records.read_record(path, record)


def test_transfer_ends_and_middle(binary, tmp_path):
    meta, rows = run(binary, tmp_path, "transfer", "+points=3")
    assert meta["params"] == str(PARAMS) and meta["sigma_n_uv"] == 185.0
    counts = {row["vin_uv"]: row for row in rows}
    assert sorted(counts) == [-1000.0, 0.0, 1000.0]
    # 1 mV is 5.4 sigma_n, so at most a few decisions of 2^16 go the other way
    assert counts[-1000.0]["count"] <= 3
    assert counts[1000.0]["count"] >= 65533
    assert counts[1000.0]["ones_a"] >= 32765 and counts[1000.0]["ones_b"] >= 32765
    assert counts[0.0]["count"] == pytest.approx(32768, abs=800)
    assert all(row["counted_a"] == row["counted_b"] == 32768 for row in rows)


def test_resolution_samples(binary, tmp_path):
    meta, rows = run(binary, tmp_path, "resolution", "+last_shift=11", "+zero_samples=3", "+slope_decisions=0")
    table = records.resolution_figures(rows, meta["sigma_n_uv"])["table"]
    assert [row["decisions"] for row in table] == [1024, 2048]
    assert [(row["zero_samples"], row["slope_samples"]) for row in table] == [(3, 4), (3, 4)]
    # about 0.4 N / 185 uV
    assert table[1]["slope_counts_per_uv"] == pytest.approx(4.4, rel=0.35)


def test_residual_seeds(binary, tmp_path):
    _, rows = run(binary, tmp_path, "residual", "+seeds=2")
    assert [row["offset_uv"] for row in rows] == [4000.0] * 2 + [12000.0] * 2 + [20000.0] * 2
    assert len({row["seed"] for row in rows}) == 6
    assert all(abs(row["residual_uv"]) < 1000 for row in rows)


@pytest.mark.parametrize("arguments", [
    ["+record=transfer", "+csv=x.csv"],
    [f"+model_params={PARAMS}", "+record=spectrum", "+csv=x.csv"],
    [f"+model_params={PARAMS}", "+record=transfer"],
    ["+model_params=no_such_params.txt", "+record=transfer", "+points=2", "+csv=x.csv"],
])
def test_incomplete_runs_fail(binary, tmp_path, arguments):
    done = subprocess.run([str(binary), *arguments], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not (tmp_path / "x.csv").exists()
