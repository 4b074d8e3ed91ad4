#!/usr/bin/env python3
# Table of the output IM3 split and the follower variants

import argparse
import re
import sys
from pathlib import Path

from bias_table import figures_of as printed_figures

LINE = re.compile(r"^(\w+) (\S+?)(?: (\w+)=(\S+))?: (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SPLIT = ("vg_v", "null_error_mv", "model_iip3_dbm", "product_mhz", "input_iip3_dbm", "output_iip3_dbm",
         "output_over_input_db", "output_phase_deg", "input_only_iip3_dbm", "output_gate_terms_iip3_dbm")
TWO_TONE = ("iip3_dbm",)
POWER = ("gain_mode_mw", "linearity_mode_mw", "linearity_followers_ma")
DRAINS = ("drain_iip3_dbm", "out_iip3_dbm")
VARIANT_CORNER = "tt"
DRAIN_LEVEL = -20.0


def report(message):
    print(f"split_table: {message}", file=sys.stderr, flush=True)


def read_runs(path):
    """{(bench, corner, level or None): figures, or the fault as text} from signoff sim's summary."""
    if not path.is_file():
        raise SystemExit(f"split_table: {path} is missing")
    runs = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match.group(1) in ("row", "Not"):
            continue
        try:
            level = float(match.group(4)) if match.group(3) else None
        except ValueError:
            level = match.group(4)
        pairs = [FIGURE.match(word) for word in match.group(5).split(", ")]
        key = (match.group(1), match.group(2), level)
        runs[key] = {pair.group(1): pair.group(2) for pair in pairs} if all(pairs) else match.group(5)
    report(f"read {len(runs)} runs from {path}")
    return runs


def figures_of(runs, key, names):
    """The run's named figures as numbers, or the reason that it has none."""
    result = runs.get(key)
    if result is None:
        return None, "no run in the log"
    return printed_figures(result, names)


def corner_section(corner, split, two_tone):
    """Lines of one corner, or of its failures."""
    lines = [f"# {corner}"]
    values, fault = split
    if values is None:
        return lines + [f"im3_split failed: {fault}"], 1
    lines.append(f"servo: vg {values['vg_v']:.4f} V, sb - sa {values['null_error_mv']:+.3f} mV; "
                 f"the product at {values['product_mhz']:.0f} MHz sets the intercept")
    lines.append("device product_db_against_input phase_deg_against_input iip3_dbm")
    lines.append(f"input 0.00 0.0 {values['input_iip3_dbm']:.2f}")
    lines.append(f"output {values['output_over_input_db']:+.2f} {values['output_phase_deg']:+.1f} "
                 f"{values['output_iip3_dbm']:.2f}")
    lines.append(f"both (model) - - {values['model_iip3_dbm']:.2f}")
    lines.append(f"input device fitted alone: {values['input_only_iip3_dbm']:.2f} dBm; output device with its "
                 f"gate-source terms alone: {values['output_gate_terms_iip3_dbm']:.2f} dBm")
    measured, fault = two_tone
    if measured is None:
        return lines + [f"iip3_linear failed: {fault}"], 1
    difference = values["model_iip3_dbm"] - measured["iip3_dbm"]
    lines.append(f"transistors (iip3_linear): {measured['iip3_dbm']:.2f} dBm; model minus transistors {difference:+.2f} dB")
    return lines, 0


def variant_rows(variants, drains_for, within_db, budget_mw):
    """Lines of the follower variants at the variant corner, with the least that meets the aim."""
    header = ("variant follower_ma power_gain_mw power_linearity_mw model_iip3_dbm input_only_iip3_dbm "
              "model_below_input_db output_iip3_dbm output_over_input_db output_phase_deg "
              "drain_iip3_dbm out_iip3_dbm out_below_drain_db")
    lines, failures, met_model, met_transistors = [header], 0, [], []
    for name, runs in variants:
        split, split_fault = figures_of(runs, ("im3_split", VARIANT_CORNER, None), SPLIT)
        power, power_fault = figures_of(runs, ("power", VARIANT_CORNER, None), POWER)
        drains, drains_fault = (figures_of(runs, ("iip3_drains", VARIANT_CORNER, DRAIN_LEVEL), DRAINS)
                                if name in drains_for else (None, ""))
        faults = [f"{bench}: {fault}" for bench, fault in (("im3_split", split_fault), ("power", power_fault),
                                                             ("iip3_drains", drains_fault)) if fault]
        if faults:
            failures += 1
            lines.append(f"{name} failed: " + "; ".join(faults))
            continue

        below = split["input_only_iip3_dbm"] - split["model_iip3_dbm"]
        cells = [name, f"{power['linearity_followers_ma'] / 2:.3f}", f"{power['gain_mode_mw']:.2f}",
                 f"{power['linearity_mode_mw']:.2f}", f"{split['model_iip3_dbm']:.2f}",
                 f"{split['input_only_iip3_dbm']:.2f}", f"{below:.2f}", f"{split['output_iip3_dbm']:.2f}",
                 f"{split['output_over_input_db']:+.2f}", f"{split['output_phase_deg']:+.1f}"]
        entry = (power["linearity_followers_ma"] / 2, name, max(power["gain_mode_mw"], power["linearity_mode_mw"]))
        if below <= within_db:
            met_model.append(entry)
        if drains:
            gap = drains["drain_iip3_dbm"] - drains["out_iip3_dbm"]
            cells += [f"{drains['drain_iip3_dbm']:.2f}", f"{drains['out_iip3_dbm']:.2f}", f"{gap:.2f}"]
            if gap <= within_db:
                met_transistors.append(entry)
        else:
            cells += ["-", "-", "-"]
        lines.append(" ".join(cells))

    # State the least follower current that meets the aim, and its power
    for source, met in (("model, outputs against the input device alone", met_model),
                        ("transistors, outputs against the drains", met_transistors)):
        if met:
            current, name, power = min(met)
            verdict = "within" if power <= budget_mw else "over"
            lines.append(f"{source}: within {within_db:g} dB first at {name}, {current:.2f} mA a side, "
                         f"{power:.2f} mW in the higher mode, {verdict} {budget_mw:g} mW")
        else:
            lines.append(f"{source}: no variant comes within {within_db:g} dB")
    return lines, failures


def main(argv):
    parser = argparse.ArgumentParser(prog="split_table")
    parser.add_argument("--corners", required=True, help="corners of the split, comma separated")
    parser.add_argument("--split", required=True, type=Path, help="signoff sim output of im3_split at the corners")
    parser.add_argument("--transistor", required=True, type=Path, help="signoff sim output of iip3_linear at the corners")
    parser.add_argument("--variant", action="append", default=[], metavar="NAME=LOG",
                        help="signoff sim output of im3_split, power and iip3_drains on one follower variant")
    parser.add_argument("--drains", default="", help="variants that ran iip3_drains, comma separated")
    parser.add_argument("--within-db", type=float, default=1.0, help="aim for the outputs against the input device")
    parser.add_argument("--budget-mw", type=float, default=23.0, help="power to compare each variant with")
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        raise SystemExit("split_table: no corners named")
    split_runs = read_runs(arguments.split)
    transistor_runs = read_runs(arguments.transistor)

    # One section a corner
    lines, failures = [], 0
    for corner in corners:
        section, failed = corner_section(corner, figures_of(split_runs, ("im3_split", corner, None), SPLIT),
                                         figures_of(transistor_runs, ("iip3_linear", corner, None), TWO_TONE))
        lines += section
        failures += failed

    # Follower variants
    variants = []
    for item in arguments.variant:
        name, _, path = item.partition("=")
        if not name or not path:
            raise SystemExit(f"split_table: {item!r} is not NAME=LOG")
        variants.append((name, read_runs(Path(path))))
    drains_for = {name for name in arguments.drains.split(",") if name}
    unknown = drains_for - {name for name, _ in variants}
    if unknown:
        raise SystemExit(f"split_table: --drains names {', '.join(sorted(unknown))}, which is no variant")
    if variants:
        lines.append(f"# Follower variants at {VARIANT_CORNER}")
        rows, failed = variant_rows(variants, drains_for, arguments.within_db, arguments.budget_mw)
        lines += rows
        failures += failed

    print("\n".join(lines))
    if failures:
        report(f"{failures} corners or variants gave no figures")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
