# Compression point tests

import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import compression  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.files import write_wrdata  # noqa: E402

START = 100e-9
TWO_PI = 2 * np.pi
SOURCE_OHM = 100.0
LEVELS = (-40, -38, -34, -30, -26, -24, -22, -20) + tuple(range(-19, -3))


def available(level_dbm):
    """Half the EMF of a 100 Ohm source, typed in from P = A^2 / (2 R)."""
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def level_of(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * SOURCE_OHM) / 1e-3)


def uneven_time(seed, start=START - 21e-9, stop=START + 20.5e-9, longest=20e-12):
    """Time points with random steps up to `longest`, a few only 20 fs long."""
    generator = np.random.default_rng(seed)
    count = int(2.2 * (stop - start) / longest) + 10
    steps = generator.uniform(0.1 * longest, longest, count)
    steps[generator.random(count) < 0.01] = 2e-14
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def cubic(gain, a3):
    return lambda x: gain * x + a3 * x**3


def saturating(gain, limit):
    return lambda x: limit * np.tanh(gain * x / limit)


def write_sweep(directory, response, levels=LEVELS, envelope=None, skip=()):
    """One tone file a level through response, and compression_levels.txt naming them."""
    lines = [f"t0 {START:.9e}"]
    for index, level in enumerate(levels, start=1):
        time = uneven_time(index)
        drive = available(level) * np.cos(TWO_PI * 900e6 * time + 0.1 * index)
        if envelope is not None:
            drive = drive * envelope(time)
        output = response(drive)
        if index not in skip:
            write_wrdata(
                directory / f"tone_{index}.txt",
                "time",
                time,
                {"outp": 0.7 + output / 2 + 0.02 * output**2, "outn": 0.7 - output / 2 + 0.02 * output**2},
            )
        lines.append(f"tone_{index} {level:g}")
    (directory / "compression_levels.txt").write_text("\n".join(lines) + "\n")


def fundamental(function, amplitude, count=4096):
    """Fundamental amplitude of function(amplitude cos theta), by a sum over one period."""
    theta = TWO_PI * np.arange(count) / count
    return 2 * np.mean(function(amplitude * np.cos(theta)) * np.cos(theta))


def solve_point(function, gain):
    """Input level where the fundamental falls 1 dB below gain, by bisection."""
    target = gain * 10 ** (-1 / 20)
    low, high = 1e-4, 2.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        if fundamental(function, middle) / middle > target:
            low = middle
        else:
            high = middle
    return level_of(math.sqrt(low * high))


@pytest.mark.parametrize("gain, a3", [(6.0, -25.0), (3.0, -12.0)])
def test_cubic_reads_its_compression_point(tmp_path, gain, a3):
    # Closed form: a1 A + 3/4 a3 A^3 = 10^(-1/20) a1 A
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * gain / abs(a3))
    expected = level_of(amplitude)
    write_sweep(tmp_path, cubic(gain, a3))
    figures = compression.from_directory(tmp_path)
    print(f"expected {expected:.4f} dBm, read {figures}")
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["output_at_p1db_v"] == pytest.approx(gain * amplitude * 10 ** (-1 / 20), rel=0.02)
    assert figures["expansion_db"] == pytest.approx(0.0, abs=0.01)


def test_saturation_reads_the_solved_point(tmp_path):
    response = saturating(5.0, 0.6)
    expected = solve_point(response, 5.0)
    write_sweep(tmp_path, response)
    figures = compression.from_directory(tmp_path)
    print(f"expected {expected:.4f} dBm, read {figures['p1db_dbm']:.4f} dBm")
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.1)


def test_curve_is_written(tmp_path):
    write_sweep(tmp_path, cubic(6.0, -25.0))
    compression.from_directory(tmp_path)
    with open(tmp_path / "compression.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [float(row["level_dbm"]) for row in rows] == list(LEVELS)
    assert float(rows[0]["compression_db"]) == 0.0
    assert float(rows[-1]["compression_db"]) > 1.0


def test_gain_that_does_not_compress_fails(tmp_path):
    write_sweep(tmp_path, cubic(6.0, 0.0))
    with pytest.raises(MeasureError, match="does not compress by 1 dB up to -4 dBm"):
        compression.from_directory(tmp_path)


def test_expanding_gain_fails(tmp_path):
    write_sweep(tmp_path, cubic(6.0, 25.0))
    with pytest.raises(MeasureError, match="no compression point"):
        compression.from_directory(tmp_path)


def test_first_crossing_is_taken():
    levels = [-40, -38, -30, -20, -10, 0]
    gains = [10.0, 10.0, 9.5, 8.0, 10.2, 7.0]
    point = compression.compression_point(levels, gains)
    assert -30 < point < -20
    assert compression.compression_point(levels, [10.0, 10.0, 10.2, 8.0, 9.5, 7.0]) > -30


@pytest.mark.parametrize("gains, expansion", [([10, 10, 10.3, 9.5, 8.0], 0.3), ([10, 10, 9.5, 10.3, 8.0], 0.3)])
def test_expansion_is_the_largest_rise(gains, expansion):
    figures = compression.figures([-40, -38, -30, -20, -10], gains)
    assert figures["expansion_db"] == pytest.approx(expansion)


def test_interpolation_is_linear_in_watts():
    # Gain ratio 1 - k p reaches 10^(-1/20) at p = (1 - 10^(-1/20)) / k
    k = 0.1 / 10 ** (-14 / 10)
    levels = [-40, -38, -20, -10]
    gains = [20 * math.log10(1 - k * 10 ** (level / 10)) for level in levels]
    gains = [gain - gains[0] for gain in gains]
    expected = 10 * math.log10((1 - 10 ** (-1 / 20)) / k)
    assert compression.compression_point(levels, gains) == pytest.approx(expected, abs=0.02)


def test_reference_already_compressed_fails():
    with pytest.raises(MeasureError, match="no small-signal reference"):
        compression.compression_point([-20, -18, -16], [10.0, 9.8, 8.5])


@pytest.mark.parametrize("levels", [[-40, -30, -35, -20], [-40, -30, -30, -20]])
def test_levels_out_of_order_fail(levels):
    with pytest.raises(MeasureError, match="do not rise"):
        compression.compression_point(levels, [10.0, 10.0, 9.5, 8.0])


def test_too_few_levels_fail():
    with pytest.raises(MeasureError, match="at least 3"):
        compression.compression_point([-40, -10], [10.0, 8.0])


def test_unsettled_tone_fails(tmp_path):
    write_sweep(tmp_path, cubic(6.0, -25.0), envelope=lambda time: 1 - 0.5 * np.exp(-(time - 79e-9) / 10e-9))
    with pytest.raises(MeasureError, match="not settled"):
        compression.from_directory(tmp_path)


def test_missing_tone_file_fails(tmp_path):
    write_sweep(tmp_path, cubic(6.0, -25.0), skip=(5,))
    with pytest.raises(MeasureError, match="tone_5.txt is missing"):
        compression.from_directory(tmp_path)


def test_missing_start_fails(tmp_path):
    write_sweep(tmp_path, cubic(6.0, -25.0))
    text = (tmp_path / "compression_levels.txt").read_text().splitlines()
    (tmp_path / "compression_levels.txt").write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(MeasureError, match="missing t0"):
        compression.from_directory(tmp_path)


def test_gap_in_the_runs_fails(tmp_path):
    write_sweep(tmp_path, cubic(6.0, -25.0))
    text = (tmp_path / "compression_levels.txt").read_text().replace("tone_4 ", "tone_40 ")
    (tmp_path / "compression_levels.txt").write_text(text)
    with pytest.raises(MeasureError, match="not numbered"):
        compression.from_directory(tmp_path)


def test_garbled_level_fails(tmp_path):
    write_sweep(tmp_path, cubic(6.0, -25.0))
    text = (tmp_path / "compression_levels.txt").read_text().replace("tone_3 -34", "tone_3 -34dBm")
    (tmp_path / "compression_levels.txt").write_text(text)
    with pytest.raises(MeasureError, match="line 4: not a number"):
        compression.from_directory(tmp_path)


def test_garbled_row_fails(tmp_path):
    write_sweep(tmp_path, cubic(6.0, -25.0))
    lines = (tmp_path / "tone_7.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "tone_7.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="tone_7.txt line 501: not a number"):
        compression.from_directory(tmp_path)


def test_steps_longer_than_20_ps_fail():
    time = uneven_time(3, longest=40e-12)
    with pytest.raises(MeasureError, match="time step up to"):
        compression.tone_gain_db(time, np.cos(TWO_PI * 900e6 * time), START, -30.0)
