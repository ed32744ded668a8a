"""model/bench.py against made-up deck output, records and model lines whose answers are known."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

CASES = ROOT / "tests/cases/model"
VDD = 1.8
PERIOD = 10e-9


# printed figures

def test_printed_figures():
    found = bench.printed("noise_uv = 184.585\nm_vmid = 1.08e+00 at= 4e-08\ngain_tap = 8.2566\n")
    assert bench.one(found, "noise_uv") == 184.585
    assert bench.one(found, "gain_tap") == 8.2566
    assert "m_vmid" not in found


@pytest.mark.parametrize("text", ["", "noise_uv = failed\n", "noise_uv = 1\nnoise_uv = 2\n", "noise_uv =\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.one(bench.printed(text), "noise_uv")


# decision time

def test_unresolved_band():
    # 100 uV * exp(-(5 - 3) ns / 0.2 ns)
    assert bench.unresolved_uv(3.0, 200.0) == pytest.approx(100 * math.exp(-10), rel=1e-12)
    # a resolve time late by 1 ns and a time constant twice as long widen the band
    assert bench.unresolved_uv(4.0, 400.0) == pytest.approx(100 * math.exp(-2.5), rel=1e-12)


def test_unresolved_band_needs_a_time_constant():
    with pytest.raises(bench.BenchError):
        bench.unresolved_uv(3.0, 0.0)


# step tables

def pump_text():
    return (CASES / "pump_linear.txt").read_text()


def test_step_tables_from_linear_steps():
    # pump_linear.txt holds, for each block, the mean step of steps linear in the storage voltage,
    # which is the step at the middle of the block's twelve decisions
    levels, tables = bench.step_tables(bench.printed(pump_text()), VDD)
    assert levels == pytest.approx([0.792, 0.936, 1.08, 1.224, 1.368])
    lines = {"coarse_up_mv": (6e-3, -4e-3), "coarse_down_mv": (-1e-3, 4e-3),
             "fine_up_mv": (90e-6, -10e-6), "fine_down_mv": (70e-6, 10e-6)}
    for name, (constant, slope) in lines.items():
        expected = [(constant + slope * level) * 1e3 for level in levels]
        assert tables[name] == pytest.approx(expected, rel=1e-6), name


def test_step_table_with_a_missing_block_fails():
    text = pump_text().replace("fine_down_uv_3", "fine_down_3")
    with pytest.raises(bench.BenchError):
        bench.step_tables(bench.printed(text), VDD)


def test_step_table_with_a_reversed_step_fails():
    text = "\n".join(line if not line.startswith("coarse_up_uv_2") else "coarse_up_uv_2 = -2207.4"
                     for line in pump_text().split("\n"))
    with pytest.raises(bench.BenchError):
        bench.step_tables(bench.printed(text), VDD)


def test_interpolation_runs_along_the_end_segments():
    points = [(1.0, 2.0), (2.0, 4.0), (3.0, 5.0)]
    assert bench.interpolate(points, 1.5) == pytest.approx(3.0)
    assert bench.interpolate(points, 0.0) == pytest.approx(0.0)
    assert bench.interpolate(points, 4.0) == pytest.approx(6.0)


# trip points

def staircase(trip, start, step=5e-6, count=16):
    return [(start + step * index, start + step * index > trip) for index in range(count)]


def test_trip_point_of_a_clean_switch():
    decisions = staircase(trip=-3.48e-3 + 1e-6, start=-3.52e-3)
    # the last 0 is at -3.52 mV + 8 steps, the first 1 one step above
    assert bench.trip_point(decisions) == pytest.approx(-3.52e-3 + 8.5 * 5e-6, abs=1e-12)


def test_trip_point_of_a_blurred_switch_is_the_point_of_equal_odds():
    inputs = [index * 1e-6 for index in range(8)]
    outcomes = [False, False, False, True, False, True, True, True]
    # one 1 below and one 0 above the point between the fourth and fifth decisions
    assert bench.trip_point(list(zip(inputs, outcomes))) == pytest.approx(3.5e-6, abs=1e-15)


@pytest.mark.parametrize("outcomes", [
    [True, False, False, False, True, True, True, True],     # starts above
    [False, False, False, False, True, True, True, False],   # ends below
    [False, False, True, False, False, True, False, True, True, True],  # to and fro over 5 of 9 steps
    [False, False, True, True],                              # too short
])
def test_trip_point_fails_on_a_bad_window(outcomes):
    with pytest.raises(bench.BenchError):
        bench.trip_point([(index * 1e-6, one) for index, one in enumerate(outcomes)])


# records

class Record:
    """A transient record with a rising clock edge at each listed time. Each decision's input and
    marks are set 4.9 ns before its edge and dec settles 1 ns after it; the storage written at a
    decision is the one it sees at its edge."""

    def __init__(self, names):
        self.names = names
        self.rows = []
        self.dec = 0.0

    def decision(self, edge, vin, one, **marks):
        values = dict(marks, vin=vin)
        new_dec = VDD if one else 0.0
        for offset, clock, dec in ((-4.9e-9, 0, self.dec), (-0.05e-9, 0, self.dec), (0.05e-9, VDD, self.dec),
                                   (0.9e-9, VDD, self.dec), (1.1e-9, VDD, new_dec), (4.95e-9, VDD, new_dec),
                                   (5.05e-9, 0, new_dec)):
            self.rows.append([edge + offset, clock, dec] + [values.get(name, 0.0) for name in self.names])
        self.dec = new_dec

    def write(self, path, header):
        lines = [" ".join(["time", "v(clk)", "v(dec)"] + header)]
        lines += [" ".join(f"{value:.12e}" for value in row) for row in self.rows]
        path.write_text("\n".join(lines) + "\n")


HOLD_COLUMNS = ["v(tap_a,tap_b)", "v(window)", "v(xdut.vcal_p,xdut.vcal_n)"]


def hold_record(path, trip, storage_change, kick=0.0):
    """60 decisions, the first staircase at 2 to 9, then 100 us with the clock stopped and 12 more
    decisions. The storage difference is 1 mV before the hold and moves by storage_change over it,
    and the first decision after the hold sees a kick."""
    record = Record(["vin", "window", "storage"])
    for cycle in range(60):
        inside = 2 <= cycle < 10
        vin = trip - 17.5e-6 + 5e-6 * (cycle - 2) if inside else 0.0
        record.decision(1.5e-6 + cycle * PERIOD, vin, vin > trip, window=VDD if inside else 0.0, storage=1e-3)
    for cycle in range(12):
        level = 1e-3 + storage_change + (kick if cycle == 0 else 0.0)
        record.decision(1.5e-6 + (10060 + cycle) * PERIOD, 0.0, False, storage=level)
    record.write(path, HOLD_COLUMNS)


@pytest.mark.parametrize("change", [40e-6, -40e-6])
def test_hold_reading(tmp_path, change):
    path = tmp_path / "trip.dat"
    hold_record(path, trip=-22.3e-6, storage_change=change, kick=60e-6)
    offset, drift, hold_us = bench.hold_reading(path, VDD, 0.05)
    # the staircase switches between -24.8 and -19.8 uV, and the offset is minus the trip point
    assert offset == pytest.approx(22.3, abs=1e-6)
    assert hold_us == pytest.approx(100.01, abs=1e-6)
    # 0.05 times 40 uV over 100.01 us, with the sign of the storage move
    assert drift == pytest.approx(0.05 * change * 1e6 / 100.01, rel=1e-9)


def test_hold_reading_without_a_hold_fails(tmp_path):
    path = tmp_path / "trip.dat"
    record = Record(["vin", "window", "storage"])
    for cycle in range(20):
        inside = 2 <= cycle < 10
        vin = -1e-6 * (6 - cycle) if inside else 0.0
        record.decision(1e-6 + cycle * PERIOD, vin, vin > 0, window=VDD if inside else 0.0, storage=1e-3)
    record.write(path, HOLD_COLUMNS)
    with pytest.raises(bench.BenchError):
        bench.hold_reading(path, VDD, 0.05)


def test_hold_reading_without_the_storage_fails(tmp_path):
    path = tmp_path / "trip.dat"
    hold_record(path, trip=0.0, storage_change=1e-6)
    text = path.read_text().replace("v(xdut.vcal_p,xdut.vcal_n)", "v(storage)")
    path.write_text(text)
    with pytest.raises(bench.TripError):
        bench.hold_reading(path, VDD, 0.05)


STEP_COLUMNS = ["v(tap_a,tap_b)", "v(window)", "v(first_search)", "v(pump_en)", "v(fine)", "v(xdut.vcal_p)",
                "v(xdut.vcal_n)"]
K_CAL = 0.05
OFFSET = 0.4e-3


def step_record(path, vcal_p=1.23, vcal_n=0.93, coarse=2.5e-3, fine=80e-6, flip=None):
    """A sensor whose trip point is -(OFFSET + K_CAL * (vcal_p - vcal_n)). A search of 14 decisions
    ends 0.5 uV below it, 32 coarse pumped decisions follow, a staircase of 16 decisions 5 uV apart
    from 38 uV below the trip point, 32 fine pumped decisions and another staircase. Each pumped
    decision moves both nodes by the step towards balance. flip names a pumped decision that goes
    the other way."""
    record = Record(["vin", "window", "first", "pump", "fine", "p", "n"])
    edge = 1e-6
    trips = []
    pumped = 0
    for block in range(3):
        trip = -(OFFSET + K_CAL * (vcal_p - vcal_n))
        trips.append(trip - 0.5e-6)
        if block == 0:
            for index in range(14):
                vin = trip - 0.5e-6 + (1e-3 * 2.0 ** -index * (-1) ** index if index < 13 else 0.0)
                record.decision(edge, vin, vin > trip, first=VDD, p=vcal_p, n=vcal_n)
                edge += PERIOD
        else:
            # midway between the eighth decision, 3 uV below, and the ninth, 2 uV above
            for index in range(16):
                vin = trip - 38e-6 + 5e-6 * index
                record.decision(edge, vin, vin > trip, window=VDD, p=vcal_p, n=vcal_n)
                edge += PERIOD
        if block == 2:
            break
        for _ in range(4):
            record.decision(edge, 0.0, True, p=vcal_p, n=vcal_n)
            edge += PERIOD
        size = coarse if block == 0 else fine
        for _ in range(32):
            one = pumped != flip
            record.decision(edge, 0.0, one, pump=VDD, fine=VDD * block, p=vcal_p, n=vcal_n)
            vcal_p -= size if one else -size
            vcal_n += size if one else -size
            pumped += 1
            edge += PERIOD
        for _ in range(4):
            record.decision(edge, 0.0, True, p=vcal_p, n=vcal_n)
            edge += PERIOD
    record.write(path, STEP_COLUMNS)
    return trips


def test_step_reading(tmp_path):
    path = tmp_path / "step.dat"
    expected = step_record(path)
    trips, found = bench.step_reading(path, VDD)
    assert trips == pytest.approx(expected, abs=1e-12)
    # 32 coarse decisions narrow the storage difference by 2 x 32 x 2.5 mV, which raises the trip
    # point by 0.05 x 160 mV
    assert trips[1] - trips[0] == pytest.approx(8e-3, abs=1e-9)
    assert trips[2] - trips[1] == pytest.approx(0.05 * 64 * 80e-6, abs=1e-9)
    assert found["coarse"]["start"] == pytest.approx((1.23, 0.93))
    assert found["coarse"]["end"] == pytest.approx((1.15, 1.01))
    assert found["fine"]["start"] == pytest.approx((1.15, 1.01))
    assert found["fine"]["end"] == pytest.approx((1.15 - 32 * 80e-6, 1.01 + 32 * 80e-6))
    assert found["coarse"]["ones"] == found["fine"]["ones"] == 32


def test_step_reading_fails_on_a_decision_the_other_way(tmp_path):
    path = tmp_path / "step.dat"
    step_record(path, flip=40)
    with pytest.raises(bench.BenchError):
        bench.step_reading(path, VDD)


@pytest.mark.parametrize("old, new", [("v(fine)", "v(fine_s)"), ("v(first_search)", "v(search)")])
def test_step_reading_fails_on_a_missing_column(tmp_path, old, new):
    path = tmp_path / "step.dat"
    step_record(path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(bench.TripError):
        bench.step_reading(path, VDD)


LINEAR = (K_CAL, 0.0, 0.0, 1.0)


def model_steps(coarse=2.5e-3, fine=80e-6, gain=LINEAR):
    """The model's step lines for steps of the given size, with the storage's share of the input
    before and after each stretch through gain (k_cal, k3_cal, k5_cal, gain_span_v), all within
    the span."""
    steps = [{"fine": 0.0, "start_p": 1.23, "start_n": 0.93, "end_p": 1.23 - 32 * coarse,
              "end_n": 0.93 + 32 * coarse, "ones": 32.0, "resolved": 32.0},
             {"fine": 1.0, "start_p": 1.15, "start_n": 1.01, "end_p": 1.15 - 32 * fine,
              "end_n": 1.01 + 32 * fine, "ones": 32.0, "resolved": 32.0}]
    k_cal, k3_cal, k5_cal, _ = gain
    for step in steps:
        for end in ("start", "end"):
            difference = step[f"{end}_p"] - step[f"{end}_n"]
            step[f"cal_{end}_uv"] = 1e6 * (k_cal * difference + k3_cal * difference ** 3 + k5_cal * difference ** 5)
    return steps


@pytest.mark.parametrize("coarse, fine, coarse_error, fine_error", [
    (2.25e-3, 84e-6, -10.0, 5.0),    # the coarse error is the larger
    (2.45e-3, 68e-6, -2.0, -15.0),   # the fine one is
])
def test_step_errors(tmp_path, coarse, fine, coarse_error, fine_error):
    path = tmp_path / "step.dat"
    step_record(path)
    trips, transistor = bench.step_reading(path, VDD)
    found, worst = bench.step_errors(trips, transistor, model_steps(coarse, fine), LINEAR)
    assert found["coarse"]["transistor_uv"] == pytest.approx(250.0, abs=1e-6)
    assert found["fine"]["transistor_uv"] == pytest.approx(8.0, abs=1e-6)
    assert found["coarse"]["storage_uv"] == pytest.approx(250.0, abs=1e-6)
    assert found["coarse"]["error_pct"] == pytest.approx(coarse_error, abs=1e-6)
    assert found["fine"]["error_pct"] == pytest.approx(fine_error, abs=1e-6)
    assert worst == pytest.approx(max(abs(coarse_error), abs(fine_error)), abs=1e-6)


def test_step_errors_through_a_nonlinear_gain(tmp_path):
    # The transistors' gain is linear and the model's is not. The coarse stretch narrows the storage
    # difference from 0.30 V to 0.14 V, where 0.05 D + 0.1 D^3 + 0.5 D^5 falls by 11.6137 mV, so
    # 362.93 uV a decision against the transistors' 250 uV. The fine one, 0.14 V to 0.13488 V, falls
    # by 0.2560 + 0.0290 + 0.0046 mV, 9.050 uV a decision against 8 uV.
    gain = (K_CAL, 0.1, 0.5, 0.35)
    path = tmp_path / "step.dat"
    step_record(path)
    trips, transistor = bench.step_reading(path, VDD)
    found, worst = bench.step_errors(trips, transistor, model_steps(gain=gain), gain)
    assert found["coarse"]["model_uv"] == pytest.approx(362.93, abs=0.01)
    assert found["coarse"]["storage_uv"] == pytest.approx(362.93, abs=0.01)
    assert found["coarse"]["error_pct"] == pytest.approx(45.17, abs=0.01)
    assert found["fine"]["model_uv"] == pytest.approx(9.050, abs=0.002)
    assert found["fine"]["error_pct"] == pytest.approx(13.12, abs=0.03)
    assert worst == pytest.approx(45.17, abs=0.01)


def test_step_errors_fail_when_the_model_turns(tmp_path):
    path = tmp_path / "step.dat"
    step_record(path)
    trips, transistor = bench.step_reading(path, VDD)
    steps = model_steps()
    steps[1]["ones"] = 31.0
    with pytest.raises(bench.BenchError):
        bench.step_errors(trips, transistor, steps, LINEAR)


# calibration gain far from balance

def gain_text(k_cal=0.0474, k3_cal=0.06, k5_cal=0.45, diffs=(0.176, -0.1745, 0.352, -0.3505), even=0.0,
              offset=30e-6):
    """The gain deck's output for a sensor whose trip point is -(offset + k_cal D + k3_cal D^3 +
    k5_cal D^5 + even D^2), with every check passed."""
    lines = []
    for index, difference in enumerate(diffs, start=1):
        trip = -(offset + k_cal * difference + k3_cal * difference ** 3 + k5_cal * difference ** 5
                 + even * difference ** 2)
        lines += [f"trip_{index} = {trip:.9g}", f"diff_{index} = {difference:.9g}",
                  f"check_low_{index} = 3.4e-07", f"check_high_{index} = 1.8",
                  f"ready_low_{index} = 1.8", f"ready_high_{index} = 1.79"]
    return "\n".join(lines) + "\n"


def test_gain_terms_known_answer():
    k3_cal, k5_cal, span, points = bench.gain_terms(bench.printed(gain_text()), 0.0474, VDD)
    assert k3_cal == pytest.approx(0.06, rel=1e-5)
    assert k5_cal == pytest.approx(0.45, rel=1e-5)
    assert span == 0.3505
    assert [difference for difference, _ in points] == pytest.approx([0.176, -0.1745, 0.352, -0.3505])


def test_gain_terms_cancel_an_even_part():
    # with equal storage differences of either sign, an even part of the gain drops out
    text = gain_text(diffs=(0.175, -0.175, 0.35, -0.35), even=0.02)
    k3_cal, k5_cal, _, _ = bench.gain_terms(bench.printed(text), 0.0474, VDD)
    assert k3_cal == pytest.approx(0.06, rel=1e-5)
    assert k5_cal == pytest.approx(0.45, rel=1e-5)


@pytest.mark.parametrize("diffs", [(-0.1745, 0.176, 0.352, -0.3505), (0.352, -0.3505, 0.176, -0.1745),
                                   (-0.3505, 0.352, -0.1745, 0.176)])
def test_gain_terms_in_either_order(diffs):
    k3_cal, k5_cal, span, _ = bench.gain_terms(bench.printed(gain_text(diffs=diffs)), 0.0474, VDD)
    assert k3_cal == pytest.approx(0.06, rel=1e-5)
    assert k5_cal == pytest.approx(0.45, rel=1e-5)
    assert span == 0.3505


def test_gain_terms_of_a_linear_gain_are_zero():
    k3_cal, k5_cal, _, _ = bench.gain_terms(bench.printed(gain_text(k3_cal=0.0, k5_cal=0.0)), 0.0474, VDD)
    assert abs(k3_cal) < 1e-6 and abs(k5_cal) < 1e-5


@pytest.mark.parametrize("old, new", [
    ("trip_3 = ", "trip3 = "),                  # missing
    ("diff_2 = -0.1745", "diff_2 = nan"),       # garbled
    ("check_high_4 = 1.8", "check_high_4 = 0.9"),   # the check above the result did not resolve
    ("check_low_1 = 3.4e-07", "check_low_1 = 1.8"),  # the check below it went the wrong way
    ("diff_2 = -0.1745", "diff_2 = 0.1745"),    # a pair of one sign
    ("ready_high_3 = 1.79", "ready_high_3 = 0.2"),  # a check that did not resolve
    ("ready_low_2 = 1.8", "ready_low_2 = x"),
])
def test_gain_terms_fail_on_bad_deck_output(old, new):
    text = gain_text()
    assert old in text
    with pytest.raises(bench.BenchError):
        bench.gain_terms(bench.printed(text.replace(old, new)), 0.0474, VDD)


def test_gain_that_turns_within_the_span_fails():
    # slope 0.0474 + 0.18 D^2 - 5 D^4 falls to zero near 0.34 V
    with pytest.raises(bench.BenchError):
        bench.gain_terms(bench.printed(gain_text(k5_cal=-1.0, diffs=(0.18, -0.18, 0.36, -0.36))), 0.0474, VDD)
    # and near 0.45 V with -2 D^4, beyond the span, where the model follows the tangent
    bench.gain_terms(bench.printed(gain_text(k5_cal=-0.4)), 0.0474, VDD)


@pytest.mark.parametrize("difference, expected", [
    (0.2, 9480 + 480 + 144),                    # 0.0474 D + 0.06 D^3 + 0.45 D^5
    (0.5, 21525.99 + 0.15 * 103214.0),          # at 0.35 V, then along the slope there
    (-0.5, -(21525.99 + 0.15 * 103214.0)),
])
def test_calibration_follows_the_tangent_beyond_the_span(difference, expected):
    assert bench.calibration_uv((0.0474, 0.06, 0.45, 0.35), difference) == pytest.approx(expected, abs=0.01)


def test_largest_storage_difference():
    assert bench.gain_diff(0.0474) == 0.35
    assert bench.gain_diff(0.0938) == pytest.approx(0.02 / 0.0938)


# storage imbalance of the step deck

def test_planned_start_is_the_least_that_stays_one_way():
    levels = [0.792, 0.936, 1.08, 1.224, 1.368]
    tables = {"coarse_up_mv": [2.5] * 5, "coarse_down_mv": [2.5] * 5,
              "fine_up_mv": [0.08] * 5, "fine_down_mv": [0.08] * 5}
    p, n = bench.planned_start(0.05, -100.0, 1.08, levels, tables)
    # 64 decisions narrow the difference by 2 x 32 x 2.58 mV = 165.12 mV, 8.256 mV at the input.
    # The end must stay 2.064 mV (a quarter of that) above balance, with -0.1 mV of offset:
    # 0.05 (D - 0.16512) - 0.1 mV >= 2.064 mV gives D >= 0.20840 V, so 0.21 V.
    assert p - n == pytest.approx(0.21, abs=1e-9)
    assert (p + n) / 2 == pytest.approx(1.08, abs=1e-12)


# deck assembly

def test_flatten_drops_the_supplied_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/pump.sp").write_text("* pump\n.subckt pump a b\nR1 a b 1k\n.ends pump\n")
    (tmp_path / "cells/top.sp").write_text("* top\n.include pump.sp\n.subckt top a b\nXp a b pump\n.ends top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include cells/top.sp\nXtop 1 0 top\nV1 1 0 $ROOT\n.end\n")
    lines = list(bench.flatten(deck, {"pump"}))
    assert ".subckt top a b" in lines
    assert not any("R1" in line for line in lines)
    assert f"V1 1 0 {bench.ROOT}" in lines
    assert ".end" not in lines


def test_flatten_fails_on_a_missing_include_or_a_mixed_file(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include nowhere.sp\n")
    with pytest.raises(bench.BenchError):
        list(bench.flatten(deck, set()))
    (tmp_path / "both.sp").write_text(".subckt pump a b\n.ends pump\n.subckt other a b\n.ends other\n")
    deck.write_text("* deck\n.include both.sp\n")
    with pytest.raises(bench.BenchError):
        list(bench.flatten(deck, {"pump"}))


def test_write_deck_runs_one_thread(tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n.param vdd=1.62\n.temp 85\n")
    (tmp_path / "cells.spice").write_text(".subckt pump a b\nR1 a b 1k\n.ends pump\n")
    (tmp_path / "source.sp").write_text("* bench\n.param vdd=1.8\nV1 1 0 {vdd}\n.end\n")
    deck = bench.write_deck(tmp_path / "run", "gain", tmp_path / "source.sp", tmp_path / "header.spice",
                            tmp_path / "cells.spice", [".param gain_diff=0.213"])
    assert (deck.parent / ".spiceinit").read_text() == "set num_threads=1\n"
    lines = deck.read_text().splitlines()
    # the bench, then the bench model's own lines, then the corner's vdd again, and one .end
    assert lines.index(".param vdd=1.8") < lines.index(".param gain_diff=0.213") < lines.index(".param vdd=1.62")
    assert lines[-1] == ".end" and lines.count(".end") == 1


# model lines

def model_text():
    return (CASES / "model_lines.txt").read_text()


def test_resolution_from_model_lines():
    lines = bench.model_lines(model_text())
    resolution, slope = bench.resolution(lines["conversion"])
    # (35568 - 29968) counts over 40 uV, and a spread of 100 sqrt(2) counts
    assert slope == pytest.approx(140.0, abs=1e-9)
    assert resolution == pytest.approx(100 * math.sqrt(2) / 140, rel=1e-9)
    assert len(lines["step"]) == 2
    assert lines["step"][1]["end_n"] == pytest.approx(1.046157136)


def test_resolution_fails_when_the_count_falls_with_the_input():
    text = model_text().replace("vin_uv=20.000", "vin_uv=+x").replace("vin_uv=-20.000", "vin_uv=20.000")
    text = text.replace("vin_uv=+x", "vin_uv=-20.000")
    with pytest.raises(bench.BenchError):
        bench.resolution(bench.model_lines(text)["conversion"])


@pytest.mark.parametrize("old, new", [("count=32900", "count=3x900"), ("seed=2 ", "seed 2 ")])
def test_garbled_model_line_fails(old, new):
    with pytest.raises(bench.BenchError):
        bench.model_lines(model_text().replace(old, new))


def test_conversion_without_done_fails():
    lines = bench.model_lines(model_text().replace("count=29936 range=0 done=1", "count=29936 range=0 done=0"))
    with pytest.raises(bench.BenchError):
        bench.resolution(lines["conversion"])


def residual_lines(worst_offset, seeds=200):
    """Residuals of +/-100 uV alternately at every offset, and of +/-150 uV at worst_offset."""
    found = []
    for offset in (4000.0, -4000.0, 12000.0, -12000.0, 20000.0, -20000.0):
        size = 150.0 if offset == worst_offset else 100.0
        for seed in range(seeds):
            found.append({"kind": "residual", "offset_uv": offset, "seed": float(seed),
                          "residual_uv": size if seed % 2 else -size, "range": 0.0, "done": 1.0})
    return found


@pytest.mark.parametrize("worst_offset", [4000.0, -20000.0])
def test_cal_residual_takes_the_worst_case(worst_offset):
    cases, worst = bench.cal_residuals(residual_lines(worst_offset))
    # |residual| is constant, so its standard deviation is 0
    assert cases[worst_offset] == pytest.approx(150.0)
    assert worst == pytest.approx(150.0)
    assert min(cases.values()) == pytest.approx(100.0)


def test_cal_residual_spread():
    lines = residual_lines(None)
    for line in lines:
        if line["offset_uv"] == 12000.0 and line["seed"] % 4 == 0:
            line["residual_uv"] = 300.0
    cases, worst = bench.cal_residuals(lines)
    # |residual| is 100 three times in four and 300 once: mean 150, standard deviation 86.82
    spread = math.sqrt(50 * 200 ** 2 / 199 * 3 / 4)
    assert cases[12000.0] == pytest.approx(150 + 3 * spread, rel=1e-9)
    assert worst == cases[12000.0]


def test_cal_residual_with_too_few_seeds_fails():
    with pytest.raises(bench.BenchError):
        bench.cal_residuals(residual_lines(4000.0, seeds=199))


def reach_lines(limit_plus, limit_minus, seeds=3):
    """Offsets in 500 uV steps: every seed converges up to the limit of its sign, one seed fails
    the step after it, and every seed converges again one step later."""
    found = []
    for sign, limit in ((1, limit_plus), (-1, limit_minus)):
        for step in range(1, int(limit / 500) + 3):
            offset = 500.0 * step
            for seed in range(seeds):
                fails = offset == limit + 500 and seed == 1
                found.append({"kind": "reach", "offset_uv": sign * offset, "seed": float(seed),
                              "residual_uv": 300.0 if fails else 20.0, "range": 0.0, "done": 1.0})
    return found


@pytest.mark.parametrize("plus, minus", [(25500.0, 23000.0), (23000.0, 25500.0)])
def test_reach_takes_the_smaller_sign(plus, minus):
    limits, smallest = bench.reach(reach_lines(plus, minus))
    assert limits == {1: plus, -1: minus}
    assert smallest == 23000.0


def test_reach_counts_the_range_flag():
    lines = reach_lines(25500.0, 23000.0)
    for line in lines:
        if line["offset_uv"] == 20000.0 and line["seed"] == 2:
            line["range"] = 1.0
    limits, smallest = bench.reach(lines)
    assert limits[1] == 19500.0
    assert smallest == 19500.0


def test_reach_that_never_fails_gives_no_figure():
    lines = [line for line in reach_lines(25500.0, 23000.0) if line["residual_uv"] < 250]
    with pytest.raises(bench.BenchError):
        bench.reach(lines)
