#!/usr/bin/env python3
"""Trip points of the sensor from one transient.

The deck writes trip.dat (wrdata with wr_singlescale and wr_vecnames) holding the clock, dec, the
input v(tap_a,tap_b) and a window marker that is high while a slow input staircase runs with the
pumps idle. In each window every decision is the input at a rising clock edge against dec half a
cycle later. The staircase must start below the trip point and end above it (its first and last
two decisions 0 and 1). The trip point is the first input plus the zeros counted in steps, less
half a step: the midpoint of the last 0 and the first 1 for a clean transition, and the point of
equal odds for a transition blurred over a few steps. Figures are named on the command line:

    trip.py offset_raw_uv=abs:0 offset_cal_uv=abs:1 drift_uv=absdiff:0:1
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


def trip_points(path, vdd):
    header, rows = read_columns(path)
    columns = list(zip(*rows))
    times = columns[0]
    clock = columns[find_column(header, "v(clk)")]
    dec = columns[find_column(header, "v(dec)")]
    vin = columns[find_column(header, "v(tap_a,tap_b)")]
    marker = columns[find_column(header, "v(window)")]

    threshold = 0.5 * vdd
    edges = rising_edges(times, clock, threshold)
    if len(edges) < 2:
        raise TripError("fewer than two clock edges")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)

    trips = []
    for start, stop in windows(times, marker, threshold):
        decisions = []
        for edge in edges:
            if start <= edge and edge + 0.5 * period <= stop:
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
        step = (decisions[-1][0] - decisions[0][0]) / (len(decisions) - 1)
        zeros = outcomes.count(False)
        trips.append(decisions[0][0] + step * (zeros - 0.5))
    return trips


def figure(rule, trips):
    parts = rule.split(":")
    try:
        picks = [trips[int(part)] for part in parts[1:]]
    except (IndexError, ValueError):
        raise TripError(f"rule {rule} names a window that is not there ({len(trips)} found)")
    if parts[0] == "abs" and len(picks) == 1:
        return abs(picks[0]) * 1e6
    if parts[0] == "signed" and len(picks) == 1:
        return picks[0] * 1e6
    if parts[0] == "absdiff" and len(picks) == 2:
        return abs(picks[1] - picks[0]) * 1e6
    raise TripError(f"rule {rule} is not abs:K, signed:K or absdiff:K:L")


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if not arguments:
        raise TripError("no figures named")
    trips = trip_points(os.path.join(folder, "trip.dat"), vdd)
    for argument in arguments:
        name, _, rule = argument.partition("=")
        value = figure(rule, trips)
        if not math.isfinite(value):
            raise TripError(f"{name} is not finite")
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TripError, OSError) as error:
        print(f"trip.py: {error}", file=sys.stderr)
        sys.exit(1)
