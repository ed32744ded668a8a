#!/usr/bin/env python3
"""Logic bench of the sequencer: builds and runs the Icarus benches in $SIGNOFF_DIR and prints their figures."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

SEQUENCER = "rtl/sequencer.sv"
MODEL = "model/tsuba_model.sv"
PARAMS = "tests/cases/model/params_tt.txt"
BENCH = ["benches/logic/scoreboard.sv", "benches/logic/logic_tb.sv"]
RESET_BENCH = "benches/logic/reset_tb.sv"

# The case list runs at these short parameters, and the defaults case at the sequencer's own.
SHORT = {"PRESET_CYCLES": 16, "FIRST_CAL": 64, "FINE_LAST": 16, "CAL_CYCLES": 8, "MEAS_COUNTED": 32,
         "BLANK": 2, "COUNTED": 256}

SHORT_CASES = ["zero_input", "plus_200uv", "minus_200uv", "offset_beyond_range", "long_idle",
               "scan_during_conversion", "second_scan", "chain_scan", "start_while_busy",
               "reset_mid_conversion", "analog_en_low", "unresolved_band", "unresolved_forced", "single_flip"]
DEFAULT_CASES = ["defaults"]

# 8 outputs at 4 points: after each of the two releases and before the start that follows each
RESET_CHECKS = 32

# The benches bound their own waits in cycles, so this only stops a simulator that hangs. The short
# run takes about 1 s and the defaults run about 4 s.
SIMULATION_SECONDS = 300


class BenchError(Exception):
    pass


def parse_bench(text, expected_cases):
    """({case: failed checks}, failures) from one run of logic_tb, or BenchError for anything unread."""
    cases = {}
    total = None
    cases_run = None
    failed_lines = 0
    for line in text.splitlines():
        if line.startswith("timeout:") or line.startswith("FATAL"):
            raise BenchError(f"the bench stopped: {line}")
        if line.startswith("FAIL "):
            failed_lines += 1
        elif line.startswith("case "):
            match = re.fullmatch(r"case (\w+): (\d+) failed checks", line)
            if not match:
                raise BenchError(f"unreadable case line: {line!r}")
            if match[1] in cases:
                raise BenchError(f"case {match[1]} reported twice")
            cases[match[1]] = int(match[2])
        elif line.startswith("cases run"):
            match = re.fullmatch(r"cases run: (\d+)", line)
            if not match or cases_run is not None:
                raise BenchError(f"unreadable or repeated line: {line!r}")
            cases_run = int(match[1])
        elif line.startswith("failures"):
            match = re.fullmatch(r"failures = (\d+)", line)
            if not match or total is not None:
                raise BenchError(f"unreadable or repeated line: {line!r}")
            total = int(match[1])

    if total is None:
        raise BenchError("no failures line")
    if cases_run is None:
        raise BenchError("no cases run line")
    if missing := [name for name in expected_cases if name not in cases]:
        raise BenchError(f"cases not reported: {', '.join(missing)}")
    if extra := [name for name in cases if name not in expected_cases]:
        raise BenchError(f"cases not expected: {', '.join(extra)}")
    if cases_run != len(cases):
        raise BenchError(f"{cases_run} cases run, {len(cases)} reported")
    if sum(cases.values()) != total:
        raise BenchError(f"the cases' failed checks add up to {sum(cases.values())}, not {total}")
    if failed_lines != total:
        raise BenchError(f"{failed_lines} failed checks printed against failures = {total}")
    return cases, total


def parse_reset(text):
    """(unknowns, [named unknown outputs]) from one run of reset_tb, or BenchError for anything unread."""
    named = []
    unknowns = None
    checks = None
    for line in text.splitlines():
        if line.startswith("unknown"):
            match = re.fullmatch(r"unknown: (\w+) (.+)", line)
            if not match:
                raise BenchError(f"unreadable line: {line!r}")
            named.append(f"{match[1]} {match[2]}")
        elif line.startswith("reset checks"):
            match = re.fullmatch(r"reset checks: (\d+)", line)
            if not match or checks is not None:
                raise BenchError(f"unreadable or repeated line: {line!r}")
            checks = int(match[1])
        elif line.startswith("reset_unknowns"):
            match = re.fullmatch(r"reset_unknowns = (\d+)", line)
            if not match or unknowns is not None:
                raise BenchError(f"unreadable or repeated line: {line!r}")
            unknowns = int(match[1])

    if unknowns is None:
        raise BenchError("no reset_unknowns line")
    if checks is None:
        raise BenchError("no reset checks line")
    if checks != RESET_CHECKS:
        raise BenchError(f"{checks} reset checks, expected {RESET_CHECKS}")
    if unknowns != len(named):
        raise BenchError(f"reset_unknowns = {unknowns} but {len(named)} outputs named")
    return unknowns, named


def build(root, folder, name, top, sources, parameters):
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(root / source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name} did not build:\n{(done.stdout + done.stderr).strip()[-2000:]}")
    return binary


def simulate(folder, name, binary, arguments, seconds=SIMULATION_SECONDS):
    try:
        done = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True,
                              cwd=folder, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran over {seconds} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{name} exited with {done.returncode}:\n{tail}")
    return done.stdout


def run(root, folder):
    sources = [SEQUENCER, MODEL] + BENCH
    short = build(root, folder, "logic_short", "logic_tb", sources, SHORT)
    default = build(root, folder, "logic_default", "logic_tb", sources, {})
    reset = build(root, folder, "reset", "reset_tb", [SEQUENCER, RESET_BENCH], {})

    params = f"+model_params={root / PARAMS}"
    with ThreadPoolExecutor(max_workers=2) as pool:
        short_run = pool.submit(simulate, folder, "logic_short", short, [params])
        default_run = pool.submit(simulate, folder, "logic_default", default, [params, "+only=defaults"])
        short_text = short_run.result()
        default_text = default_run.result()
    reset_text = simulate(folder, "reset", reset, [])

    cases, failures = parse_bench(short_text, SHORT_CASES)
    default_cases, default_failures = parse_bench(default_text, DEFAULT_CASES)
    cases.update(default_cases)
    unknowns, named = parse_reset(reset_text)

    for line in (short_text + default_text).splitlines():
        if line.startswith(("FAIL ", "note ")):
            print(line)
    for name, count in cases.items():
        print(f"case {name}: {count} failed checks")
    print(f"cases run: {len(cases)}")
    for name in named:
        print(f"unknown: {name}")
    print(f"failures = {failures + default_failures}")
    print(f"reset_unknowns = {unknowns}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--root", default=str(ROOT), help="project root holding the sources")
    args = parser.parse_args(argv)
    if not args.dir:
        print("logic bench: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run(Path(args.root).resolve(), folder)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
