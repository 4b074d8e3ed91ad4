#!/usr/bin/env python3
# Worst input match against added gate capacitance

import argparse
import math
import re
import sys
from pathlib import Path

PARAMETER = "added_gate_load"
MODES = {"ac_gain": "gain", "ac_linear": "linearity"}
LINE = re.compile(rf"^(ac_gain|ac_linear) (\S+) {PARAMETER}=(\S+): (.*)$")
S11 = re.compile(r"(?:^|, )s11_db=(\S+?)(?:,|$)")


def report(message):
    print(f"match_table: {message}", file=sys.stderr, flush=True)


def read_runs(paths):
    """{(bench, corner, load in F): S11 in dB, or the reason that the run has none}."""
    runs = {}
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"match_table: {path} is missing")
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if not match:
                continue
            bench, corner, load, rest = match.groups()
            try:
                key = (bench, corner, float(load))
            except ValueError:
                raise SystemExit(f"match_table: {path}: load {load} is not a number") from None
            if key in runs:
                raise SystemExit(f"match_table: {path}: {bench} at {corner} with {load} F appears twice")
            found = S11.search(rest)
            try:
                value = float(found.group(1)) if found else None
            except ValueError:
                value = None
            runs[key] = value if value is not None and math.isfinite(value) else f"no S11 figure: {rest}"
        report(f"read {path}")
    return runs


def worst(runs, bench, corners, load):
    """(largest S11, its corner) over the corners, failing on a run without a figure."""
    values = []
    for corner in corners:
        keys = [key for key in runs if key[:2] == (bench, corner) and math.isclose(key[2], load, rel_tol=1e-6, abs_tol=1e-18)]
        if not keys:
            raise SystemExit(f"match_table: no run of {bench} at {corner} with {load:g} F")
        value = runs[keys[0]]
        if isinstance(value, str):
            raise SystemExit(f"match_table: {bench} at {corner} with {load:g} F: {value}")
        values.append((value, corner))
    return max(values)


def tolerance(loads, worst_db, limit):
    """Added load at which the worst S11 reaches limit, interpolated linearly between points.

    Returns (load, words), with load None when the sweep does not bracket the limit.
    """
    if worst_db[0] > limit:
        return None, f"over {limit:g} dB with nothing added"
    for index in range(1, len(loads)):
        if worst_db[index] > limit:
            low, high = worst_db[index - 1], worst_db[index]
            load = loads[index - 1] + (limit - low) * (loads[index] - loads[index - 1]) / (high - low)
            words = f"interpolated between {loads[index - 1] * 1e12:g} and {loads[index] * 1e12:g} pF"
            return load, words
    return None, f"still under {limit:g} dB at {loads[-1] * 1e12:g} pF"


def main(argv):
    parser = argparse.ArgumentParser(prog="match_table")
    parser.add_argument("--corners", required=True, help="corners, comma-separated")
    parser.add_argument("--loads", required=True, help="added capacitance on each gate in F, comma-separated")
    parser.add_argument("--limit", type=float, default=-7.0, help="S11 limit in dB")
    parser.add_argument("logs", nargs="+", type=Path, help="printed output of signoff sim")
    arguments = parser.parse_args(argv)

    corners = arguments.corners.split(",")
    loads = sorted(float(value) for value in arguments.loads.split(","))
    runs = read_runs(arguments.logs)

    # Take the worst corner at each load
    print("mode added_pf worst_s11_db corner")
    summary = []
    for bench, mode in MODES.items():
        worst_db = []
        for load in loads:
            value, corner = worst(runs, bench, corners, load)
            worst_db.append(value)
            print(f"{mode} {load * 1e12:g} {value:.2f} {corner}")
        summary.append((mode, tolerance(loads, worst_db, arguments.limit)))

    # State what each mode tolerates
    for mode, (load, words) in summary:
        if load is None:
            print(f"{mode} mode: no crossing of {arguments.limit:g} dB, {words}")
        else:
            print(f"{mode} mode: worst S11 reaches {arguments.limit:g} dB at {load * 1e12:.2f} pF on each gate, {words}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
