#!/usr/bin/env python3
"""Decision memory from the memory bench's record.

memory.dat holds the clock, dec, the input v(tap_a,tap_b) and v(role), which tells at each rising
edge what the decision is for: 1 forced to 1, 2 a test decision after a 1, 3 forced to 0, 4 a
test decision after a 0. Every forced decision must take its sign. The test decisions of each
history form a search, and in a noiseless run its ones must lie above its zeros, give or take
1 uV (a tenth of the row's limit). Its trip point is the midpoint of the highest zero and the
lowest one. memory_signed_uv is the trip point
after a 0 less the one after a 1, positive where a decision tends to repeat the last one, and
memory_uv is its magnitude.
"""

import os
import sys

from trip import TripError, edges_and_period, record_columns, value_at

FORCED_ONE, AFTER_ONE, FORCED_ZERO, AFTER_ZERO = 1, 2, 3, 4
OVERLAP = 1e-6


def decisions(path, vdd):
    times, clock, dec, vin, role = record_columns(
        path, ("v(clk)", "v(dec)", "v(tap_a,tap_b)", "v(role)"))

    threshold = 0.5 * vdd
    edges, period = edges_and_period(times, clock, threshold)

    found = []
    for edge in edges:
        if edge + 0.5 * period > times[-1]:
            break
        kind = value_at(times, role, edge)
        if abs(kind - round(kind)) > 0.1 or not 0 <= round(kind) <= 4:
            raise TripError(f"role {kind:.3f} at the edge at {edge:.4g} s")
        if round(kind) == 0:
            continue
        level = value_at(times, dec, edge + 0.5 * period)
        if threshold * 0.2 < level < threshold * 1.8:
            raise TripError(f"dec at {level:.3f} V half a cycle after the edge at {edge:.4g} s")
        found.append((edge, round(kind), value_at(times, vin, edge), level > threshold))
    return found


def search_trip(tests, name):
    zeros = [vin for vin, one in tests if not one]
    ones = [vin for vin, one in tests if one]
    if not zeros or not ones:
        raise TripError(f"the search {name} never crossed its trip point ({len(ones)} ones, "
                        f"{len(zeros)} zeros)")
    # The last steps are 0.25 uV, about what the solver resolves at reltol 1e-4, so a 0 may land
    # just above a 1. Up to OVERLAP that is read as the trip point, beyond it the search fails.
    if max(zeros) - min(ones) > OVERLAP:
        raise TripError(f"the search {name} read a 0 at {max(zeros) * 1e6:.2f} uV above a 1 at "
                        f"{min(ones) * 1e6:.2f} uV")
    return 0.5 * (max(zeros) + min(ones))


def memory(found):
    for edge, kind, _, one in found:
        if kind == FORCED_ONE and not one or kind == FORCED_ZERO and one:
            raise TripError(f"the decision at {edge:.4g} s was forced to {int(kind == FORCED_ONE)} "
                            f"and gave {int(one)}")
    after_one = [(vin, one) for _, kind, vin, one in found if kind == AFTER_ONE]
    after_zero = [(vin, one) for _, kind, vin, one in found if kind == AFTER_ZERO]
    # a search of a few decisions could bracket its trip point by chance
    if min(len(after_one), len(after_zero)) < 4:
        raise TripError(f"{len(after_one)} and {len(after_zero)} test decisions, not four of each")
    return search_trip(after_one, "after a 1"), search_trip(after_zero, "after a 0")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    trip_one, trip_zero = memory(decisions(os.path.join(folder, "memory.dat"), vdd))
    signed = (trip_zero - trip_one) * 1e6
    print(f"trip_after_one_uv = {trip_one * 1e6:.2f}")
    print(f"trip_after_zero_uv = {trip_zero * 1e6:.2f}")
    print(f"memory_signed_uv = {signed:.2f}")
    print(f"memory_uv = {abs(signed):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (TripError, OSError) as error:
        print(f"memory.py: {error}", file=sys.stderr)
        sys.exit(1)
