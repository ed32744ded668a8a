"""trip.py against made-up records whose trip points are known."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trip  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
STEP = 1e-9


def record(path, trip_volts, start=-1e-3, step=50e-6, cycles=40, windows=1, blur=0.0, storage=None):
    """Staircase windows with a sensor that trips at trip_volts[k].

    As in the benches, the input for decision c changes at the falling edge before it, and dec
    settles 2 ns after the rising edge. Reading the input at the falling edge instead of the rising
    one would pair each decision with the next step and move every trip point by one step. blur
    moves the trip point up and down by that much on alternate cycles. storage[k] is the storage
    difference inside window k; outside the windows it reads 9.9 V, which no mean may pick up.
    """
    def staircase(cycle):
        window, position = divmod(cycle, cycles + 4)
        inside = 0 <= cycle and window < windows and 2 <= position < cycles + 2
        return inside, window, (start + step * (position - 2) if inside else 0.0)

    lines = ["time v(clk) v(dec) v(tap_a,tap_b) v(window)" + (" v(xdut.vcal_p,xdut.vcal_n)" if storage else "")]
    total = windows * (cycles + 4) + 2
    for index in range(int(total * PERIOD / STEP)):
        time = index * STEP
        phase = time % PERIOD
        inside, window, vin = staircase(int((time + 0.5 * PERIOD) // PERIOD))
        decided, decided_window, decided_vin = staircase(int((time - 2e-9) // PERIOD))
        cycle = int((time - 2e-9) // PERIOD)
        level = trip_volts[decided_window] + (blur if cycle % 2 else -blur) if decided else 0.0
        dec = VDD if decided and decided_vin > level else 0.0
        clock = VDD if phase < 0.5 * PERIOD else 0.0
        marker = VDD if inside else 0.0
        level_column = f" {storage[window] if inside else 9.9:.9e}" if storage else ""
        lines.append(f"{time:.6e} {clock:.3f} {dec:.3f} {vin:.6e} {marker:.3f}{level_column}")
    path.write_text("\n".join(lines) + "\n")


def test_known_trip(tmp_path):
    data = tmp_path / "trip.dat"
    record(data, [310e-6])
    trips = trip.trip_points(str(data), VDD)
    assert trips == [pytest.approx(325e-6, abs=1e-9)]


def test_negative_trip_keeps_sign(tmp_path):
    data = tmp_path / "trip.dat"
    record(data, [-420e-6])
    trips = trip.trip_points(str(data), VDD)
    assert trips[0] == pytest.approx(-425e-6, abs=1e-9)
    assert trip.figure("signed:0", trips) == pytest.approx(-425, abs=1e-3)
    assert trip.figure("abs:0", trips) == pytest.approx(425, abs=1e-3)


def test_difference_in_both_orders(tmp_path):
    data = tmp_path / "trip.dat"
    record(data, [110e-6, 310e-6], windows=2)
    trips = trip.trip_points(str(data), VDD)
    assert trip.figure("absdiff:0:1", trips) == pytest.approx(200, abs=1e-3)
    record(data, [310e-6, 110e-6], windows=2)
    trips = trip.trip_points(str(data), VDD)
    assert trip.figure("absdiff:0:1", trips) == pytest.approx(200, abs=1e-3)


def record_decisions(path, inputs, outcomes):
    """One staircase window with the given input and decision for each cycle, in that order."""
    lines = ["time v(clk) v(dec) v(tap_a,tap_b) v(window)"]
    cycles = len(inputs)
    for index in range(int((cycles + 2) * PERIOD / STEP)):
        time = index * STEP
        phase = time % PERIOD
        position = int((time + 0.5 * PERIOD) // PERIOD) - 1
        decided = int((time - 2e-9) // PERIOD) - 1
        vin = inputs[position] if 0 <= position < cycles else 0.0
        dec = VDD if 0 <= decided < cycles and outcomes[decided] else 0.0
        clock = VDD if phase < 0.5 * PERIOD else 0.0
        marker = VDD if 0 <= position < cycles else 0.0
        lines.append(f"{time:.6e} {clock:.3f} {dec:.3f} {vin:.6e} {marker:.3f}")
    path.write_text("\n".join(lines) + "\n")


STAIRCASE = [-100e-6 + 20e-6 * k for k in range(11)]


def test_clock_stopped_between_windows(tmp_path):
    # two windows 50 us apart with the clock stopped low between them, trip points 30 and 70 uV
    first = tmp_path / "first.dat"
    second = tmp_path / "second.dat"
    record_decisions(first, STAIRCASE, [0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1])
    record_decisions(second, STAIRCASE, [0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1])
    lines = first.read_text().splitlines()
    for line in second.read_text().splitlines()[1:]:
        fields = line.split()
        fields[0] = f"{float(fields[0]) + 50e-6:.6e}"
        lines.append(" ".join(fields))
    data = tmp_path / "trip.dat"
    data.write_text("\n".join(lines) + "\n")
    assert trip.trip_points(str(data), VDD) == [pytest.approx(30e-6, abs=1e-9), pytest.approx(70e-6, abs=1e-9)]


def test_clean_window_reads_midpoint(tmp_path):
    data = tmp_path / "trip.dat"
    record_decisions(data, STAIRCASE, [0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1])
    assert trip.trip_points(str(data), VDD) == [pytest.approx(30e-6, abs=1e-9)]


def test_window_switching_more_than_once_fails(tmp_path):
    # first 1 at -20 uV, last 0 at +40 uV
    data = tmp_path / "trip.dat"
    record_decisions(data, STAIRCASE, [0, 0, 0, 0, 1, 0, 1, 0, 1, 1, 1])
    with pytest.raises(trip.TripError, match=r"switches 5 times, 60\.0 uV between"):
        trip.trip_points(str(data), VDD)


def test_single_flipped_decision_fails(tmp_path):
    # one 0 among the ones: first 1 at +20 uV, last 0 at +60 uV
    data = tmp_path / "trip.dat"
    record_decisions(data, STAIRCASE, [0, 0, 0, 0, 0, 0, 1, 1, 0, 1, 1])
    with pytest.raises(trip.TripError, match=r"switches 3 times, 40\.0 uV between"):
        trip.trip_points(str(data), VDD)


def test_blurred_record_fails(tmp_path):
    # alternate cycles see the trip point 75 uV apart, as a loose solver did
    data = tmp_path / "trip.dat"
    record(data, [310e-6], blur=75e-6)
    with pytest.raises(trip.TripError, match="switches"):
        trip.trip_points(str(data), VDD)


def test_window_starting_above_trip_fails(tmp_path):
    data = tmp_path / "trip.dat"
    record(data, [-5e-3])
    with pytest.raises(trip.TripError, match="starts above"):
        trip.trip_points(str(data), VDD)


def test_window_never_tripping_fails(tmp_path):
    data = tmp_path / "trip.dat"
    record(data, [5e-3])
    with pytest.raises(trip.TripError, match="never reaches"):
        trip.trip_points(str(data), VDD)


def test_garbled_record_fails(tmp_path):
    data = tmp_path / "trip.dat"
    record(data, [310e-6])
    lines = data.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    data.write_text("\n".join(lines))
    with pytest.raises(trip.TripError, match="not a number"):
        trip.trip_points(str(data), VDD)


def test_missing_column_fails(tmp_path):
    data = tmp_path / "trip.dat"
    data.write_text("time v(clk) v(dec)\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(trip.TripError, match="no column"):
        trip.trip_points(str(data), VDD)


def test_command_line_fails_without_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/trip.py"), "offset_cal_uv=abs:0"],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_cal_uv" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    record(tmp_path / "trip.dat", [110e-6, 310e-6], windows=2)
    result = subprocess.run([sys.executable, str(ROOT / "benches/trip.py"), "offset_raw_uv=abs:0",
                             "drift_uv=absdiff:0:1"],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                            capture_output=True, text=True, check=True)
    assert result.stdout.split("\n")[:2] == ["offset_raw_uv = 125.00", "drift_uv = 200.00"]


# trip points 125 and 325 uV; the storage moves by -2.6 mV between them, so kcal = -0.0769231
@pytest.mark.parametrize("hold, drift", [(-130e-6, 10.0), (260e-6, 20.0)])
def test_calibration_gain_and_drift(tmp_path, hold, drift):
    data = tmp_path / "trip.dat"
    record(data, [110e-6, 310e-6, 310e-6], windows=3, storage=[0.010, 0.0074, 0.0074 + hold])
    found = trip.read_windows(str(data), VDD)
    trips = [value for value, _ in found]
    levels = [level for _, level in found]
    assert trip.figure("kcal:0:1", trips, levels) == pytest.approx(-0.0769231, rel=1e-5)
    assert trip.figure("kcal:1:0", trips, levels) == pytest.approx(-0.0769231, rel=1e-5)
    assert trip.figure("storage_uv:1:2", trips, levels) == pytest.approx(hold * 1e6, abs=1e-3)
    assert trip.figure("storage_uv:2:1", trips, levels) == pytest.approx(-hold * 1e6, abs=1e-3)
    assert trip.figure("drift:0:1:2", trips, levels) == pytest.approx(drift, rel=1e-4)


def tail_record(path, hold, tail_cycles):
    """Two windows (trip points 125 and 325 uV, storage 10 mV then 7.4 mV) and tail_cycles decisions
    after them, outside any window, with the storage moved by hold."""
    record(path, [110e-6, 310e-6], windows=2, storage=[0.010, 0.0074])
    lines = path.read_text().splitlines()
    inside = [index for index, line in enumerate(lines[1:], start=1) if float(line.split()[4]) > 0]
    lines = lines[:inside[-1] + 1]
    last = float(lines[-1].split()[0])
    for index in range(1, int(tail_cycles * PERIOD / STEP) + 1):
        time = last + index * STEP
        clock = VDD if (index * STEP) % PERIOD < 0.5 * PERIOD else 0.0
        # the first edge after the windows carries a 60 uV kick, as a clock restart does
        level = 0.0074 + hold + (60e-6 if index * STEP <= PERIOD else 0.0)
        lines.append(f"{time:.6e} {clock:.3f} 0.000 0.000000e+00 0.000 {level:.9e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("hold, drift", [(-130e-6, 10.0), (260e-6, 20.0)])
def test_drift_to_the_decisions_after_the_last_window(tmp_path, hold, drift):
    data = tmp_path / "trip.dat"
    tail_record(data, hold, 10)
    found, tail, _ = trip.read_record(str(data), VDD)
    trips = [value for value, _ in found]
    levels = [level for _, level in found]
    assert tail == pytest.approx(0.0074 + hold, abs=1e-12)
    assert trip.figure("storage_uv:1:tail", trips, levels, tail) == pytest.approx(hold * 1e6, abs=1e-3)
    assert trip.figure("drift:0:1:tail", trips, levels, tail) == pytest.approx(drift, rel=1e-4)


def test_tail_needs_decisions_after_the_last_window(tmp_path):
    data = tmp_path / "trip.dat"
    tail_record(data, -130e-6, 2)
    found, tail, _ = trip.read_record(str(data), VDD)
    assert tail is None
    with pytest.raises(trip.TripError, match="after the last window"):
        trip.figure("drift:0:1:tail", [value for value, _ in found], [level for _, level in found], tail)


def test_storage_rules_need_the_storage_column(tmp_path):
    data = tmp_path / "trip.dat"
    record(data, [110e-6, 310e-6], windows=2)
    found = trip.read_windows(str(data), VDD)
    with pytest.raises(trip.TripError, match="needs the storage"):
        trip.figure("kcal:0:1", [value for value, _ in found], [level for _, level in found])


def test_gain_without_a_storage_move_fails(tmp_path):
    data = tmp_path / "trip.dat"
    record(data, [110e-6, 310e-6], windows=2, storage=[0.010, 0.010])
    found = trip.read_windows(str(data), VDD)
    with pytest.raises(trip.TripError, match="moved only"):
        trip.figure("kcal:0:1", [value for value, _ in found], [level for _, level in found])


def test_command_line_prints_gain_and_drift(tmp_path):
    record(tmp_path / "trip.dat", [110e-6, 310e-6, 310e-6], windows=3, storage=[0.010, 0.0074, 0.00727])
    result = subprocess.run([sys.executable, str(ROOT / "benches/trip.py"), "kcal=kcal:0:1",
                             "storage_change_uv=storage_uv:1:2", "drift_uv=drift:0:1:2"],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                            capture_output=True, text=True, check=True)
    assert result.stdout.split("\n")[:3] == ["kcal = -0.076923", "storage_change_uv = -130.00",
                                            "drift_uv = 10.00"]


def cycles_record(path, cycles):
    """One (input, decision, inside a window) triple for each clock cycle, after one period with
    the clock held low, as the benches hold it through the preset."""
    lines = ["time v(clk) v(dec) v(tap_a,tap_b) v(window)"]
    for index in range(int((len(cycles) + 2) * PERIOD / STEP)):
        time = index * STEP - PERIOD
        if time < 0:
            lines.append(f"{index * STEP:.6e} 0.000 0.000 0.000000e+00 0.000")
            continue
        position = min(int((time + 0.5 * PERIOD) // PERIOD), len(cycles) - 1)
        decided = int((time - 2e-9) // PERIOD)
        vin, _, inside = cycles[position]
        dec = VDD if 0 <= decided < len(cycles) and cycles[decided][1] else 0.0
        clock = VDD if time % PERIOD < 0.5 * PERIOD else 0.0
        lines.append(f"{index * STEP:.6e} {clock:.3f} {dec:.3f} {vin:.6e} {VDD if inside else 0.0:.3f}")
    path.write_text("\n".join(lines) + "\n")


def reach_cycles(start, held, outcomes):
    """A window with its trip point 12.5 uV below start, then one decision for each outcome with
    the input held."""
    staircase = [-100e-6 + 25e-6 * k for k in range(8)]
    cycles = [(start + step, k >= 4, True) for k, step in enumerate(staircase)]
    cycles += [(held, bool(one), False) for one in outcomes]
    return cycles + [(held, False, False)]


# 26 decisions one way, then turning back about the held input every fifth decision
TURNING = [0] * 2 + [0] * 24 + [0, 0, 0, 0, 1] * 2


@pytest.mark.parametrize("start, held, outcomes", [(20e-3, -10e-3, TURNING),
                                                   (-10e-3, 20e-3, [1 - one for one in TURNING])])
def test_reach_to_the_held_input_both_ways(tmp_path, start, held, outcomes):
    data = tmp_path / "trip.dat"
    cycles_record(data, reach_cycles(start, held, outcomes))
    found, tail, run = trip.read_record(str(data), VDD)
    trips = [value for value, _ in found]
    assert trips == [pytest.approx(start - 12.5e-6, abs=1e-9)]
    expected = abs(held - start + 12.5e-6) * 1e6
    assert trip.figure("reach:0:2:34", trips, None, None, run) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(29987.5 if start > 0 else 30012.5, abs=1e-3)


def test_reach_that_never_turns_fails(tmp_path):
    data = tmp_path / "trip.dat"
    cycles_record(data, reach_cycles(20e-3, -10e-3, [0] * 36))
    found, tail, run = trip.read_record(str(data), VDD)
    with pytest.raises(trip.TripError, match="never turn, so the pump fell short of the 29988 uV"):
        trip.figure("reach:0:2:34", [value for value, _ in found], None, None, run)
    # a turn among the passed-over decisions does not count
    cycles_record(data, reach_cycles(20e-3, -10e-3, [1] + [0] * 35))
    found, tail, run = trip.read_record(str(data), VDD)
    with pytest.raises(trip.TripError, match="never turn"):
        trip.figure("reach:0:2:34", [value for value, _ in found], None, None, run)


def test_reach_with_a_stray_turn_or_no_one_way_start_fails(tmp_path):
    data = tmp_path / "trip.dat"
    # one stray decision mid-run, then one way again to the end
    cycles_record(data, reach_cycles(20e-3, -10e-3, [0] * 15 + [1] + [0] * 20))
    found, tail, run = trip.read_record(str(data), VDD)
    with pytest.raises(trip.TripError, match="does not end turning"):
        trip.figure("reach:0:2:34", [value for value, _ in found], None, None, run)
    # dithering from the start: the held input is where the trip point already was
    cycles_record(data, reach_cycles(20e-3, -10e-3, [0, 1] * 18))
    found, tail, run = trip.read_record(str(data), VDD)
    with pytest.raises(trip.TripError, match="does not start one way"):
        trip.figure("reach:0:2:34", [value for value, _ in found], None, None, run)


def test_reach_fails_on_a_short_run_a_moving_input_or_a_bad_rule(tmp_path):
    data = tmp_path / "trip.dat"
    cycles_record(data, reach_cycles(20e-3, -10e-3, TURNING))
    found, tail, run = trip.read_record(str(data), VDD)
    trips = [value for value, _ in found]
    with pytest.raises(trip.TripError, match="36 decisions after the last window, 192 wanted"):
        trip.figure("reach:0:2:192", trips, None, None, run)
    with pytest.raises(trip.TripError, match="is not reach"):
        trip.figure("reach:0:2", trips, None, None, run)
    with pytest.raises(trip.TripError, match="not there"):
        trip.figure("reach:1:2:34", trips, None, None, run)
    moving = [(-10e-3 + 1e-3 * k, one) for k, (_, one) in enumerate(run)]
    with pytest.raises(trip.TripError, match="not held"):
        trip.figure("reach:0:2:34", trips, None, None, moving)


def test_command_line_prints_reach(tmp_path):
    cycles_record(tmp_path / "trip.dat", reach_cycles(20e-3, -10e-3, TURNING))
    result = subprocess.run([sys.executable, str(ROOT / "benches/trip.py"), "offset_start_uv=abs:0",
                             "reach_uv=reach:0:2:34"],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["offset_start_uv = 19987.50", "reach_uv = 29987.50"]
