#!/usr/bin/env python3
"""Trip points of the sensor from one transient.

The deck writes trip.dat (wrdata with wr_singlescale and wr_vecnames) holding the clock, dec, the
input v(tap_a,tap_b) and a window marker that is high while a slow input staircase runs with the
pumps idle. In each window every decision is the input at a rising clock edge against dec half a
cycle later. The staircase must start below the trip point and end above it (its first and last
two decisions 0 and 1), and in a noiseless run it must switch exactly once: a window that switches
more than once fails, with the width between its first 1 and its last 0, because such a window
shows the solver's error rather than the circuit. The trip point is the midpoint of the last 0 and
the first 1. Where the record also holds the storage difference v(xdut.vcal_p,xdut.vcal_n), its
mean over each window's decisions gives the calibration gain between two windows and the drift of
the storage between two others. Figures are named on the command line:

    trip.py offset_raw_uv=abs:0 offset_cal_uv=abs:1
    trip.py kcal=kcal:0:1 storage_change_uv=storage_uv:1:2 drift_uv=drift:0:1:2

abs:K and signed:K give window K's trip point in uV, absdiff:K:L the distance between two trip
points, kcal:K:L the trip-point move over the storage move from window K to L, storage_uv:K:L the
storage move from K to L in uV, and drift:J:K:L the magnitude of kcal:J:K times storage_uv:K:L.
In storage_uv and drift the last window may be named tail: the decisions after the last window.

reach:K:SKIP:COUNT reads a run after the last window in which the input is held and the pump runs:
of the decisions there, the first SKIP are passed over, and the next COUNT must start one way and
end turning to and fro, both outcomes in their last quarter. That shows the trip point has crossed
the held input and the pump dithers about it, so the calibration has moved the trip point from
window K to that input, and the figure is the distance between them. A run that never turns fails:
it never reached the input. So does a run whose turns stop again, as a stray decision far off
balance would leave it.
"""

import math
import os
import sys


class TripError(Exception):
    pass


def read_columns(path):
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise TripError(f"{path}: empty file")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise TripError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise TripError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise TripError(f"{path}: no data rows")
    return header, rows


def find_column(header, wanted):
    for index, name in enumerate(header):
        if name.lower().replace(" ", "") == wanted:
            return index
    raise TripError(f"no column {wanted} in {header}")


def record_columns(path, names, optional=()):
    """The time column and the named columns of a record; a missing optional column is None."""
    header, rows = read_columns(path)
    columns = list(zip(*rows))
    found = [columns[find_column(header, name)] for name in names]
    for name in optional:
        try:
            found.append(columns[find_column(header, name)])
        except TripError:
            found.append(None)
    return [columns[0]] + found


def value_at(times, values, time):
    """Linear interpolation; times ascend."""
    low, high = 0, len(times) - 1
    if time < times[0] or time > times[-1]:
        raise TripError(f"time {time} outside the record")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (time - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def rising_edges(times, clock, threshold):
    edges = []
    for index in range(1, len(times)):
        if clock[index - 1] < threshold <= clock[index]:
            fraction = (threshold - clock[index - 1]) / (clock[index] - clock[index - 1])
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def windows(times, marker, threshold):
    spans = []
    start = None
    for time, level in zip(times, marker):
        if level >= threshold and start is None:
            start = time
        elif level < threshold and start is not None:
            spans.append((start, time))
            start = None
    if start is not None:
        spans.append((start, times[-1]))
    return spans


STORAGE = "v(xdut.vcal_p,xdut.vcal_n)"


def trip_points(path, vdd):
    return [trip for trip, _ in read_windows(path, vdd)]


def read_windows(path, vdd):
    return read_record(path, vdd)[0]


def edges_and_period(times, clock, threshold):
    edges = rising_edges(times, clock, threshold)
    if len(edges) < 2:
        raise TripError("fewer than two clock edges")
    # the median interval, because a drift run stops its clock between windows
    intervals = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    return edges, intervals[len(intervals) // 2]


def read_record(path, vdd):
    """Each window's trip point with its mean storage difference where the record has one, the
    median storage difference over the decisions after the last window (None if too few), and the
    input and outcome of each decision after the last window."""
    times, clock, dec, vin, marker, storage = record_columns(
        path, ("v(clk)", "v(dec)", "v(tap_a,tap_b)", "v(window)"), optional=(STORAGE,))

    threshold = 0.5 * vdd
    edges, period = edges_and_period(times, clock, threshold)

    trips = []
    for start, stop in windows(times, marker, threshold):
        decisions = []
        levels = []
        for edge in edges:
            if start <= edge and edge + 0.5 * period <= stop:
                if storage is not None:
                    levels.append(value_at(times, storage, edge))
                level = value_at(times, dec, edge + 0.5 * period)
                if threshold * 0.2 < level < threshold * 1.8:
                    raise TripError(f"dec at {level:.3f} V half a cycle after the edge at {edge:.4g} s")
                decisions.append((value_at(times, vin, edge), level > threshold))
        if len(decisions) < 4:
            raise TripError(f"window {start:.4g} to {stop:.4g} s holds {len(decisions)} decisions")
        for (first, _), (second, _) in zip(decisions, decisions[1:]):
            if second <= first:
                raise TripError(f"input does not rise through window {start:.4g} s")
        outcomes = [one for _, one in decisions]
        if outcomes[0] or outcomes[1]:
            raise TripError(f"window {start:.4g} s starts above the trip point")
        if not (outcomes[-1] and outcomes[-2]):
            raise TripError(f"window {start:.4g} s never reaches the trip point")
        switches = sum(1 for before, after in zip(outcomes, outcomes[1:]) if before != after)
        first_one = outcomes.index(True)
        last_zero = len(outcomes) - 1 - outcomes[::-1].index(False)
        if switches != 1:
            width = decisions[last_zero][0] - decisions[first_one][0]
            raise TripError(f"window {start:.4g} s switches {switches} times, {width * 1e6:.1f} uV "
                            f"between its first 1 and its last 0")
        trip = 0.5 * (decisions[last_zero][0] + decisions[first_one][0])
        trips.append((trip, sum(levels) / len(levels) if storage is not None else None))

    tail = None
    spans = windows(times, marker, threshold)
    held = [(value_at(times, vin, edge), value_at(times, dec, edge + 0.5 * period) > threshold)
            for edge in edges if spans and edge > spans[-1][1] and edge + 0.5 * period <= times[-1]]
    if storage is not None and spans:
        # the median, so the kick that a clock restart puts on the storage at its first edge
        # does not count
        after = sorted(value_at(times, storage, edge) for edge in edges if edge > spans[-1][1])
        if len(after) >= 4:
            tail = after[len(after) // 2]
    return trips, tail, held


def reach(rule, trips, held):
    parts = rule.split(":")
    if len(parts) != 4:
        raise TripError(f"rule {rule} is not reach:K:SKIP:COUNT")
    try:
        start, skip, count = (int(part) for part in parts[1:])
        origin = trips[start]
    except (IndexError, ValueError):
        raise TripError(f"rule {rule} names a window or a count that is not there")
    run = (held or [])[skip:skip + count]
    if len(run) < count:
        raise TripError(f"rule {rule}: {len(run)} decisions after the last window, {count} wanted")
    inputs = sorted(level for level, _ in run)
    target = inputs[len(inputs) // 2]
    if inputs[-1] - inputs[0] > 0.1 * abs(target - origin):
        raise TripError(f"rule {rule}: the input is not held through the run")
    outcomes = [one for _, one in run]
    if all(one == outcomes[0] for one in outcomes):
        raise TripError(f"rule {rule}: the {count} decisions never turn, so the pump fell short of "
                        f"the {abs(target - origin) * 1e6:.0f} uV asked for")
    if len(set(outcomes[:8])) != 1:
        raise TripError(f"rule {rule}: the run does not start one way, so it asked for no correction")
    if len(set(outcomes[-max(2, count // 4):])) != 2:
        raise TripError(f"rule {rule}: the run does not end turning to and fro about the held input")
    return abs(target - origin) * 1e6


def figure(rule, trips, storage=None, tail=None, held=None):
    parts = rule.split(":")
    if parts[0] == "reach":
        return reach(rule, trips, held)
    tail_named = parts[-1] == "tail" and parts[0] in ("storage_uv", "drift")
    indices = parts[1:-1] if tail_named else parts[1:]
    try:
        picks = [trips[int(part)] for part in indices]
        levels = [storage[int(part)] for part in indices] if storage is not None else None
    except (IndexError, ValueError):
        raise TripError(f"rule {rule} names a window that is not there ({len(trips)} found)")
    if tail_named:
        if storage is None:
            raise TripError(f"rule {rule} needs the storage difference {STORAGE} in the record")
        if tail is None:
            raise TripError(f"rule {rule} needs four or more decisions after the last window")
        picks.append(None)
        levels = (levels or []) + [tail]
    if parts[0] == "abs" and len(picks) == 1:
        return abs(picks[0]) * 1e6
    if parts[0] == "signed" and len(picks) == 1:
        return picks[0] * 1e6
    if parts[0] == "absdiff" and len(picks) == 2:
        return abs(picks[1] - picks[0]) * 1e6
    if parts[0] in ("kcal", "storage_uv", "drift"):
        if levels is None or None in levels:
            raise TripError(f"rule {rule} needs the storage difference {STORAGE} in the record")
        if parts[0] == "storage_uv" and len(picks) == 2:
            return (levels[1] - levels[0]) * 1e6
        if parts[0] in ("kcal", "drift") and len(picks) == 2 + (parts[0] == "drift"):
            moved = levels[1] - levels[0]
            if abs(moved) < 1e-6:
                raise TripError(f"rule {rule}: the storage moved only {moved * 1e6:.3f} uV")
            gain = (picks[1] - picks[0]) / moved
            if parts[0] == "kcal":
                return gain
            return abs(gain * (levels[2] - levels[1])) * 1e6
    raise TripError(f"rule {rule} is not abs:K, signed:K, absdiff:K:L, kcal:K:L, storage_uv:K:L, "
                    f"drift:J:K:L or reach:K:SKIP:COUNT")


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if not arguments:
        raise TripError("no figures named")
    found, tail, held = read_record(os.path.join(folder, "trip.dat"), vdd)
    trips = [trip for trip, _ in found]
    storage = [level for _, level in found]
    figures = []
    for argument in arguments:
        name, _, rule = argument.partition("=")
        value = figure(rule, trips, storage, tail, held)
        if not math.isfinite(value):
            raise TripError(f"{name} is not finite")
        figures.append(f"{name} = {value:.5g}" if rule.startswith("kcal") else f"{name} = {value:.2f}")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TripError, OSError) as error:
        print(f"trip.py: {error}", file=sys.stderr)
        sys.exit(1)
