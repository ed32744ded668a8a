"""The model's Verilator testbench on the hand-written parameters of tests/cases/model/params_tt.txt."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

PARAMS = ROOT / "tests/cases/model/params_tt.txt"
SOURCES = ["model/model_bench.sv", "model/tsuba_model.sv", "rtl/sequencer.sv"]
# k_cal, k3_cal, k5_cal and gain_span_v of the case parameters
GAIN = (0.0474, 0.06, 0.45, 0.35)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_bench")
    subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--build-jobs", "2",
                    "--top-module", "model_bench", "--Mdir", str(folder / "obj"), "-o", "../model_bench"]
                   + SOURCES, cwd=ROOT, check=True, capture_output=True)
    return folder / "model_bench"


def run(binary, *arguments):
    done = subprocess.run([str(binary), f"+model_params={PARAMS}", *arguments], capture_output=True, text=True,
                          check=True, timeout=300)
    assert "model_bench finished" in done.stdout
    return bench.model_lines(done.stdout)


def test_steps_are_32_decisions_one_way(binary):
    lines = run(binary, "+coarse_p=1.2", "+coarse_n=0.96", "+fine_p=1.1", "+fine_n=1.0")["step"]
    coarse, fine = lines
    assert coarse["ones"] == fine["ones"] == 32
    assert coarse["resolved"] == fine["resolved"] == 32
    # fine steps of 80 uV on each node at every level
    assert fine["start_p"] - fine["end_p"] == pytest.approx(32 * 80e-6, abs=1e-9)
    assert fine["end_n"] - fine["start_n"] == pytest.approx(32 * 80e-6, abs=1e-9)
    # coarse steps from the tables at each node's own voltage, one at a time
    levels = [0.792, 0.936, 1.08, 1.224, 1.368]
    down = list(zip(levels, [0.70, 1.43, 2.16, 2.89, 3.62]))
    up = list(zip(levels, [3.62, 2.89, 2.16, 1.43, 0.70]))
    p, n = 1.2, 0.96
    for _ in range(32):
        p -= bench.interpolate(down, p) * 1e-3
        n += bench.interpolate(up, n) * 1e-3
    assert coarse["end_p"] == pytest.approx(p, abs=1e-8)
    assert coarse["end_n"] == pytest.approx(n, abs=1e-8)
    # the storage's share of the input at 0.24 V: 11376 + 829.44 + 358.32 uV
    assert coarse["cal_start_uv"] == pytest.approx(12563.76, abs=0.01)
    assert fine["cal_start_uv"] == pytest.approx(bench.calibration_uv(GAIN, 0.1), abs=1e-3)
    assert coarse["cal_end_uv"] == pytest.approx(bench.calibration_uv(GAIN, p - n), abs=1e-3)


def test_gain_follows_the_tangent_beyond_the_span(binary):
    # 0.5 V is 0.15 V past the span: 21525.98 uV at 0.35 V and 103214.06 uV/V beyond
    coarse, fine = run(binary, "+coarse_p=1.33", "+coarse_n=0.83", "+fine_p=0.83", "+fine_n=1.33")["step"]
    assert coarse["cal_start_uv"] == pytest.approx(21525.98 + 0.15 * 103214.06, abs=0.01)
    assert fine["cal_start_uv"] == pytest.approx(-(21525.98 + 0.15 * 103214.06), abs=0.01)
    assert coarse["ones"] == 32 and fine["ones"] == 0


def test_conversions_and_calibrations(binary):
    lines = run(binary, "+demo", "+residual", "+residual_seeds=2")
    counts = {line["vin_uv"]: line["count"] for line in lines["conversion"]}
    assert all(line["done"] == 1 and line["range"] == 0 for line in lines["conversion"])
    # about 65536 x 0.4 / 185 uV = 142 counts a uV about half of 2^16, at least 6 sigma of each
    # count from the expected value
    assert counts[0.0] == pytest.approx(32768, abs=800)
    assert counts[20.0] - counts[0.0] == pytest.approx(2830, abs=1100)
    assert counts[0.0] - counts[-20.0] == pytest.approx(2830, abs=1100)
    residuals = lines["calibration"]
    assert len(residuals) == 12
    assert {line["offset_uv"] for line in residuals} == {4000.0, -4000.0, 12000.0, -12000.0, 20000.0, -20000.0}
    assert all(line["done"] == 1 and abs(line["residual_uv"]) < 1000 for line in residuals)


def params_without(tmp_path, name, extra=""):
    text = "".join(line for line in PARAMS.read_text().splitlines(keepends=True) if not line.startswith(name + " "))
    path = tmp_path / "params.txt"
    path.write_text(text + extra)
    return path


@pytest.mark.parametrize("name, extra, message", [
    ("k5_cal", "", "gives 13 of the 14 parameters"),
    ("gain_span_v", "gain_span_v 0\n", "gain_span_v must be positive"),
    ("k5_cal", "k3_cal 0.06\n", "k3_cal given twice"),
    ("k3_cal", "k3_cal 6e-2x\n", "k3_cal needs a value"),
    ("level_v", "level_v 0.792 0.936 1.08 1.224 1.368 1.5\n", "level_v needs 5 values"),
    ("k3_cal", "k3_cal\n", "k3_cal needs a value"),
])
def test_missing_or_garbled_parameter_is_fatal(binary, tmp_path, name, extra, message):
    path = params_without(tmp_path, name, extra)
    done = subprocess.run([str(binary), f"+model_params={path}", "+demo"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "model_bench finished" not in done.stdout
