"""memory.py against made-up records of a latch whose memory is known."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import memory  # noqa: E402
from trip import TripError  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
STEP = 0.5e-9


def schedule(trip, repeat, rounds=9, force=250e-6, first_step=64e-6, broken=None):
    """Decisions as the bench makes them: role, input and outcome of each, in order.

    The latch trips at trip - repeat / 2 after a 1 and at trip + repeat / 2 after a 0, so a
    positive repeat makes a decision tend to repeat the last one. broken names a role whose
    decisions all come out as 1, whatever their input.
    """
    decisions = []
    last = False
    estimates = {2: 0.0, 4: 0.0}
    for round_index in range(rounds):
        step = first_step / 2 ** round_index
        for role in (1, 2, 3, 4):
            test = role + (role % 2)
            vin = estimates[test] + (force if role == 1 else -force if role == 3 else 0.0)
            level = trip - repeat / 2 if last else trip + repeat / 2
            one = vin > level or role == broken
            if role in (2, 4):
                estimates[role] += -step if one else step
            decisions.append((role, vin, one))
            last = one
    return decisions


def write(path, decisions, lead=2, drop=None):
    """wrdata columns: the input and role change 4 ns before each edge, dec settles 2 ns after."""
    def at(cycle):
        index = cycle - lead
        return decisions[index] if 0 <= index < len(decisions) else (0, 0.0, False)

    columns = ["v(clk)", "v(dec)", "v(tap_a,tap_b)", "v(role)"]
    if drop:
        columns.remove(drop)
    lines = ["time " + " ".join(columns)]
    total = len(decisions) + lead + 2
    for index in range(int(total * PERIOD / STEP)):
        time = index * STEP
        role, vin, _ = at(int((time + 4e-9) // PERIOD))
        _, _, one = at(int((time - 2e-9) // PERIOD))
        values = {"v(clk)": VDD if time % PERIOD < 0.5 * PERIOD else 0.0,
                  "v(dec)": VDD if one else 0.0, "v(tap_a,tap_b)": vin, "v(role)": float(role)}
        lines.append(f"{time:.6e} " + " ".join(f"{values[name]:.9e}" for name in columns))
    path.write_text("\n".join(lines) + "\n")


def run(path):
    return memory.memory(memory.decisions(str(path), VDD))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "memory.py")],
                          capture_output=True, text=True, env=environment)


def test_known_memory(tmp_path):
    data = tmp_path / "memory.dat"
    write(data, schedule(trip=30e-6, repeat=12e-6))
    after_one, after_zero = run(data)
    assert after_one == pytest.approx(24e-6, abs=0.3e-6)
    assert after_zero == pytest.approx(36e-6, abs=0.3e-6)
    assert (after_zero - after_one) * 1e6 == pytest.approx(12, abs=0.5)


def test_alternating_memory_keeps_sign(tmp_path):
    data = tmp_path / "memory.dat"
    write(data, schedule(trip=-50e-6, repeat=-20e-6))
    after_one, after_zero = run(data)
    assert after_one == pytest.approx(-40e-6, abs=0.3e-6)
    assert (after_zero - after_one) * 1e6 == pytest.approx(-20, abs=0.5)


def test_no_memory(tmp_path):
    data = tmp_path / "memory.dat"
    write(data, schedule(trip=5e-6, repeat=0.0))
    after_one, after_zero = run(data)
    assert abs(after_zero - after_one) < 0.5e-6


def test_forced_decision_that_fails(tmp_path):
    data = tmp_path / "memory.dat"
    write(data, schedule(trip=0.0, repeat=0.0, broken=3))
    with pytest.raises(TripError, match="forced to 0"):
        run(data)


def test_search_out_of_range(tmp_path):
    data = tmp_path / "memory.dat"
    write(data, schedule(trip=200e-6, repeat=0.0))
    with pytest.raises(TripError, match="never crossed"):
        run(data)


def test_zero_above_one(tmp_path):
    decisions = schedule(trip=0.0, repeat=0.0)
    role, vin, _ = decisions[-1]
    decisions[-1] = (role, vin + 300e-6, False)
    data = tmp_path / "memory.dat"
    write(data, decisions)
    with pytest.raises(TripError, match="read a 0"):
        run(data)


def test_overlap_within_a_step(tmp_path):
    decisions = schedule(trip=0.0, repeat=0.0)
    ones = [vin for role, vin, one in decisions if role == 2 and one]
    decisions.append((1, 250e-6, True))
    decisions.append((2, min(ones) + 0.3e-6, False))
    data = tmp_path / "memory.dat"
    write(data, decisions)
    after_one, _ = run(data)
    assert after_one == pytest.approx(min(ones) + 0.15e-6, abs=0.01e-6)


def test_missing_role_column(tmp_path):
    data = tmp_path / "memory.dat"
    write(data, schedule(trip=0.0, repeat=0.0), drop="v(role)")
    with pytest.raises(TripError, match="no column"):
        run(data)


def test_garbled_record_fails_the_script(tmp_path):
    data = tmp_path / "memory.dat"
    write(data, schedule(trip=0.0, repeat=0.0))
    lines = data.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    data.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "memory_uv" not in result.stdout


def test_missing_record_fails_the_script(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "memory_uv" not in result.stdout


def test_script_prints_magnitude(tmp_path):
    write(tmp_path / "memory.dat", schedule(trip=10e-6, repeat=-8e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["memory_signed_uv"]) == pytest.approx(-8, abs=0.5)
    assert float(figures["memory_uv"]) == pytest.approx(8, abs=0.5)
