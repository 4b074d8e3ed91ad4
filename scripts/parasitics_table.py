#!/usr/bin/env python3
# Table of the parasitics record

import argparse
import math
import re
import sys
from pathlib import Path

# Bench, figure, corner, scale to the difference's unit, that unit
FIGURES = (
    ("lna_core_null", "vg_null", "tt", 1e3, "mV"),
    ("lna_core_null", "replica_above_pair_mv", "tt", 1.0, "mV"),
    ("noise", "nf_db", "tt", 1.0, "dB"),
    ("noise", "nf_db", "ss_hot", 1.0, "dB"),
    ("noise_linear", "nf_db", "tt", 1.0, "dB"),
    ("noise_linear", "nf_db", "ss_hot", 1.0, "dB"),
    ("iip3_linear", "iip3_dbm", "tt", 1.0, "dB"),
)
GATES = ("gp", "gn")
TAPS = ("t3p", "t1p", "t1n", "t3n")
RUN = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
CAPACITOR = re.compile(r"^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def report(message):
    print(f"parasitics_table: {message}", file=sys.stderr, flush=True)


def read_figures(path):
    """{(bench, corner): {figure: value}} from the printed output of signoff sim."""
    if not path.is_file():
        raise SystemExit(f"parasitics_table: {path} is missing")
    runs = {}
    for line in path.read_text(errors="replace").splitlines():
        match = RUN.match(line)
        if not match:
            continue
        pairs = [PAIR.match(word) for word in match.group(3).split(", ")]
        if not all(pairs):
            continue
        runs.setdefault((match.group(1), match.group(2)), {}).update({pair.group(1): pair.group(2) for pair in pairs})
    return runs


def figure(runs, path, bench, name, corner):
    value = runs.get((bench, corner), {}).get(name)
    if value is None:
        raise SystemExit(f"parasitics_table: {path} has no {bench}.{name} at {corner}")
    try:
        number = float(value)
    except ValueError:
        raise SystemExit(f"parasitics_table: {path} gives {bench}.{name} at {corner} as {value!r}") from None
    if not math.isfinite(number):
        raise SystemExit(f"parasitics_table: {path} gives {bench}.{name} at {corner} as {value}")
    return number


def farads(text):
    """A SPICE capacitance with an optional scale letter."""
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower()
    scale = UNITS.get(suffix[:1], 1.0) if suffix else 1.0
    if suffix and suffix[:1] not in UNITS:
        raise ValueError(text)
    return float(match.group(1)) * scale


def couplings(path):
    """{(gate, tap): capacitance in fF} summed over every capacitor between the two nets."""
    if not path.is_file():
        raise SystemExit(f"parasitics_table: {path} is missing")
    text = path.read_text(errors="replace")
    nets = set()
    total = {(gate, tap): 0.0 for gate in GATES for tap in TAPS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0][:1] not in "*.+":
            nets.update(words[1:])
        if not line[:1] in "Cc":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise SystemExit(f"parasitics_table: {path}: line {number} is not a two-node capacitor: {line!r}")
        a, b, value = match.groups()
        try:
            femto = farads(value) * 1e15
        except ValueError:
            raise SystemExit(f"parasitics_table: {path}: line {number} has no capacitance: {line!r}") from None
        for gate in GATES:
            for tap in TAPS:
                if {a, b} == {gate, tap}:
                    total[(gate, tap)] += femto
    missing = [net for net in GATES + TAPS if net not in nets]
    if missing:
        raise SystemExit(f"parasitics_table: {path} names no net {', '.join(missing)}")
    return total


def main(argv):
    parser = argparse.ArgumentParser(prog="parasitics_table")
    parser.add_argument("--capacitance", required=True, type=Path, help="signoff sim output, capacitance only")
    parser.add_argument("--resistance", required=True, type=Path, help="signoff sim output, resistance and capacitance")
    parser.add_argument("--netlist", required=True, type=Path, help="capacitance-only extracted netlist of the core")
    arguments = parser.parse_args(argv)

    # Figures with and without wire resistance
    only_c = read_figures(arguments.capacitance)
    with_r = read_figures(arguments.resistance)
    print("figure corner capacitance_only with_resistance difference unit")
    for bench, name, corner, scale, unit in FIGURES:
        c_value = figure(only_c, arguments.capacitance, bench, name, corner)
        rc_value = figure(with_r, arguments.resistance, bench, name, corner)
        print(f"{bench}.{name} {corner} {c_value:.6g} {rc_value:.6g} {(rc_value - c_value) * scale:+.3f} {unit}")

    # Each tap's coupling to the two gates
    total = couplings(arguments.netlist)
    print("tap to_gp_fF to_gn_fF gp_minus_gn_fF")
    for tap in TAPS:
        to_gp, to_gn = total[("gp", tap)], total[("gn", tap)]
        print(f"{tap} {to_gp:.4f} {to_gn:.4f} {to_gp - to_gn:+.4f}")
    report(f"read {arguments.capacitance}, {arguments.resistance} and {arguments.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
