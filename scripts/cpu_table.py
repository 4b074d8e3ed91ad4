#!/usr/bin/env python3
# Processor time of a sign-off run

import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

# A deck's last lines: the label, then ngspice's /proc/PID/stat
DECK_LABEL = "cpu: ngspice status"
STAT = re.compile(r"^(\d+) \((ngspice)\) [A-Za-z] (.*)$")
# A post script or command prints its own and its children's time
SCRIPT_TIME = re.compile(r"^cpu: (measure|model) (\d+(?:\.\d+)?) s$")
SCRIPT_LABEL = re.compile(r"^cpu: (measure|model)\b")

# A tool that signoff starts, told from the log's .cmd file
NGSPICE = "ngspice"
SCRIPT = "script"
SIGNOFF = "signoff"
OTHER = "other"


class TableError(Exception):
    """A run folder that gives no trustworthy time."""


def report(message):
    print(f"cpu_table: {message}", file=sys.stderr, flush=True)


def tool_of(command):
    """NGSPICE, SCRIPT, SIGNOFF or OTHER for the command line in a .cmd file."""
    try:
        words = shlex.split(command.partition("&&")[2])
    except ValueError as error:
        raise TableError(f"unreadable command line: {error}") from None
    if not words:
        return OTHER
    if NGSPICE in (Path(word).name for word in words[:3]):
        return NGSPICE
    if Path(words[0]).name == "signoff" and words[1:2] == ["run"]:
        return SIGNOFF
    if words[0] == "bash" and re.match(r"python3 -m (measure|model)\b", words[-1]):
        return SCRIPT
    return OTHER


def ngspice_seconds(text, ticks):
    """Processor seconds of the ngspice process that wrote this log."""
    lines = text.splitlines()
    labels = [index for index, line in enumerate(lines) if line.strip() == DECK_LABEL]
    if not labels:
        raise TableError("no processor time (the deck prints none)")
    following = lines[labels[-1] + 1].strip() if labels[-1] + 1 < len(lines) else ""
    match = STAT.match(following)
    if not match:
        raise TableError(f"the line after '{DECK_LABEL}' is not ngspice's status: {following[:60]!r}")
    # utime and stime are fields 14 and 15 of the line, in clock ticks
    fields = match.group(3).split()
    try:
        user, system = int(fields[10]), int(fields[11])
    except (IndexError, ValueError):
        raise TableError(f"ngspice's status line is cut short or garbled: {following[:60]!r}") from None
    return (user + system) / ticks


def script_seconds(text):
    """Processor seconds that a post script or command printed."""
    found = None
    for line in text.splitlines():
        line = line.strip()
        if SCRIPT_LABEL.match(line):
            match = SCRIPT_TIME.match(line)
            if not match:
                raise TableError(f"garbled processor time: {line[:60]!r}")
            found = float(match.group(2))
    if found is None:
        raise TableError("no processor time (the script prints none)")
    return found


def file_seconds(log):
    """Seconds from the log's creation to its last write, from the file system."""
    try:
        done = subprocess.run(["stat", "-c", "%.9W %.9Y", str(log)], capture_output=True, text=True, check=True)
        born, written = (float(word) for word in done.stdout.split())
    except (subprocess.CalledProcessError, ValueError) as error:
        raise TableError(f"no file times for {log.name}: {error}") from None
    if born <= 0:
        raise TableError(f"the file system keeps no creation time for {log.name}")
    return written - born


def log_seconds(command_file, wall, ticks):
    """(seconds, kind) of the log that one .cmd file names, or None for a nested sign-off."""
    log = command_file.with_name(command_file.name[: -len(".cmd")])
    tool = tool_of(command_file.read_text(errors="replace"))
    if tool == SIGNOFF:
        return None
    if not log.is_file():
        raise TableError(f"{log.name} is missing")
    if wall or tool == OTHER:
        return file_seconds(log), "wall"
    text = log.read_text(errors="replace")
    if tool == NGSPICE:
        return ngspice_seconds(text, ticks), "cpu"
    return script_seconds(text), "cpu"


def collect(root, wall=False, ticks=None):
    """{run folder relative to root: {"cpu": s, "wall": s}} for every tool log under root."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    runs = {}
    problems = []
    for command_file in sorted(root.rglob("*.log.cmd")):
        folder = command_file.parent.relative_to(root)
        try:
            found = log_seconds(command_file, wall, ticks)
        except TableError as error:
            problems.append(f"{folder / command_file.name[: -len('.cmd')]}: {error}")
            continue
        if found is not None:
            seconds, kind = found
            times = runs.setdefault(str(folder), {"cpu": 0.0, "wall": 0.0})
            times[kind] += seconds
    if problems:
        raise TableError("\n".join(problems))
    if not runs:
        raise TableError(f"no tool logs under {root}")
    return runs


def groups(runs):
    """{bench folder: (runs, cpu, wall)}, each run folder counted under its parent."""
    totals = {}
    for folder, times in runs.items():
        parent = str(Path(folder).parent)
        count, cpu, wall = totals.get(parent, (0, 0.0, 0.0))
        totals[parent] = (count + 1, cpu + times["cpu"], wall + times["wall"])
    return totals


def largest_first(items, key):
    return sorted(items, key=lambda item: (-key(item), item[0]))


def table(runs):
    cpu_total = sum(times["cpu"] for times in runs.values())
    wall_total = sum(times["wall"] for times in runs.values())
    lines = []

    # Benches, then runs, largest first
    lines.append("# Benches, largest first: cpu_s from each process's own count, wall_s from its log's file times")
    lines.append(f"{'bench':<60} {'runs':>5} {'cpu_s':>10} {'wall_s':>10}")
    for name, (count, cpu, wall_seconds) in largest_first(groups(runs).items(), lambda item: item[1][1] + item[1][2]):
        lines.append(f"{name:<60} {count:>5} {cpu:>10.2f} {wall_seconds:>10.2f}")
    lines.append("# Runs, largest first")
    lines.append(f"{'run':<60} {'cpu_s':>10} {'wall_s':>10}")
    for name, times in largest_first(runs.items(), lambda item: item[1]["cpu"] + item[1]["wall"]):
        lines.append(f"{name:<60} {times['cpu']:>10.2f} {times['wall']:>10.2f}")

    # Totals
    lines.append("# Totals")
    lines.append(f"runs {len(runs)}")
    lines.append(f"cpu_s {cpu_total:.2f}")
    lines.append(f"cpu_min {cpu_total / 60:.1f}")
    lines.append(f"wall_s {wall_total:.2f}")
    lines.append(f"wall_min {wall_total / 60:.1f}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="cpu_table")
    parser.add_argument("root", type=Path, help="sign-off output folder, such as build/signoff")
    parser.add_argument("--wall", action="store_true",
                        help="take every time from the logs' file times, for runs whose logs hold no processor time")
    arguments = parser.parse_args(argv)

    if not arguments.root.is_dir():
        report(f"{arguments.root} is not a folder")
        return 1
    report(f"reading the tool logs under {arguments.root}")
    try:
        runs = collect(arguments.root, wall=arguments.wall)
    except TableError as error:
        report(f"runs without a time:\n{error}")
        return 1
    report(f"{len(runs)} runs read")
    sys.stdout.write(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
