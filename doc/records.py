"""Figures of the model's long records (build/records/*.csv) and of the model's step tables.

    python3 doc/records.py transfer|resolution|residual CSV
"""

import csv
import math
import re
import statistics
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

CONVERSION_COLUMNS = ["kind", "decisions", "sample", "part", "vin_uv", "seed", "count", "ones_a", "ones_b",
                      "counted_a", "counted_b", "range", "done"]
RESIDUAL_COLUMNS = ["offset_uv", "seed", "residual_uv", "range", "done"]
COLUMNS = {"transfer": CONVERSION_COLUMNS, "resolution": CONVERSION_COLUMNS, "residual": RESIDUAL_COLUMNS}
KINDS = {"transfer": {"transfer"}, "resolution": {"zero", "slope"}}
TEXT_COLUMNS = {"kind"}
REAL_COLUMNS = {"vin_uv", "offset_uv", "residual_uv"}

# independent decisions near zero: sqrt(N)/2 counts of noise over N/(sqrt(2 pi) sigma_n) counts a uV
INDEPENDENT = math.sqrt(math.pi / 2)

# A point of a probit fit needs this many decisions on each side, so its normal quantile is not
# dominated by the count's granularity.
MIN_TAIL = 20

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
STEP_TABLES = ("coarse_up_mv", "coarse_down_mv", "fine_up_mv", "fine_down_mv")
LEVELS = 5


class RecordError(Exception):
    pass


def cal_residual_limit_uv():
    """The cal_residual row's limit from the sign-off configuration."""
    rows = [row for row in results.load_rows(ROOT / "signoff/tsuba.toml") if row["name"] == "cal_residual"]
    if len(rows) != 1 or "max" not in rows[0] or rows[0].get("unit") != "uV":
        raise RecordError("signoff/tsuba.toml: no cal_residual row with a limit in uV")
    return float(rows[0]["max"])


def display_path(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# reading

def read_header(line, path, record):
    if not line.startswith("# "):
        raise RecordError(f"{path}: no '# record=...' line")
    meta = {}
    for field in line[2:].split():
        name, equals, value = field.partition("=")
        if not equals or not value:
            raise RecordError(f"{path}: field {field!r} of the first line is not name=value")
        meta[name] = value
    for name in ("record", "params", "sigma_n_uv", "jobs"):
        if name not in meta:
            raise RecordError(f"{path}: the first line has no {name}")
    if meta["record"] != record:
        raise RecordError(f"{path}: a {meta['record']} record, not {record}")
    try:
        meta["sigma_n_uv"] = float(meta["sigma_n_uv"])
        meta["jobs"] = int(meta["jobs"])
    except ValueError:
        raise RecordError(f"{path}: sigma_n_uv or jobs is not a number") from None
    if not meta["sigma_n_uv"] > 0:
        raise RecordError(f"{path}: sigma_n_uv must be positive")
    return meta


def read_record(path, record):
    """(meta, rows) of one record; any line that does not parse, or a count that does not add up, fails."""
    if record not in COLUMNS:
        raise RecordError(f"unknown record {record}")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines:
        raise RecordError(f"{path}: empty")
    meta = read_header(lines[0], path, record)
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != COLUMNS[record]:
        raise RecordError(f"{path}: header {header}, expected {COLUMNS[record]}")
    rows = []
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row = {}
        for name, value in zip(header, fields):
            try:
                if name in TEXT_COLUMNS:
                    row[name] = value
                elif name in REAL_COLUMNS:
                    row[name] = float(value)
                    if not math.isfinite(row[name]):
                        raise ValueError
                else:
                    row[name] = int(value)
            except ValueError:
                raise RecordError(f"{path}:{number}: {name} {value!r} is not a number") from None
        check_row(row, record, f"{path}:{number}")
        rows.append(row)
    if len(rows) != meta["jobs"]:
        raise RecordError(f"{path}: {len(rows)} conversions, the first line says {meta['jobs']}")
    return meta, rows


def check_row(row, record, where):
    if row["done"] != 1:
        raise RecordError(f"{where}: conversion without its done bit")
    if row["range"] not in (0, 1):
        raise RecordError(f"{where}: range flag {row['range']}")
    if record == "residual":
        return
    if row["kind"] not in KINDS[record]:
        raise RecordError(f"{where}: kind {row['kind']!r} in a {record} record")
    if row["ones_a"] + row["ones_b"] != row["count"]:
        raise RecordError(f"{where}: A {row['ones_a']} + B {row['ones_b']} is not the count {row['count']}")
    if row["counted_a"] != row["counted_b"] or row["counted_a"] < 1:
        raise RecordError(f"{where}: {row['counted_a']} A and {row['counted_b']} B decisions")
    for phase in ("a", "b"):
        if not 0 <= row[f"ones_{phase}"] <= row[f"counted_{phase}"]:
            raise RecordError(f"{where}: {row[f'ones_{phase}']} ones of {row[f'counted_{phase}']} decisions")


def samples(rows):
    """Conversions added up by sample: a sample of N decisions above one conversion's count is made of
    N / 2^16 conversions, numbered by part."""
    groups = {}
    for row in rows:
        key = (row["kind"], row["decisions"], row["vin_uv"], row["sample"])
        groups.setdefault(key, []).append(row)
    result = []
    for (kind, decisions, vin_uv, sample), parts in sorted(groups.items()):
        numbers = sorted(row["part"] for row in parts)
        if numbers != list(range(len(parts))):
            raise RecordError(f"{kind} sample {sample} of {decisions} at {vin_uv} uV: parts {numbers}")
        total = {name: sum(row[name] for row in parts) for name in ("count", "ones_a", "ones_b", "counted_a",
                                                                     "counted_b", "range")}
        if total["counted_a"] + total["counted_b"] != decisions:
            raise RecordError(f"{kind} sample {sample} of {decisions} at {vin_uv} uV: "
                              f"{total['counted_a'] + total['counted_b']} counted decisions")
        result.append({"kind": kind, "decisions": decisions, "vin_uv": vin_uv, "sample": sample,
                       "conversions": len(parts), **total})
    return result


# transfer

def probit_fit(points):
    """Straight line z = a + b x through the normal quantiles of k/n, weighted by the binomial
    variance of each quantile. points are (x, k, n)."""
    normal = statistics.NormalDist()
    sums = [0.0] * 5
    used = 0
    for x, k, n in points:
        if min(k, n - k) < MIN_TAIL:
            continue
        p = k / n
        z = normal.inv_cdf(p)
        weight = n * normal.pdf(z) ** 2 / (p * (1 - p))
        for index, value in enumerate((1.0, x, x * x, z, x * z)):
            sums[index] += weight * value
        used += 1
    if used < 3:
        raise RecordError(f"{used} points inside the curve, a fit needs 3")
    total, sum_x, sum_xx, sum_z, sum_xz = sums
    determinant = total * sum_xx - sum_x ** 2
    if not determinant > 0:
        raise RecordError("every point of the fit at one input")
    slope = (total * sum_xz - sum_x * sum_z) / determinant
    intercept = (sum_z - slope * sum_x) / total
    if not slope > 0:
        raise RecordError("the count does not rise with the input")
    return intercept, slope


def transfer_figures(rows):
    points = sorted(samples(rows), key=lambda point: point["vin_uv"])
    if len({point["vin_uv"] for point in points}) != len(points):
        raise RecordError("two transfer points at one input")
    decisions = {point["decisions"] for point in points}
    if len(decisions) != 1:
        raise RecordError(f"transfer points of {sorted(decisions)} decisions")
    figures = {"points": points, "decisions": decisions.pop()}
    for name, ones, counted in (("", "count", None), ("_a", "ones_a", "counted_a"), ("_b", "ones_b", "counted_b")):
        fit = [(point["vin_uv"], point[ones], point[counted] if counted else point["decisions"]) for point in points]
        intercept, slope = probit_fit(fit)
        figures[f"offset{name}_uv"] = -intercept / slope
        figures[f"sigma{name}_uv"] = 1.0 / slope
    intercept = -figures["offset_uv"] / figures["sigma_uv"]
    figures["slope_counts_per_uv"] = figures["decisions"] * statistics.NormalDist().pdf(intercept) / figures["sigma_uv"]
    return figures


# resolution

def resolution_figures(rows, sigma_n_uv):
    by_decisions = {}
    for sample in samples(rows):
        by_decisions.setdefault(sample["decisions"], []).append(sample)
    table = []
    for decisions, group in sorted(by_decisions.items()):
        zeros = [sample["count"] for sample in group if sample["kind"] == "zero"]
        slopes = {}
        for sample in group:
            if sample["kind"] == "slope":
                slopes.setdefault(sample["vin_uv"], []).append(sample["count"])
        if len(zeros) < 2:
            raise RecordError(f"{decisions} decisions: {len(zeros)} zero-input samples, at least 2 needed")
        if any(sample["vin_uv"] != 0.0 for sample in group if sample["kind"] == "zero"):
            raise RecordError(f"{decisions} decisions: a zero-input sample away from zero")
        if len(slopes) != 2 or min(slopes) >= 0 or max(slopes) <= 0:
            raise RecordError(f"{decisions} decisions: slope samples at {sorted(slopes)} uV, "
                              "one input of each sign needed")
        low, high = min(slopes), max(slopes)
        slope = (statistics.fmean(slopes[high]) - statistics.fmean(slopes[low])) / (high - low)
        if not slope > 0:
            raise RecordError(f"{decisions} decisions: the count does not rise with the input")
        spread = statistics.stdev(zeros)
        table.append({"decisions": decisions, "zero_samples": len(zeros), "slope_samples": len(slopes[high]),
                      "conversions": group[0]["conversions"], "zero_mean": statistics.fmean(zeros),
                      "zero_sd": spread, "slope_counts_per_uv": slope, "slope_input_uv": high,
                      "resolution_uv": spread / slope,
                      "independent_uv": INDEPENDENT * sigma_n_uv / math.sqrt(decisions)})
    if len(table) < 2:
        raise RecordError(f"{len(table)} values of N, at least 2 needed")
    logs = [(math.log(row["decisions"]), math.log(row["resolution_uv"])) for row in table]
    mean_x = statistics.fmean(x for x, _ in logs)
    mean_y = statistics.fmean(y for _, y in logs)
    exponent = (sum((x - mean_x) * (y - mean_y) for x, y in logs)
                / sum((x - mean_x) ** 2 for x, _ in logs))
    return {"table": table, "exponent": exponent}


# residual

def percentile(values, fraction):
    """Linear between the two nearest of the sorted values (the common definition, type 7)."""
    if not values or not 0 <= fraction <= 1:
        raise RecordError("a percentile needs values and a fraction from 0 to 1")
    ordered = sorted(values)
    position = (len(ordered) - 1) * fraction
    below = math.floor(position)
    above = min(below + 1, len(ordered) - 1)
    return ordered[below] + (ordered[above] - ordered[below]) * (position - below)


def residual_figures(rows):
    by_offset = {}
    for row in rows:
        by_offset.setdefault(row["offset_uv"], []).append(row)
    table = []
    for offset_uv, group in sorted(by_offset.items()):
        if len(group) < 2:
            raise RecordError(f"offset {offset_uv} uV: {len(group)} seeds, at least 2 needed")
        if len({row["seed"] for row in group}) != len(group):
            raise RecordError(f"offset {offset_uv} uV: a seed twice")
        residuals = [row["residual_uv"] for row in group]
        table.append({"offset_uv": offset_uv, "seeds": len(group), "mean_uv": statistics.fmean(residuals),
                      "sd_uv": statistics.stdev(residuals),
                      "p997_uv": percentile([abs(value) for value in residuals], 0.997),
                      "flagged": sum(row["range"] for row in group), "residuals": residuals,
                      "flags": [row["range"] for row in group]})
    return {"table": table}


# step tables

def read_params(path):
    """Corner, storage levels and step tables of a model parameter file (the model bench's
    model_params.txt or model/params_<corner>.txt)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    corner = None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "corner":
            if len(words) != 2:
                raise RecordError(f"{path}:{number}: corner needs one name")
            corner = words[1]
            continue
        if len(words) < 2:
            raise RecordError(f"{path}:{number}: {words[0]} without a value")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise RecordError(f"{path}:{number}: {line.strip()!r} does not parse") from None
        if words[0] in values:
            raise RecordError(f"{path}:{number}: {words[0]} twice")
        values[words[0]] = numbers
    if corner is None:
        raise RecordError(f"{path}: no corner line")
    for name in ("level_v", "vmid_v") + STEP_TABLES:
        if name not in values:
            raise RecordError(f"{path}: no {name}")
    for name in ("level_v",) + STEP_TABLES:
        if len(values[name]) != LEVELS:
            raise RecordError(f"{path}: {name} has {len(values[name])} values, expected {LEVELS}")
    levels = values["level_v"]
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise RecordError(f"{path}: level_v must rise")
    return {"path": display_path(path), "corner": corner, "levels": levels, "vmid_v": values["vmid_v"][0],
            "tables": {name: values[name] for name in STEP_TABLES}}


# datasheet text

def power_of_two(value):
    exponent = value.bit_length() - 1
    return f"2^{exponent}" if value == 1 << exponent else str(value)


def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def in_words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def caption(text):
    """A figure's caption, indented and wrapped outside its inline literals."""
    joined = re.sub(r"``[^`]*``", lambda match: match[0].replace(" ", "\0"), text)
    wrapped = textwrap.fill(joined, width=104, initial_indent="   ", subsequent_indent="   ",
                            break_long_words=False, break_on_hyphens=False)
    return wrapped.replace("\0", " ").split("\n")


def corner_order(params):
    return (CORNERS.index(params["corner"]) if params["corner"] in CORNERS else len(CORNERS), params["corner"])


def rst_text(transfer_meta, transfer, resolution_meta, resolution, residual_meta, residual, steps):
    """doc/records.rst: each PNG with a caption that gives its figures and the run that made it."""
    points = transfer["points"]
    table = resolution["table"]
    at_16 = [row for row in table if row["decisions"] == 2 ** 16]
    if not at_16:
        raise RecordError("the resolution record has no N of 2^16")
    at_16 = at_16[0]
    ratios = [row["resolution_uv"] / row["independent_uv"] for row in table]
    cal = residual["table"]
    seeds = sorted({row["seeds"] for row in cal})
    every = [(abs(value), flag) for row in cal for value, flag in zip(row["residuals"], row["flags"])]
    clear = max(value for value, flag in every if not flag)
    flagged = [value for value, flag in every if flag]
    steps = sorted(steps, key=corner_order)
    coarse = [value for params in steps for name in ("coarse_up_mv", "coarse_down_mv")
              for value in params["tables"][name]]
    fine = [value for params in steps for name in ("fine_up_mv", "fine_down_mv") for value in params["tables"][name]]
    fine_spread = max(max(params["tables"][name]) / min(params["tables"][name]) - 1
                      for params in steps for name in ("fine_up_mv", "fine_down_mv"))
    sources = in_words(f"``{params['path']}``" for params in steps)

    lines = [
        ".. Generated by doc/plots.py (make plots) from the records in build/records; do not edit.",
        "",
        "These curves come from the real-number model (``model/tsuba_model.sv``) around the sequencer RTL in",
        "Verilator (``model/records_bench.sv``), with the parameters that the model bench took from transistor",
        "runs. They are not transistor results. Each record is run by its own make target, and ``make plots``",
        "draws them.",
        "",
        ".. figure:: record_transfer.png",
        "   :width: 100%",
        "",
    ]
    lines += caption(
        f"Count against input from {points[0]['vin_uv'] / 1000:g} to {points[-1]['vin_uv'] / 1000:+g} mV, one "
        f"conversion of {power_of_two(transfer['decisions'])} counted decisions at each of {len(points)} inputs, "
        f"with the ones of the A and B chop phases (``make record-transfer``, ``{transfer_meta['params']}``). "
        f"Near zero the count rises by {transfer['slope_counts_per_uv']:.1f} counts per uV, and the A and B "
        f"phases reach half their decisions at {signed(transfer['offset_a_uv'])} and "
        f"{signed(transfer['offset_b_uv'])} uV of input, which the chopped count averages to "
        f"{signed(transfer['offset_uv'])} uV.")
    lines += ["", ".. figure:: record_resolution.png", "   :width: 100%", ""]
    lines += caption(
        f"Resolution against the number of counted decisions N: the standard deviation of "
        f"{at_16['zero_samples']} zero-input samples over the slope between samples at "
        f"+/-{at_16['slope_input_uv']:g} uV (``make record-resolution``, ``{resolution_meta['params']}``). "
        f"At 2^16 it is {at_16['resolution_uv']:.2f} uV against {at_16['independent_uv']:.2f} uV for independent "
        f"decisions (1.25 sigma_n / sqrt(N) with sigma_n of {resolution_meta['sigma_n_uv']:.1f} uV), and from "
        f"{power_of_two(table[0]['decisions'])} to {power_of_two(table[-1]['decisions'])} it falls as "
        f"N^{resolution['exponent']:.2f}, at {min(ratios):.2f} to {max(ratios):.2f} times that line. Above 2^16 "
        "a sample adds up conversions of 2^16, because the sequencer's count has 17 bits.")
    lines += ["", ".. figure:: record_residual.png", "   :width: 100%", ""]
    lines += caption(
        f"Offset left by the first calibration with noise, {in_words(f'{value:,}' for value in seeds)} seeds "
        f"from each initial offset (``make record-residual``, ``{residual_meta['params']}``), with the "
        f"{cal_residual_limit_uv():g} uV limit of the cal_residual row dashed. The largest residual without the "
        f"range flag is {clear:.0f} uV"
        + (f", and the {len(flagged)} conversions with the flag set reach {max(flagged):.0f} uV." if flagged
           else ", and no conversion set the flag."))
    lines += [
        "",
        ".. list-table:: Residual of the first calibration",
        "   :header-rows: 1",
        "",
        "   * - Initial offset",
        "     - Mean",
        "     - Standard deviation",
        "     - 99.7th percentile of the magnitude",
        "     - Range flag set",
    ]
    for row in cal:
        lines += [
            f"   * - {row['offset_uv'] / 1000:g} mV",
            f"     - {row['mean_uv']:.1f} uV",
            f"     - {row['sd_uv']:.1f} uV",
            f"     - {row['p997_uv']:.0f} uV",
            f"     - {row['flagged']} of {row['seeds']:,}",
        ]
    lines += ["", ".. figure:: pump_steps.png", "   :width: 100%", ""]
    lines += caption(
        f"Step tables of the model at {in_words(params['corner'] for params in steps)}, coarse and fine, up "
        f"and down, against the storage voltage (``make plots``, from "
        f"{sources}). Coarse steps run from "
        f"{min(coarse):.2f} to {max(coarse):.2f} mV across the storage range, and the fine steps, "
        f"{1000 * min(fine):.0f} to {1000 * max(fine):.0f} uV, stay within {100 * fine_spread:.0f}% of the "
        "smallest in each table.")
    lines.append("")
    return "\n".join(lines)


# summaries

def print_transfer(meta, figures):
    points = figures["points"]
    print(f"transfer: {meta['params']}, {len(points)} points from {points[0]['vin_uv']:g} to "
          f"{points[-1]['vin_uv']:g} uV, {figures['decisions']} counted decisions each, A + B = count at every point")
    print(f"transfer_slope_counts_per_uv = {figures['slope_counts_per_uv']:.2f}")
    print(f"transfer_sigma_uv = {figures['sigma_uv']:.2f}")
    print(f"transfer_offset_uv = {figures['offset_uv']:.3f}")
    print(f"transfer_offset_a_uv = {figures['offset_a_uv']:.3f}")
    print(f"transfer_offset_b_uv = {figures['offset_b_uv']:.3f}")


def print_resolution(meta, figures):
    print(f"resolution: {meta['params']}, sigma_n {meta['sigma_n_uv']:g} uV")
    print(f"{'N':>8} {'conv':>4} {'zero':>4} {'slope':>5} {'sd':>8} {'counts/uV':>10} {'res uV':>8} {'1.25sn/rtN':>10}")
    for row in figures["table"]:
        print(f"{row['decisions']:>8} {row['conversions']:>4} {row['zero_samples']:>4} {row['slope_samples']:>5} "
              f"{row['zero_sd']:>8.2f} {row['slope_counts_per_uv']:>10.3f} {row['resolution_uv']:>8.3f} "
              f"{row['independent_uv']:>10.3f}")
    at_16 = [row for row in figures["table"] if row["decisions"] == 2 ** 16]
    if at_16:
        print(f"resolution_2e16_uv = {at_16[0]['resolution_uv']:.3f}")
    print(f"resolution_exponent = {figures['exponent']:.3f}")


def print_residual(meta, figures):
    print(f"residual: {meta['params']}, first calibration with noise")
    print(f"{'offset mV':>9} {'seeds':>5} {'mean uV':>8} {'sd uV':>8} {'p99.7 |r|':>9} {'flagged':>7}")
    for row in figures["table"]:
        print(f"{row['offset_uv'] / 1000:>9g} {row['seeds']:>5} {row['mean_uv']:>8.2f} {row['sd_uv']:>8.2f} "
              f"{row['p997_uv']:>9.2f} {row['flagged']:>7}")


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in COLUMNS:
        sys.exit("usage: records.py transfer|resolution|residual CSV")
    record, path = arguments
    try:
        meta, rows = read_record(path, record)
        if record == "transfer":
            print_transfer(meta, transfer_figures(rows))
        elif record == "resolution":
            print_resolution(meta, resolution_figures(rows, meta["sigma_n_uv"]))
        else:
            print_residual(meta, residual_figures(rows))
    except RecordError as error:
        sys.exit(f"records.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
