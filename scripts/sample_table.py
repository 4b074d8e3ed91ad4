#!/usr/bin/env python3
# Per-sample table of a mismatch run

import csv
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def read_samples(paths):
    """Each sample's figures, by row name, from the values.csv files of signoff sim runs."""
    table = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SystemExit(f"sample_table: {path} is missing")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise SystemExit(f"sample_table: {path} has no row, where and value columns")
            for line in reader:
                match = SAMPLE.match(line["where"])
                if not match:
                    continue
                try:
                    value = float(line["value"])
                except ValueError:
                    raise SystemExit(f"sample_table: {path}: {line['row']} {line['where']} is {line['value']!r}") from None
                table.setdefault(int(match.group(2)), {})[line["row"]] = value
    if not table:
        raise SystemExit("sample_table: no sampled values")
    return table


def add_difference(table, spec):
    """Add a column NAME = FIRST - SECOND to every seed, from a NAME=FIRST-SECOND argument."""
    match = re.match(r"^(\w+)=(\w+)-(\w+)$", spec)
    if not match:
        raise SystemExit(f"sample_table: difference {spec!r} is not NAME=FIRST-SECOND")
    name, first, second = match.groups()
    for seed, values in table.items():
        if first not in values or second not in values:
            raise SystemExit(f"sample_table: seed {seed} has no {first} or {second} for {name}")
        values[name] = values[first] - values[second]
    return name


def main(argv):
    differences = [value.split("=", 1)[1] for value in argv if value.startswith("--difference=")]
    argv = [value for value in argv if not value.startswith("--difference=")]
    rows = argv[0].split(",")
    table = read_samples(argv[1:])
    rows += [add_difference(table, spec) for spec in differences]
    print("seed " + " ".join(rows))
    for seed in sorted(table):
        missing = [row for row in rows if row not in table[seed]]
        if missing:
            raise SystemExit(f"sample_table: seed {seed} has no {', '.join(missing)}")
        print(f"{seed} " + " ".join(f"{table[seed][row]:.4g}" for row in rows))
    for row in rows:
        values = [table[seed][row] for seed in table]
        print(f"# {row}: {len(values)} seeds, {min(values):.4g} to {max(values):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
