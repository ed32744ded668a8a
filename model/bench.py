#!/usr/bin/env python3
"""Model bench: the model's parameters from transistor runs at one corner, then its figures around the sequencer."""

import math
import os
import re
import resource
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from trip import TripError, edges_and_period, record_columns, value_at, windows  # noqa: E402

BINARY = ROOT / "build/model/model_bench"
DECISIONS = 32
LEVELS = 5
UNRESOLVED_REFERENCE_UV = 100.0
FALLING_EDGE_NS = 5.0
CONVERGED_UV = 250.0
RESIDUAL_OFFSETS_MV = (4, 12, 20)
# moves a pump block's mean step to the middle of its twelve decisions
BLOCK_MIDDLE = 5.5
# Largest storage difference of the gain deck: what the linear gain needs for 20 mV, and at most
# 0.35 V. At ss_cold (k_cal 0.094) the drawn latch stops deciding cleanly beyond about 0.25 V.
GAIN_REACH_UV = 20000.0
GAIN_DIFF_MAX_V = 0.35

PARAMETERS = ("sigma_n_uv", "k_cal", "k3_cal", "k5_cal", "gain_span_v", "offset_uv", "drift_uv_per_us",
              "unresolved_uv", "vmid_v")
TABLES = ("coarse_up_mv", "coarse_down_mv", "fine_up_mv", "fine_down_mv")

# A line that makes a log worthless. A failed measure is caught where its figure is read.
LOG_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                       r"unable to open|is not a valid .* line|^undefined parameter|cannot open|"
                       r"^too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


# decks

def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(path, supplied, parents=()):
    """The deck's lines with its includes read in, less .end and any file whose cells the netlist
    supplies (the schematics of the listed cells)."""
    text = path.read_text().replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
    for line in text.split("\n"):
        match = re.match(r"""\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = match[1]
            target = path.parent / name if (path.parent / name).exists() else ROOT / name
            if not target.exists():
                raise BenchError(f"{path}: no file {name}")
            if target.resolve() in parents:
                raise BenchError(f"{path}: {name} includes itself")
            own = subcircuits(target.read_text())
            if own and own <= supplied:
                continue
            if own & supplied:
                raise BenchError(f"{target} defines {sorted(own & supplied)} beside other cells")
            yield from flatten(target, supplied, (*parents, path.resolve()))
        elif line.strip().lower() != ".end":
            yield line


def write_deck(folder, name, source, header, netlist, extra=()):
    """A deck as signoff would run it: the corner's header, the netlist of the listed cells, the
    bench, then every .param of the header again, because a deck's own .param vdd must not win.
    Spare parameters close it, because ngspice forgets one of the last parameters defined twice
    where it stands without braces."""
    supplied = subcircuits(Path(netlist).read_text())
    header_params = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    lines = [f"* {name}: {source} for the model bench", f'.include "{header}"', f'.include "{netlist}"']
    lines += list(flatten(ROOT / source, supplied))
    lines += list(extra) + header_params
    lines.append(".param " + " ".join(f"model_bench_spare{index}=0" for index in range(100)))
    lines.append(".end")
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice reads its thread count at start-up, from .spiceinit in the folder it runs in
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, minutes):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck} ran over {minutes} minutes")
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    found = LOG_ERROR.search(text)
    if found:
        raise BenchError(f"{log}: {found.group(0).strip()}")
    return text


def printed(text):
    """{name: [values]} of the lines name = value; a value that is not a number is nan."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        found.setdefault(name.lower(), []).append(number)
    return found


def one(found, name):
    values = found.get(name.lower())
    if not values:
        raise BenchError(f"no figure {name}")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise BenchError(f"{name} is {values}, not one number")
    return values[0]


# parameters

def unresolved_uv(t_resolve_ns, tau_ps):
    """Input below which a decision would still be resolving at the falling edge, from the resolve
    time at 100 uV and the regeneration time constant."""
    if tau_ps <= 0 or t_resolve_ns <= 0:
        raise BenchError(f"resolve time {t_resolve_ns} ns and time constant {tau_ps} ps")
    return UNRESOLVED_REFERENCE_UV * math.exp(-(FALLING_EDGE_NS - t_resolve_ns) / (tau_ps * 1e-3))


def interpolate(points, level):
    """Linear through (voltage, value) points sorted by voltage, along the end segments outside."""
    index = 0
    while index < len(points) - 2 and level > points[index + 1][0]:
        index += 1
    (v0, s0), (v1, s1) = points[index], points[index + 1]
    return s0 + (s1 - s0) * (level - v0) / (v1 - v0)


def step_tables(found, vdd):
    """Model tables in mV at the five levels 0.44 vdd to 0.76 vdd. Each block's mean step belongs
    to the middle of its walk, so it is moved there before the tables are laid on the levels."""
    levels = [(0.44 + 0.08 * index) * vdd for index in range(LEVELS)]
    tables = {}
    for pump in ("coarse", "fine"):
        for direction, node, sign in (("up", "p", 1), ("down", "n", -1)):
            points = []
            for index in range(1, LEVELS + 1):
                start = one(found, f"{pump}_{node}_start_{index}")
                step_uv = one(found, f"{pump}_{direction}_uv_{index}")
                if step_uv <= 0:
                    raise BenchError(f"{pump} {direction} step {step_uv} uV at level {index}")
                points.append((start + sign * BLOCK_MIDDLE * step_uv * 1e-6, step_uv * 1e-3))
            points.sort()
            if any(later[0] - earlier[0] < 0.02 * vdd for earlier, later in zip(points, points[1:])):
                raise BenchError(f"{pump} {direction} blocks start too close together: {points}")
            tables[f"{pump}_{direction}_mv"] = [interpolate(points, level) for level in levels]
    return levels, tables


def decision_windows(times, clock, dec, vin, marker, vdd):
    """Each staircase window's decisions as (input, one), in input order. A decision whose dec is
    still between 10% and 90% of vdd half a cycle after its edge has not resolved and is left out."""
    threshold = 0.5 * vdd
    edges, period = edges_and_period(times, clock, threshold)
    found = []
    for start, stop in windows(times, marker, threshold):
        decisions = []
        for edge in edges:
            if start <= edge and edge + 0.5 * period <= stop:
                level = value_at(times, dec, edge + 0.5 * period)
                if 0.1 * vdd < level < 0.9 * vdd:
                    continue
                decisions.append((value_at(times, vin, edge), level > threshold))
        found.append(sorted(decisions))
    return found


def trip_point(decisions, where="window"):
    """Point of equal odds of a staircase: as many ones below it as zeros above. For a clean switch
    it is the midpoint of the last 0 and the first 1. The staircase must start with two zeros and
    end with two ones, and its mixed stretch may span at most a quarter of it."""
    if len(decisions) < 6:
        raise BenchError(f"{where} holds {len(decisions)} resolved decisions")
    outcomes = [one for _, one in decisions]
    if outcomes[0] or outcomes[1]:
        raise BenchError(f"{where} starts above the trip point")
    if not (outcomes[-1] and outcomes[-2]):
        raise BenchError(f"{where} ends below the trip point")
    zeros = outcomes.count(False)
    first_one = outcomes.index(True)
    last_zero = len(outcomes) - 1 - outcomes[::-1].index(False)
    width = decisions[-1][0] - decisions[0][0]
    if last_zero > first_one and decisions[last_zero][0] - decisions[first_one][0] > 0.25 * width:
        raise BenchError(f"{where} switches to and fro over "
                         f"{(decisions[last_zero][0] - decisions[first_one][0]) * 1e6:.1f} uV")
    return 0.5 * (decisions[zeros - 1][0] + decisions[zeros][0])


def gain_diff(k_cal):
    return min(GAIN_DIFF_MAX_V, GAIN_REACH_UV * 1e-6 / k_cal)


def calibration_uv(gain, difference):
    """The storage's share of the decision's input, in uV, for gain (k_cal, k3_cal, k5_cal,
    gain_span_v): the polynomial within the span and its tangent beyond, as in the model."""
    k_cal, k3_cal, k5_cal, span = gain
    clamped = max(-span, min(span, difference))
    value = k_cal * clamped + k3_cal * clamped ** 3 + k5_cal * clamped ** 5
    slope = k_cal + 3 * k3_cal * clamped ** 2 + 5 * k5_cal * clamped ** 4
    return 1e6 * (value + slope * (difference - clamped))


def gain_terms(found, k_cal, vdd):
    """k3_cal, k5_cal and gain_span_v from the gain deck's four trip points, at storage differences
    of either sign at two sizes. Within a pair the offset and any even part of the gain cancel. The
    span is the larger pair's smaller storage difference. Each search must pass its two check
    decisions, and the gain must keep rising over the span."""
    points = []
    for index in range(1, 5):
        low, high = one(found, f"check_low_{index}"), one(found, f"check_high_{index}")
        resolved = min(one(found, f"ready_low_{index}"), one(found, f"ready_high_{index}"))
        if not (low < 0.1 * vdd and high > 0.9 * vdd and resolved > 0.9 * vdd):
            raise BenchError(f"search {index} failed its checks: dec {low:.3f} V below its result and "
                             f"{high:.3f} V above it, ready down to {resolved:.3f} V")
        points.append((one(found, f"diff_{index}"), one(found, f"trip_{index}")))
    rows = []
    for (diff_a, trip_a), (diff_b, trip_b) in (points[0:2], points[2:4]):
        if diff_a * diff_b >= 0:
            raise BenchError(f"storage differences {diff_a:.4f} V and {diff_b:.4f} V are not of opposite sign")
        # a trip point is -(offset + gain), so the pair's trip points differ by the gain's rise
        rows.append((diff_a ** 3 - diff_b ** 3, diff_a ** 5 - diff_b ** 5,
                     (trip_b - trip_a) - k_cal * (diff_a - diff_b)))
    (a1, b1, c1), (a2, b2, c2) = rows
    determinant = a1 * b2 - a2 * b1
    if abs(determinant) < 1e-6 * abs(a1 * b2):
        raise BenchError(f"the two pairs of storage differences are too close: {points}")
    k3_cal = (c1 * b2 - c2 * b1) / determinant
    k5_cal = (a1 * c2 - a2 * c1) / determinant
    span = max(min(abs(points[0][0]), abs(points[1][0])), min(abs(points[2][0]), abs(points[3][0])))
    for step in range(41):
        difference = span * step / 40
        if k_cal + 3 * k3_cal * difference ** 2 + 5 * k5_cal * difference ** 4 <= 0:
            raise BenchError(f"the gain k3_cal {k3_cal:.4g}, k5_cal {k5_cal:.4g} turns at {difference:.3f} V")
    return k3_cal, k5_cal, span, points


def hold_reading(path, vdd, k_cal):
    """offset_uv from the first window of the hold deck, and drift_uv_per_us from the storage
    difference across the longest stretch without a clock edge."""
    times, clock, dec, vin, marker, storage = record_columns(
        path, ("v(clk)", "v(dec)", "v(tap_a,tap_b)", "v(window)", "v(xdut.vcal_p,xdut.vcal_n)"))
    found = decision_windows(times, clock, dec, vin, marker, vdd)
    if not found:
        raise BenchError(f"{path}: no window")
    offset_uv = -trip_point(found[0], f"{path}, first window") * 1e6

    edges, period = edges_and_period(times, clock, 0.5 * vdd)
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    longest = max(range(len(gaps)), key=gaps.__getitem__)
    if gaps[longest] < 100 * period:
        raise BenchError(f"{path}: no hold with the clock stopped")
    before = edges[max(0, longest - 3):longest + 1]
    after = edges[longest + 1:]
    if len(before) < 4 or len(after) < 4:
        raise BenchError(f"{path}: {len(before)} decisions before the hold and {len(after)} after it")
    # medians, because the restart kicks the storage at its first edge
    level_before = statistics.median(value_at(times, storage, edge) for edge in before)
    level_after = statistics.median(value_at(times, storage, edge) for edge in after)
    hold_us = gaps[longest] * 1e6
    drift = k_cal * (level_after - level_before) * 1e6 / hold_us
    return offset_uv, drift, hold_us


def step_reading(path, vdd):
    """Trip points before the coarse stretch (the input at the last decision of the first search),
    after it and after the fine stretch (staircases), and for each stretch the storage voltages at
    its first decision and at the decision after its last, each stretch 32 decisions that went one
    way."""
    times, clock, dec, vin, marker, searching, pump, fine, vcal_p, vcal_n = record_columns(
        path, ("v(clk)", "v(dec)", "v(tap_a,tap_b)", "v(window)", "v(first_search)", "v(pump_en)", "v(fine)",
               "v(xdut.vcal_p)", "v(xdut.vcal_n)"))
    threshold = 0.5 * vdd
    edges, period = edges_and_period(times, clock, threshold)
    searched = [edge for edge in edges if value_at(times, searching, edge) > threshold]
    if len(searched) < 8:
        raise BenchError(f"{path}: the first search holds {len(searched)} decisions")
    trips = [value_at(times, vin, searched[-1])]
    trips += [trip_point(decisions, f"{path}, window {index + 1}")
              for index, decisions in enumerate(decision_windows(times, clock, dec, vin, marker, vdd))]
    if len(trips) != 3:
        raise BenchError(f"{path}: {len(trips) - 1} windows, 2 expected")

    stretches = {}
    for index, edge in enumerate(edges):
        if value_at(times, pump, edge) > threshold:
            kind = "fine" if value_at(times, fine, edge) > threshold else "coarse"
            stretches.setdefault(kind, []).append(index)
    found = {}
    for kind in ("coarse", "fine"):
        indices = stretches.get(kind, [])
        if len(indices) != DECISIONS or indices[-1] - indices[0] != DECISIONS - 1:
            raise BenchError(f"{path}: {len(indices)} {kind} pumped decisions, {DECISIONS} in a row expected")
        if indices[-1] + 1 >= len(edges):
            raise BenchError(f"{path}: the record ends with the {kind} stretch")
        levels = [value_at(times, dec, edges[index] + 0.5 * period) for index in indices]
        if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
            raise BenchError(f"{path}: a {kind} pumped decision did not resolve")
        ones = sum(level > threshold for level in levels)
        if ones not in (0, DECISIONS):
            raise BenchError(f"{path}: {ones} of the {DECISIONS} {kind} decisions were ones")
        first, after = edges[indices[0]], edges[indices[-1] + 1]
        found[kind] = {"start": (value_at(times, vcal_p, first), value_at(times, vcal_n, first)),
                       "end": (value_at(times, vcal_p, after), value_at(times, vcal_n, after)),
                       "ones": ones}
    return trips, found


def planned_start(k_cal, offset_uv, vmid, levels, tables):
    """Storage voltages about vmid from which the model's 32 coarse and 32 fine decisions all go
    one way (dec = 1) and end at least 2 mV, or a quarter of the walk, short of balance. Searched
    in 10 mV steps of the storage difference, at most 0.6 V. The plan keeps to the linear gain, so
    the start does not move with k3_cal and k5_cal, and step_errors checks that the model's
    decisions did all go one way."""
    for step in range(1, 61):
        difference = 0.01 * step
        p, n = vmid + difference / 2, vmid - difference / 2
        start = offset_uv * 1e-6 + k_cal * (p - n)
        for pump in ("coarse", "fine"):
            down = list(zip(levels, tables[f"{pump}_down_mv"]))
            up = list(zip(levels, tables[f"{pump}_up_mv"]))
            for _ in range(DECISIONS):
                p -= max(interpolate(down, p), 0.0) * 1e-3
                n += max(interpolate(up, n), 0.0) * 1e-3
        end = offset_uv * 1e-6 + k_cal * (p - n)
        if end >= max(2e-3, 0.25 * (start - end)):
            return vmid + difference / 2, vmid - difference / 2
    raise BenchError("no storage difference up to 0.6 V keeps 64 decisions one way")


def write_params(path, corner, params, levels, tables, origin):
    lines = [f"# {origin}", f"corner {corner}"]
    lines += [f"{name} {params[name]:.6g}" for name in PARAMETERS]
    lines.append("level_v " + " ".join(f"{level:.6g}" for level in levels))
    lines += [f"{name} " + " ".join(f"{value:.6g}" for value in tables[name]) for name in TABLES]
    Path(path).write_text("\n".join(lines) + "\n")


# model runs

def model_lines(text):
    """The testbench's lines by kind, each as a dict of its fields, numbers as floats."""
    found = {"conversion": [], "calibration": [], "step": []}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in found:
            continue
        fields = {}
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals:
                raise BenchError(f"model line not understood: {line}")
            try:
                fields[name] = value if name == "kind" else float(value)
            except ValueError:
                raise BenchError(f"model line not understood: {line}")
        found[words[0]].append(fields)
    return found


def resolution(conversions):
    """Spread of the zero-input counts over the slope from the +/-20 uV ones, and the slope."""
    zero = [line["count"] for line in conversions if line["kind"] == "zero"]
    plus = [line["count"] for line in conversions if line["kind"] == "slope" and line["vin_uv"] > 0]
    minus = [line["count"] for line in conversions if line["kind"] == "slope" and line["vin_uv"] < 0]
    if len(zero) < 2 or not plus or not minus:
        raise BenchError(f"{len(zero)} zero-input and {len(plus)} + {len(minus)} slope conversions")
    if not all(line["done"] == 1 for line in conversions):
        raise BenchError("a conversion ended without its done bit")
    inputs = {line["vin_uv"] for line in conversions if line["kind"] == "slope"}
    span = max(inputs) - min(inputs)
    slope = (statistics.mean(plus) - statistics.mean(minus)) / span
    if slope <= 0:
        raise BenchError(f"the count falls with the input: {slope:.3f} counts per uV")
    return statistics.stdev(zero) / slope, slope


def cal_residuals(calibrations):
    """Mean plus three standard deviations of |residual| for each set offset, in uV, and the worst."""
    cases = {}
    for line in calibrations:
        if line["kind"] == "residual":
            cases.setdefault(line["offset_uv"], []).append(abs(line["residual_uv"]))
    wanted = {sign * 1000.0 * offset for offset in RESIDUAL_OFFSETS_MV for sign in (1, -1)}
    if set(cases) != wanted:
        raise BenchError(f"residuals at {sorted(cases)} uV")
    for offset, residuals in cases.items():
        if len(residuals) < 200:
            raise BenchError(f"{len(residuals)} seeds at {offset} uV, 200 wanted")
    found = {offset: statistics.mean(values) + 3 * statistics.stdev(values) for offset, values in cases.items()}
    return found, max(found.values())


def reach(calibrations):
    """Largest offset of each sign that converges for every seed, as does every smaller offset
    tried, in uV, and the smaller of the two. A sign whose sweep never failed gives no figure."""
    found = {}
    for sign in (1, -1):
        trials = {}
        for line in calibrations:
            if line["kind"] == "reach" and line["offset_uv"] * sign > 0:
                converged = (line["range"] == 0 and line["done"] == 1
                             and abs(line["residual_uv"]) < CONVERGED_UV)
                trials.setdefault(abs(line["offset_uv"]), []).append(converged)
        best = 0.0
        failed = False
        for offset in sorted(trials):
            if not all(trials[offset]):
                failed = True
                break
            best = offset
        if not failed:
            raise BenchError(f"every offset of sign {sign:+d} up to {max(trials, default=0):.0f} uV converged")
        found[sign] = best
    return found, min(found.values())


def step_errors(trips, transistor, model, gain):
    """Input-referred step of each pump, transistors (trip-point move) against model (the move of
    the storage's share of its input), in uV a decision, the model's error in percent, and the
    larger error. The transistors' storage moves through the model's gain come along as a check."""
    found = {}
    for kind, (before, after) in (("coarse", (0, 1)), ("fine", (1, 2))):
        measured = (trips[after] - trips[before]) / DECISIONS * 1e6
        lines = [line for line in model if line["fine"] == (kind == "fine")]
        if len(lines) != 1:
            raise BenchError(f"{len(lines)} model step lines for the {kind} pump")
        line = lines[0]
        if line["resolved"] != DECISIONS or line["ones"] != transistor[kind]["ones"]:
            raise BenchError(f"the model's {kind} decisions did not all go the transistors' way: {line}")
        # a one lowers v, which raises the trip point
        predicted = -(line["cal_end_uv"] - line["cal_start_uv"]) / DECISIONS
        if abs(measured) < 1e-3:
            raise BenchError(f"the {kind} trip point moved by {measured:.4f} uV a decision")
        start_p, start_n = transistor[kind]["start"]
        end_p, end_n = transistor[kind]["end"]
        storage = -(calibration_uv(gain, end_p - end_n) - calibration_uv(gain, start_p - start_n)) / DECISIONS
        found[kind] = {"transistor_uv": measured, "model_uv": predicted, "storage_uv": storage,
                       "error_pct": (predicted - measured) / measured * 100}
    return found, max(abs(found[kind]["error_pct"]) for kind in found)


# main

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}; the bench runs under signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def main():
    told = environment()
    folder = Path(told["dir"]).resolve()
    vdd = float(told["vdd"])
    header, netlist = Path(told["header"]).resolve(), Path(told["netlist"]).resolve()
    if not BINARY.exists():
        raise BenchError(f"{BINARY.relative_to(ROOT)} is missing: make model-bench builds it")
    cpu = {}
    figures = []

    def simulate(name, source, extra=(), minutes=20):
        before = child_cpu()
        deck = write_deck(folder / name, name, source, header, netlist, extra)
        text = run_ngspice(deck, minutes)
        cpu[name] = child_cpu() - before
        return deck.parent, printed(text)

    # noise bench as it stands
    _, noise = simulate("noise", "benches/noise.sp")
    sigma_n_uv = one(noise, "noise_uv")

    # decision bench as it stands: k_cal at +/-10 mV of storage about vmid, resolve times
    _, decision = simulate("decision", "benches/decision.sp")
    k_cal = one(decision, "kcal")
    t_resolve_ns = one(decision, "t_resolve_ns")
    tau_ps = one(decision, "tau_regen_ps")
    if k_cal <= 0:
        raise BenchError(f"k_cal {k_cal} is not positive")

    # calibration gain far from balance
    largest = gain_diff(k_cal)
    _, gain = simulate("gain", "benches/model_gain.sp", [f".param gain_diff={largest:.6f}"])
    k3_cal, k5_cal, gain_span, gain_points = gain_terms(gain, k_cal, vdd)

    # step tables
    _, pump = simulate("pump", "benches/model_pump.sp")
    vmid = one(pump, "vmid")
    levels, tables = step_tables(pump, vdd)

    # drift bench as it stands: the trip point after preset and its 100 us hold
    hold_folder, _ = simulate("hold", "benches/drift.sp")
    try:
        offset_uv, drift, hold_us = hold_reading(hold_folder / "trip.dat", vdd, k_cal)
    except TripError as error:
        raise BenchError(f"hold: {error}")

    params = {"sigma_n_uv": sigma_n_uv, "k_cal": k_cal, "k3_cal": k3_cal, "k5_cal": k5_cal,
              "gain_span_v": gain_span, "offset_uv": offset_uv, "drift_uv_per_us": drift,
              "unresolved_uv": unresolved_uv(t_resolve_ns, tau_ps), "vmid_v": vmid}
    params_path = folder / "model_params.txt"
    write_params(params_path, told["corner"], params, levels, tables,
                 f"written by bench model of signoff/tsuba.toml (python3 model/bench.py) at {told['corner']}, "
                 f"nominal sample, run folder {folder}")

    # whole-chain steps
    vcal_p, vcal_n = planned_start(k_cal, offset_uv, vmid, levels, tables)
    step_folder, _ = simulate("step", "benches/model_step.sp",
                              [f".param vcal_p_start={vcal_p:.6f}", f".param vcal_n_start={vcal_n:.6f}"])
    try:
        trips, transistor = step_reading(step_folder / "step.dat", vdd)
    except TripError as error:
        raise BenchError(f"step: {error}")

    # the model around the sequencer
    before = child_cpu()
    arguments = [str(BINARY), f"+model_params={params_path}", "+resolution", "+residual", "+reach",
                 f"+converged_uv={CONVERGED_UV}"]
    for kind in ("coarse", "fine"):
        start_p, start_n = transistor[kind]["start"]
        arguments += [f"+{kind}_p={start_p:.9f}", f"+{kind}_n={start_n:.9f}"]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "model_bench.log").write_text(done.stdout + done.stderr)
    cpu["model"] = child_cpu() - before
    if done.returncode != 0 or "model_bench finished" not in done.stdout:
        raise BenchError(f"the model bench failed (exit {done.returncode}); see {folder / 'model_bench.log'}")
    lines = model_lines(done.stdout)

    resolution_uv, slope = resolution(lines["conversion"])
    residuals, worst_residual = cal_residuals(lines["calibration"])
    limits, max_offset = reach(lines["calibration"])
    steps, step_error = step_errors(trips, transistor, lines["step"], (k_cal, k3_cal, k5_cal, gain_span))

    figures += [("resolution_uv", resolution_uv), ("slope_counts_per_uv", slope)]
    for kind in ("coarse", "fine"):
        figures += [(f"{kind}_step_transistor_uv", abs(steps[kind]["transistor_uv"])),
                    (f"{kind}_step_model_uv", abs(steps[kind]["model_uv"])),
                    (f"{kind}_step_storage_uv", abs(steps[kind]["storage_uv"])),
                    (f"{kind}_step_error_pct", steps[kind]["error_pct"])]
    figures.append(("step_error_pct", step_error))
    for offset in sorted(residuals):
        sign = "plus" if offset > 0 else "minus"
        figures.append((f"cal_residual_{sign}_{abs(offset) / 1000:.0f}mv_uv", residuals[offset]))
    figures.append(("cal_residual_uv", worst_residual))
    figures += [("max_offset_plus_mv", limits[1] / 1000), ("max_offset_minus_mv", limits[-1] / 1000),
                ("max_offset_mv", max_offset / 1000)]
    figures += [(name, params[name]) for name in PARAMETERS]
    figures += [(f"{name}_{index + 1}", value) for name in TABLES for index, value in enumerate(tables[name])]
    figures += [(f"level_v_{index + 1}", level) for index, level in enumerate(levels)]
    for size, (positive, negative) in (("half", gain_points[0:2]), ("full", gain_points[2:4])):
        difference = positive[0] - negative[0]
        figures += [(f"gain_diff_{size}_v", abs(difference) / 2),
                    (f"gain_excess_{size}_pct", ((negative[1] - positive[1]) / (k_cal * difference) - 1) * 100)]
    figures += [("t_resolve_ns", t_resolve_ns), ("tau_regen_ps", tau_ps), ("hold_us", hold_us),
                ("step_start_p_v", vcal_p), ("step_start_n_v", vcal_n)]
    figures += [(f"cpu_{name}_s", seconds) for name, seconds in cpu.items()]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TripError, OSError, subprocess.SubprocessError) as error:
        print(f"model/bench.py: {error}", file=sys.stderr)
        sys.exit(1)
