# Input 1 dB compression

import csv
import math
import re
from pathlib import Path

from measure.common import CENTER_HZ, MeasureError, available_amplitude, finite, note
from measure.files import read_values, read_wrdata
from measure.signal import line_amplitudes

TONE_HZ = CENTER_HZ
WINDOW_SECONDS = 20e-9
POINTS = 4000
COMPRESSION_DB = 1.0

# Longest simulator step that the decks allow, with room for rounding
MAX_STEP_SECONDS = 20.2e-12

# The tone's gain may change by this much between the two windows of a run
SETTLED_DB = 0.01

# The two lowest levels must agree this closely to serve as the small-signal gain
REFERENCE_DB = 0.05

LEVEL_NAME = re.compile(r"tone_(\d+)$")


def tone_gain_db(time, signal, start, level_dbm):
    """Gain of the tone from the available source voltage over [start, start + window).

    The window before it must give the same gain within SETTLED_DB, else the run is
    still settling and fails.
    """
    amplitudes = []
    for begin in (start - WINDOW_SECONDS, start):
        line = line_amplitudes(time, signal, begin, WINDOW_SECONDS, (TONE_HZ,), POINTS, MAX_STEP_SECONDS)[0]
        if line <= 0:
            raise MeasureError(f"the tone at {level_dbm:g} dBm is exactly zero")
        amplitudes.append(line)
    drift = 20.0 * math.log10(amplitudes[1] / amplitudes[0])
    if abs(drift) > SETTLED_DB:
        raise MeasureError(
            f"the tone at {level_dbm:g} dBm moves {drift:+.4f} dB between the last two windows, "
            f"over {SETTLED_DB:g} dB: not settled"
        )
    return 20.0 * math.log10(amplitudes[1] / available_amplitude(level_dbm))


def compression_point(levels_dbm, gains_db):
    """Input power at which the gain has fallen COMPRESSION_DB below the lowest level's.

    Between the two levels that bracket the point, the gain as a ratio is interpolated
    linearly in the input power in watts, which is exact for a cubic.
    """
    levels = [finite("level", value) for value in levels_dbm]
    gains = [finite("gain", value) for value in gains_db]
    if len(levels) != len(gains):
        raise MeasureError(f"{len(levels)} levels but {len(gains)} gains")
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} levels, at least 3 needed")
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise MeasureError("the levels do not rise strictly")
    if abs(gains[1] - gains[0]) > REFERENCE_DB:
        raise MeasureError(
            f"the gain moves {gains[1] - gains[0]:+.3f} dB between the two lowest levels "
            f"({levels[0]:g} and {levels[1]:g} dBm): no small-signal reference"
        )

    reference = gains[0]
    for index in range(1, len(levels)):
        if reference - gains[index] >= COMPRESSION_DB:
            break
    else:
        deepest = max(reference - gain for gain in gains)
        raise MeasureError(
            f"the gain does not compress by {COMPRESSION_DB:g} dB up to {levels[-1]:g} dBm "
            f"(at most {deepest:.3f} dB): no compression point"
        )

    # Interpolate the gain ratio against the power in watts
    target = 10.0 ** (-COMPRESSION_DB / 20.0)
    ratio = [10.0 ** ((gains[i] - reference) / 20.0) for i in (index - 1, index)]
    power = [10.0 ** (levels[i] / 10.0) for i in (index - 1, index)]
    crossing = power[0] + (target - ratio[0]) * (power[1] - power[0]) / (ratio[1] - ratio[0])
    return 10.0 * math.log10(crossing)


def figures(levels_dbm, gains_db):
    point = compression_point(levels_dbm, gains_db)
    gain = gains_db[0]
    output = available_amplitude(point) * 10.0 ** ((gain - COMPRESSION_DB) / 20.0)
    return {
        "gain_db": finite("gain_db", gain),
        "p1db_dbm": finite("p1db_dbm", point),
        "output_at_p1db_v": finite("output_at_p1db_v", output),
        "expansion_db": finite("expansion_db", max(gains_db) - gain),
    }


def read_levels(directory):
    """Start of the last window and the (file stem, level) of each run, in run order."""
    values = read_values(Path(directory) / "compression_levels.txt", required=("t0",), extra=True)
    runs = []
    for name, level in values.items():
        if name == "t0":
            continue
        match = LEVEL_NAME.match(name)
        if not match:
            raise MeasureError(f"compression_levels.txt: unexpected name {name}")
        runs.append((int(match.group(1)), name, level))
    runs.sort()
    if [number for number, _, _ in runs] != list(range(1, len(runs) + 1)):
        raise MeasureError("compression_levels.txt: the runs are not numbered 1, 2, 3 and so on")
    return values["t0"], [(name, level) for _, name, level in runs]


def from_directory(directory):
    directory = Path(directory)
    start, runs = read_levels(directory)

    levels, gains = [], []
    for name, level in runs:
        table = read_wrdata(directory / f"{name}.txt", real_names=("outp", "outn"), scale="time", min_rows=4)
        gain = tone_gain_db(table.scale, table["outp"] - table["outn"], start, level)
        note(f"{name}.txt: {level:g} dBm, gain {gain:.4f} dB")
        levels.append(level)
        gains.append(gain)
    results = figures(levels, gains)

    # Write the gain curve beside the run
    with open(directory / "compression.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("level_dbm", "gain_db", "compression_db"))
        for level, gain in zip(levels, gains):
            writer.writerow((f"{level:g}", f"{gain:.4f}", f"{gains[0] - gain:.4f}"))
    return results
