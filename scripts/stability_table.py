#!/usr/bin/env python3
# Table of the two-port stability runs

import argparse
import math
import re
import sys
from pathlib import Path

PARAMETER = "supply_inductance"
BENCHES = {"stability_gain": "gain", "stability_linear": "linearity"}
EXCITATIONS = ("differential", "common")
LINE = re.compile(rf"^(stability_gain|stability_linear) (\S+) {PARAMETER}=(\S+): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def report(message):
    print(f"stability_table: {message}", file=sys.stderr, flush=True)


def numbers(text, what):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise SystemExit(f"stability_table: {what} {text} are not numbers") from None
    if not values:
        raise SystemExit(f"stability_table: no {what}")
    return values


def read_runs(paths):
    """{(bench, corner, inductance in H): figures, or the reason that the run has none}."""
    runs = {}
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"stability_table: {path} is missing")
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if not match:
                continue
            bench, corner, inductance, rest = match.groups()
            try:
                key = (bench, corner, float(inductance))
            except ValueError:
                raise SystemExit(f"stability_table: {path}: {PARAMETER} {inductance} is not a number") from None
            if key in runs:
                raise SystemExit(f"stability_table: {path}: {bench} at {corner} with {inductance} H appears twice")
            pairs = [FIGURE.match(word) for word in rest.split(", ")]
            runs[key] = {pair.group(1): pair.group(2) for pair in pairs} if all(pairs) else rest
        report(f"read {path}")
    return runs


def case_figures(result, excitation):
    """(mu, its GHz, mu', its GHz) of one excitation, or the reason that there are none."""
    if result is None:
        return None, "no run in the log"
    if isinstance(result, str):
        return None, result
    names = [f"mu_{excitation}", f"mu_{excitation}_ghz", f"mu_prime_{excitation}", f"mu_prime_{excitation}_ghz"]
    missing = [name for name in names if name not in result]
    if missing:
        return None, f"printed no {', '.join(missing)}"
    try:
        values = tuple(float(result[name]) for name in names)
    except ValueError:
        return None, "printed a figure that is not a number"
    if not all(math.isfinite(value) for value in values):
        return None, "printed a figure that is not finite"
    return values, ""


def find(runs, bench, corner, inductance):
    keys = [key for key in runs if key[:2] == (bench, corner) and math.isclose(key[2], inductance, rel_tol=1e-6, abs_tol=1e-18)]
    return runs[keys[0]] if keys else None


def main(argv):
    parser = argparse.ArgumentParser(prog="stability_table")
    parser.add_argument("--corners", required=True, help="corners, comma-separated")
    parser.add_argument("--inductances", required=True, help="supply inductance in H, comma-separated")
    parser.add_argument("logs", nargs="+", type=Path, help="printed output of signoff sim")
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        raise SystemExit("stability_table: no corners")
    inductances = numbers(arguments.inductances, "inductances")
    runs = read_runs(arguments.logs)

    # Print a line a case
    print("corner mode excitation supply_nh mu mu_ghz mu_prime mu_prime_ghz")
    failures, cases = 0, []
    for corner in corners:
        for bench, mode in BENCHES.items():
            for excitation in EXCITATIONS:
                for inductance in inductances:
                    values, fault = case_figures(find(runs, bench, corner, inductance), excitation)
                    case = f"{corner} {mode} {excitation} {inductance * 1e9:g}"
                    if values is None:
                        failures += 1
                        print(f"{case} failed: {fault}")
                        continue
                    mu, mu_ghz, mu_prime, mu_prime_ghz = values
                    print(f"{case} {mu:.5g} {mu_ghz:.4g} {mu_prime:.5g} {mu_prime_ghz:.4g}")
                    cases.append((case, values))

    # Give the lowest of each over every case
    total = len(corners) * len(BENCHES) * len(EXCITATIONS) * len(inductances)
    if cases:
        for name, column in (("mu", 0), ("mu_prime", 2)):
            case, values = min(cases, key=lambda item: item[1][column])
            print(f"lowest {name} {values[column]:.5g} at {values[column + 1]:.4g} GHz in {case} nH, over {len(cases)} of {total} cases")
        below = [case for case, values in cases if min(values[0], values[2]) <= 1]
        if below:
            print(f"mu or mu_prime at or below 1 in {len(below)} of {total} cases: {'; '.join(below)}")
        else:
            print("mu and mu_prime above 1 in every case that ran")
    if failures:
        report(f"{failures} of {total} cases gave no figures")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
