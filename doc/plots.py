#!/usr/bin/env python3
"""The datasheet's curves from the model's records and step tables, and doc/records.rst beside them."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402

WIDTH_IN = 8.0
DPI = 100
LIMIT_BYTES = 60_000
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_hot": "tab:red"}


def save(figure, path):
    """PNG in a small palette: matplotlib's own output runs to several times the size."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise records.RecordError(f"{path}: {size} bytes, more than {LIMIT_BYTES}")
    return size


def transfer_plot(meta, figures, path):
    points = figures["points"]
    inputs = [point["vin_uv"] for point in points]
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.8))
    axes.plot(inputs, [point["count"] for point in points], "o-", color="black", markersize=3, label="count (A + B)")
    axes.plot(inputs, [point["ones_a"] for point in points], "s-", color="tab:blue", markersize=3,
              label=f"A phase, half at {figures['offset_a_uv']:+.2f} uV")
    axes.plot(inputs, [point["ones_b"] for point in points], "^-", color="tab:orange", markersize=3,
              label=f"B phase, half at {figures['offset_b_uv']:+.2f} uV")
    axes.set_xlabel("input (uV)")
    axes.set_ylabel(f"ones of {figures['decisions']} counted decisions")
    axes.set_title(f"record-transfer, {meta['params']}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=9, title=f"{figures['slope_counts_per_uv']:.1f} counts/uV at zero",
                title_fontsize=9)
    figure.tight_layout()
    return save(figure, path)


def resolution_plot(meta, figures, path):
    table = figures["table"]
    decisions = [row["decisions"] for row in table]
    measured = [row["resolution_uv"] for row in table]
    # standard error of a standard deviation from n samples
    errors = [row["resolution_uv"] / (2 * (row["zero_samples"] - 1)) ** 0.5 for row in table]
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.8))
    axes.errorbar(decisions, measured, yerr=errors, fmt="o", color="black", markersize=4, capsize=3,
                  label=f"model, {table[0]['zero_samples']} zero-input samples (slope N^{figures['exponent']:.2f})")
    axes.plot(decisions, [row["independent_uv"] for row in table], "-", color="tab:blue",
              label=f"1.25 sigma_n / sqrt(N), sigma_n = {meta['sigma_n_uv']:.1f} uV")
    axes.set_xscale("log", base=2)
    axes.set_yscale("log")
    axes.set_xticks(decisions)
    axes.set_xticklabels([f"$2^{{{value.bit_length() - 1}}}$" for value in decisions])
    ticks = [value for value in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20) if min(measured) / 2 < value < max(measured) * 2]
    axes.set_yticks(ticks)
    axes.set_yticklabels([f"{value:g}" for value in ticks])
    axes.minorticks_off()
    axes.set_xlabel("counted decisions N")
    axes.set_ylabel("resolution (uV)")
    axes.set_title(f"record-resolution, {meta['params']}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=9)
    figure.tight_layout()
    return save(figure, path)


def residual_plot(meta, figures, path):
    table = figures["table"]
    limit_uv = records.cal_residual_limit_uv()
    every = [value for row in table for value in row["residuals"]]
    low = min(min(every), -limit_uv) - 10
    high = max(max(every), limit_uv) + 10
    bins = [low + 10 * index for index in range(int((high - low) / 10) + 2)]
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.8))
    for row, colour in zip(table, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")):
        axes.hist(row["residuals"], bins=bins, histtype="step", linewidth=1.5, color=colour,
                  label=f"{row['offset_uv'] / 1000:g} mV: mean {row['mean_uv']:.1f}, sd {row['sd_uv']:.1f}, "
                        f"99.7% |r| {row['p997_uv']:.0f} uV")
    for limit in (-limit_uv, limit_uv):
        axes.axvline(limit, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("residual offset after the first calibration (uV)")
    axes.set_ylabel(f"seeds of {table[0]['seeds']} in 10 uV")
    axes.set_title(f"record-residual, {meta['params']}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=9, loc="upper left")
    figure.tight_layout()
    return save(figure, path)


def steps_plot(parameter_sets, path):
    figure, (coarse, fine) = plt.subplots(1, 2, figsize=(WIDTH_IN, 4.6))
    for params in parameter_sets:
        colour = CORNER_COLOURS.get(params["corner"])
        levels = params["levels"]
        tables = params["tables"]
        coarse.plot(levels, tables["coarse_up_mv"], "o-", color=colour, markersize=3, label=params["corner"])
        coarse.plot(levels, tables["coarse_down_mv"], "s--", color=colour, markersize=3)
        fine.plot(levels, [1000 * value for value in tables["fine_up_mv"]], "o-", color=colour, markersize=3)
        fine.plot(levels, [1000 * value for value in tables["fine_down_mv"]], "s--", color=colour, markersize=3)
    coarse.set_ylabel("coarse step (mV)")
    fine.set_ylabel("fine step (uV)")
    for axes in (coarse, fine):
        axes.set_xlabel("storage voltage (V)")
        axes.grid(True, alpha=0.3)
    fine.set_ylim(bottom=0)
    coarse.legend(fontsize=8, loc="upper center")
    corners = ", ".join(params["corner"] for params in parameter_sets)
    figure.suptitle(f"Pump step tables, up solid and down dashed, at {corners}", fontsize=10)
    sources = "\n".join(params["path"] for params in parameter_sets)
    figure.text(0.01, 0.01, sources, fontsize=6, color="dimgrey", va="bottom")
    figure.tight_layout(rect=(0, 0.025 + 0.012 * len(parameter_sets), 1, 1))
    return save(figure, path)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, required=True, help="folder of transfer, resolution and residual CSVs")
    parser.add_argument("--doc", type=Path, required=True, help="folder for the PNGs and records.rst")
    parser.add_argument("params", nargs="+", type=Path, help="model parameter files for the step tables")
    options = parser.parse_args(arguments)
    try:
        transfer_meta, rows = records.read_record(options.records / "transfer.csv", "transfer")
        transfer = records.transfer_figures(rows)
        resolution_meta, rows = records.read_record(options.records / "resolution.csv", "resolution")
        resolution = records.resolution_figures(rows, resolution_meta["sigma_n_uv"])
        residual_meta, rows = records.read_record(options.records / "residual.csv", "residual")
        residual = records.residual_figures(rows)
        steps = sorted((records.read_params(path) for path in options.params), key=records.corner_order)

        sizes = {
            "record_transfer.png": transfer_plot(transfer_meta, transfer, options.doc / "record_transfer.png"),
            "record_resolution.png": resolution_plot(resolution_meta, resolution,
                                                     options.doc / "record_resolution.png"),
            "record_residual.png": residual_plot(residual_meta, residual, options.doc / "record_residual.png"),
            "pump_steps.png": steps_plot(steps, options.doc / "pump_steps.png"),
        }
        text = records.rst_text(transfer_meta, transfer, resolution_meta, resolution, residual_meta, residual, steps)
    except records.RecordError as error:
        sys.exit(f"plots.py: {error}")
    (options.doc / "records.rst").write_text(text)
    for name, size in sizes.items():
        print(f"{options.doc / name}: {size} bytes")
    print(f"{options.doc / 'records.rst'}")


if __name__ == "__main__":
    main(sys.argv[1:])
