# Two-tone intercept

import math
from pathlib import Path

from measure.common import MeasureError, finite, note
from measure.files import read_values, read_wrdata
from measure.signal import line_amplitudes

WINDOW_SECONDS = 200e-9
POINTS = 40000
TONES_HZ = (895e6, 905e6)
PRODUCTS_HZ = (885e6, 915e6)
SLOPE_LIMITS = (2.5, 3.5)

# Longest simulator step for which the resampling floor is known, with room for rounding
MAX_STEP_SECONDS = 5.05e-12


def decibels(amplitude):
    if amplitude <= 0:
        raise MeasureError("a spectral line is exactly zero")
    return 20.0 * math.log10(amplitude)


def tone_levels(time, signal, start):
    """Return (weaker tone, stronger product) at the output in dB of peak amplitude."""
    frequencies = TONES_HZ + PRODUCTS_HZ
    amplitudes = line_amplitudes(time, signal, start, WINDOW_SECONDS, frequencies, POINTS, MAX_STEP_SECONDS)
    tone = decibels(min(amplitudes[:2]))
    product = decibels(max(amplitudes[2:]))
    return tone, product


def intercept_dbm(power_dbm, tone_db, product_db):
    return power_dbm + (tone_db - product_db) / 2.0


def figures(low_dbm, low_levels, high_dbm, high_levels):
    """IIP3 at both levels, the IM3 slope and the IM3 level, from tone_levels of each run."""
    if high_dbm <= low_dbm:
        raise MeasureError(f"the high level {high_dbm:g} dBm is not above the low level {low_dbm:g} dBm")
    low_tone, low_product = low_levels
    high_tone, high_product = high_levels

    slope = (high_product - low_product) / (high_dbm - low_dbm)
    results = {
        "iip3_dbm": finite("iip3_dbm", intercept_dbm(low_dbm, low_tone, low_product)),
        "iip3_hi_dbm": finite("iip3_hi_dbm", intercept_dbm(high_dbm, high_tone, high_product)),
        "im3_slope": finite("im3_slope", slope),
        "im3_dbc": finite("im3_dbc", low_product - low_tone),
    }
    if not SLOPE_LIMITS[0] <= slope <= SLOPE_LIMITS[1]:
        raise MeasureError(
            f"IM3 grows {slope:.3f} dB/dB between {low_dbm:g} and {high_dbm:g} dBm, "
            f"outside {SLOPE_LIMITS[0]:g} to {SLOPE_LIMITS[1]:g}: not third-order products"
        )
    return results


def differential(path):
    table = read_wrdata(path, real_names=("outp", "outn"), scale="time", min_rows=4)
    return table.scale, table["outp"] - table["outn"]


def from_directory(directory):
    directory = Path(directory)
    levels = read_values(directory / "levels.txt", required=("lo", "hi", "t0"))
    start = levels["t0"]

    readings = {}
    for name in ("lo", "hi"):
        time, signal = differential(directory / f"tones_{name}.txt")
        note(f"tones_{name}.txt: {time.size} samples, window {start:.6g} s + {WINDOW_SECONDS:g} s")
        readings[name] = tone_levels(time, signal, start)
    return figures(levels["lo"], readings["lo"], levels["hi"], readings["hi"])
