#!/usr/bin/env python3
# Table of the IIP3 peak study

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.common import ModelError  # noqa: E402
from model.peak import crossing, offsets_mv  # noqa: E402

COLUMNS = ("vg_offset_mv", "vg_servo_v", "vg_v", "iip3_dbm")
TRANSISTOR = re.compile(r"^iip3_bias (\S+) vg_offset=(\S+): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def report(message):
    print(f"peak_table: {message}", file=sys.stderr, flush=True)


def read_points(path):
    """{offset: (vg_servo_v, iip3_dbm)} from one gate_bias.csv or peak_search.csv."""
    if not path.is_file():
        raise SystemExit(f"peak_table: {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise SystemExit(f"peak_table: {path} has no columns {', '.join(COLUMNS)}")
    points = {}
    for row in rows:
        try:
            offset = int(row["vg_offset_mv"])
            values = (float(row["vg_servo_v"]), float(row["iip3_dbm"]))
        except (TypeError, ValueError):
            raise SystemExit(f"peak_table: {path} holds a line that is not numbers: {row}") from None
        if not all(math.isfinite(value) for value in values):
            raise SystemExit(f"peak_table: {path} holds a value that is not finite")
        if offset in points:
            raise SystemExit(f"peak_table: {path} gives the offset {offset} mV twice")
        points[offset] = values
    return points


def corner_curve(folders, corner, offsets):
    """The whole curve of one corner, joined from its parts, with every offset present once."""
    points = {}
    parts = sorted(folders.glob(f"{corner}_part_*"))
    if not parts:
        raise SystemExit(f"peak_table: no runs of the corner {corner} in {folders}")
    for folder in parts:
        for offset, values in read_points(folder / "gate_bias.csv").items():
            if offset in points:
                raise SystemExit(f"peak_table: {corner} gives the offset {offset} mV in two parts")
            points[offset] = values
    missing = sorted(set(offsets) - set(points))
    if missing:
        raise SystemExit(f"peak_table: {corner} has no point at {', '.join(str(value) for value in missing)} mV")
    servo = {round(values[0], 6) for values in points.values()}
    if max(servo) - min(servo) > 1e-4:
        raise SystemExit(f"peak_table: {corner}'s parts found the servo's point at {min(servo)} to {max(servo)} V")
    return sorted((offset, values[1]) for offset, values in points.items()), points[offsets[0]][0]


def window(curve, level):
    """Peak, and the window's edges at level, or None for an edge beyond the range."""
    peak_offset, peak_dbm = max(curve, key=lambda point: point[1])
    if peak_dbm < level:
        return peak_offset, peak_dbm, "none", "none"
    try:
        low = crossing(curve, level, "low")
        high = crossing(curve, level, "high")
    except ModelError as error:
        raise SystemExit(f"peak_table: {error}") from None
    return peak_offset, peak_dbm, low, high


def edge(value):
    """An edge in mV, 'beyond' the range, or 'none' where the curve never reaches the level."""
    if isinstance(value, str):
        return value
    return "beyond" if value is None else f"{value:.1f}"


def width(inner, outer):
    return f"{abs(outer - inner):.1f}" if isinstance(outer, float) else ""


def near_peak(folders, corner, offsets, spread=4):
    """The model's peak at a corner and the offsets spread mV either side of it."""
    curve, _ = corner_curve(folders, corner, offsets)
    centre = max(curve, key=lambda point: point[1])[0]
    return [centre - spread, centre, centre + spread]


def transistor_checks(path):
    """{(corner, offset in mV): IIP3 in dBm or the fault} from the printed output of signoff sim."""
    if not path.is_file():
        raise SystemExit(f"peak_table: {path} is missing")
    checks = {}
    for line in path.read_text(errors="replace").splitlines():
        match = TRANSISTOR.match(line)
        if not match:
            continue
        key = (match.group(1), round(1e3 * float(match.group(2))))
        pairs = [FIGURE.match(word) for word in match.group(3).split(", ")]
        figures = {pair.group(1): pair.group(2) for pair in pairs if pair}
        try:
            value = float(figures["iip3_dbm"])
        except (KeyError, ValueError):
            checks[key] = match.group(3)
            continue
        checks[key] = value if math.isfinite(value) else "iip3_dbm not finite"
    return checks


def main(argv):
    parser = argparse.ArgumentParser(prog="peak_table")
    parser.add_argument("--curves", required=True, type=Path, help="folder of the peak_curve runs")
    parser.add_argument("--corners", required=True, help="corners of the curves, comma separated")
    parser.add_argument("--offsets", required=True, help="offsets of every curve, low:high:step in mV")
    parser.add_argument("--near", help="print the transistor checks' offsets in V about this corner's peak, and stop")
    parser.add_argument("--seeds", type=Path, help="folder of the peak_seed runs")
    parser.add_argument("--samples", type=int, help="number of seeds")
    parser.add_argument("--transistor", type=Path, help="printed output of the iip3_bias checks")
    parser.add_argument("--level", type=float, default=4.0, help="IIP3 that the window holds, in dBm")
    arguments = parser.parse_args(argv)
    offsets = offsets_mv(arguments.offsets)
    corners = arguments.corners.split(",")
    failed = False

    # Print only the offsets of the transistor checks, when asked
    if arguments.near:
        print(",".join(f"{value / 1e3:g}" for value in near_peak(arguments.curves, arguments.near, offsets)))
        return 0
    if arguments.seeds is None or arguments.samples is None or arguments.transistor is None:
        parser.error("the table needs --seeds, --samples and --transistor")

    # Curves at every corner
    curves = {}
    print(f"# Curves, model, every {offsets[1] - offsets[0]} mV from {offsets[0]} to {offsets[-1]} mV "
          f"about the servo's point; window at {arguments.level:g} dBm")
    print("corner,vg_servo_v,peak_offset_mv,peak_iip3_dbm,window_low_mv,window_high_mv,"
          "width_below_peak_mv,width_above_peak_mv")
    for corner in corners:
        try:
            curve, servo = corner_curve(arguments.curves, corner, offsets)
        except SystemExit as error:
            print(f"{corner},,,,,,,no curve: {str(error).removeprefix('peak_table: ')}")
            failed = True
            continue
        curves[corner] = curve
        peak_offset, peak_dbm, low, high = window(curve, arguments.level)
        print(f"{corner},{servo:.4f},{peak_offset},{peak_dbm:.2f},{edge(low)},{edge(high)},"
              f"{width(peak_offset, low)},{width(peak_offset, high)}")
        report(f"{corner}: peak {peak_dbm:.2f} dBm at {peak_offset} mV")

    # Each seed's best offset
    print("# Seeds at tt, model: coarse grid, then the vertex of 1/P and its neighbours")
    print("sample,vg_servo_v,best_offset_mv,best_iip3_dbm,points")
    best = []
    for sample in range(1, arguments.samples + 1):
        path = arguments.seeds / f"tt_sample_{sample}" / "peak_search.csv"
        if not path.is_file():
            print(f"{sample},,,,no run")
            failed = True
            continue
        points = read_points(path)
        offset = max(points, key=lambda key: points[key][1])
        best.append(offset)
        print(f"{sample},{points[offset][0]:.4f},{offset},{points[offset][1]:.2f},{len(points)}")
    if len(best) >= 2:
        print(f"# best offset over {len(best)} seeds: mean {statistics.mean(best):.1f} mV, "
              f"sigma {statistics.stdev(best):.1f} mV, {min(best)} to {max(best)} mV")

    # Transistor two-tones near the peaks
    print("# Transistor two-tones with vg forced, against the model at the same offset")
    print("corner,vg_offset_mv,transistor_iip3_dbm,model_iip3_dbm,model_minus_transistor_db")
    checks = transistor_checks(arguments.transistor)
    if not checks:
        print("no transistor run printed a figure")
        failed = True
    for (corner, offset), value in sorted(checks.items()):
        model = dict(curves.get(corner, [])).get(offset)
        if isinstance(value, str) or model is None:
            print(f"{corner},{offset},,,{value if isinstance(value, str) else 'no model point'}")
            failed = True
            continue
        print(f"{corner},{offset},{value:.2f},{model:.2f},{model - value:+.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
