"""make model picks the committed parameters of a corner, or a given file, and fails without one."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("arguments, path", [
    ((), "model/params_tt.txt"),
    (("CORNER=ss_hot",), "model/params_ss_hot.txt"),
    (("CORNER=ss_hot", "MODEL_PARAMS=/tmp/run/model_params.txt"), "/tmp/run/model_params.txt"),
    (("MODEL_PARAMS=/tmp/run/model_params.txt", "CORNER=ff_hot"), "/tmp/run/model_params.txt"),
])
def test_model_parameter_file(arguments, path):
    done = make("-n", "model", *arguments)
    assert done.returncode == 0, done.stderr
    assert f"build/model/model_bench +model_params={path} +demo" in done.stdout


@pytest.mark.parametrize("argument", ["CORNER=nowhere", "MODEL_PARAMS=model/params_nowhere.txt", "CORNER="])
def test_missing_parameter_file_fails(argument):
    # the binary counts as built, so the run stops at the file check
    done = make("-o", "build/model/model_bench", "model", argument)
    assert done.returncode != 0
    assert "no parameter file" in done.stdout
