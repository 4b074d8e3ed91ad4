# Two-tone intercept tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import twotone  # noqa: E402
from measure.common import MeasureError, amplitude_to_dbm, available_amplitude  # noqa: E402
from measure.files import write_wrdata  # noqa: E402

START = 1e-6
TWO_PI = 2 * np.pi


def uneven_time(seed, start=START - 5e-9, stop=START + 205e-9, longest=5e-12):
    """Time points with random steps up to `longest`, some only 20 fs long."""
    generator = np.random.default_rng(seed)
    count = int(2.2 * (stop - start) / longest) + 10
    steps = generator.uniform(0.05 * longest, longest, count)
    steps[generator.random(count) < 0.01] = 2e-14
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tones(time, amplitude, phases=(0.3, -1.1)):
    return sum(amplitude * np.cos(TWO_PI * f * time + phase) for f, phase in zip(twotone.TONES_HZ, phases))


def lines(time, amplitudes, phases=(0.2, 0.9, -0.4, 1.7)):
    """Sum of cosines at 885, 895, 905 and 915 MHz with the given amplitudes."""
    frequencies = (885e6, 895e6, 905e6, 915e6)
    return sum(a * np.cos(TWO_PI * f * time + p) for f, a, p in zip(frequencies, amplitudes, phases))


def cubic_a3(gain, iip3_dbm):
    return -gain * 4 / (3 * available_amplitude(iip3_dbm) ** 2)


def cubic(x, gain, iip3_dbm):
    """y = a1 x + a3 x^3 whose two-tone IIP3 is iip3_dbm when x is the available voltage."""
    return gain * x + cubic_a3(gain, iip3_dbm) * x**3


def cubic_reading(level_dbm, gain, iip3_dbm):
    """IIP3 that two tones of level_dbm read from the cubic, compression of the tones included."""
    amplitude = available_amplitude(level_dbm)
    a3 = cubic_a3(gain, iip3_dbm)
    tone = gain * amplitude + 9 / 4 * a3 * amplitude**3
    product = 3 / 4 * abs(a3) * amplitude**3
    return level_dbm + 10 * np.log10(tone / product)


def write_run(directory, name, time, differential, common=0.9):
    write_wrdata(
        directory / f"tones_{name}.txt",
        "time",
        time,
        {"outp": common + differential / 2 + 0.01 * differential**2, "outn": common - differential / 2 + 0.01 * differential**2},
    )


def write_levels(directory, low=-30.0, high=-25.0, start=START):
    (directory / "levels.txt").write_text(f"lo {low:g}\nhi {high:g}\nt0 {start:.9e}\n")


def test_intercept_formula():
    assert twotone.intercept_dbm(-30.0, -10.0, -70.0) == pytest.approx(0.0)
    assert twotone.intercept_dbm(-25.0, -5.0, -50.0) == pytest.approx(-2.5)


def test_amplitude_mapping_round_trip():
    assert amplitude_to_dbm(available_amplitude(-30.0)) == pytest.approx(-30.0)
    assert available_amplitude(10.0) == pytest.approx(np.sqrt(2.0), rel=1e-12)


@pytest.mark.parametrize("iip3_dbm", [-5.0, 2.0])
def test_cubic_reads_its_intercept(tmp_path, iip3_dbm):
    for name, level, seed in (("lo", -30.0, 1), ("hi", -25.0, 2)):
        time = uneven_time(seed)
        write_run(tmp_path, name, time, cubic(tones(time, available_amplitude(level)), 3.0, iip3_dbm))
    write_levels(tmp_path)
    figures = twotone.from_directory(tmp_path)
    print(figures)
    assert figures["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.1)
    assert figures["iip3_dbm"] == pytest.approx(cubic_reading(-30.0, 3.0, iip3_dbm), abs=0.005)
    assert figures["iip3_hi_dbm"] == pytest.approx(cubic_reading(-25.0, 3.0, iip3_dbm), abs=0.005)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.1)
    assert figures["im3_dbc"] == pytest.approx(2 * (-30.0 - iip3_dbm), abs=0.2)


def test_linear_passive_floor_is_below_100_dbc(tmp_path):
    time = uneven_time(7)

    # Pass both tones through a first-order low-pass at 2 GHz
    response = [1 / (1 + 1j * f / 2e9) for f in twotone.TONES_HZ]
    amplitude = available_amplitude(-30.0)
    output = sum(
        amplitude * abs(h) * np.cos(TWO_PI * f * time + phase + np.angle(h))
        for f, h, phase in zip(twotone.TONES_HZ, response, (0.3, -1.1))
    )
    write_run(tmp_path, "lo", time, output, common=0.0)
    time_read, differential = twotone.differential(tmp_path / "tones_lo.txt")
    assert np.diff(time_read).max() <= 5.0001e-12
    tone, product = twotone.tone_levels(time_read, differential, START)
    print(f"floor {product - tone:.1f} dBc")
    assert product - tone < -100.0


@pytest.mark.parametrize(
    "amplitudes, weaker_tone, stronger_product",
    [
        ((1e-4, 1.0, 0.5, 3e-4), 0.5, 3e-4),
        ((3e-4, 0.5, 1.0, 1e-4), 0.5, 3e-4),
        ((2e-4, 0.7, 0.7, 2e-4), 0.7, 2e-4),
    ],
)
def test_weaker_tone_and_stronger_product_are_taken(amplitudes, weaker_tone, stronger_product):
    time = uneven_time(3)
    tone, product = twotone.tone_levels(time, lines(time, amplitudes) + 0.2, START)
    assert tone == pytest.approx(20 * np.log10(weaker_tone), abs=1e-6)
    assert product == pytest.approx(20 * np.log10(stronger_product), abs=1e-6)


def test_figures_use_the_worse_case_at_each_level():
    figures = twotone.figures(-30.0, (-12.0, -80.0), -25.0, (-7.0, -65.0))
    assert figures["iip3_dbm"] == pytest.approx(-30.0 + 34.0)
    assert figures["iip3_hi_dbm"] == pytest.approx(-25.0 + 29.0)
    assert figures["im3_slope"] == pytest.approx(3.0)
    assert figures["im3_dbc"] == pytest.approx(-68.0)


@pytest.mark.parametrize("rise_db", [12.4, 17.6])
def test_slope_outside_limits_fails(rise_db):
    with pytest.raises(MeasureError, match="IM3 grows"):
        twotone.figures(-30.0, (-12.0, -80.0), -25.0, (-7.0, -80.0 + rise_db))


def test_levels_in_wrong_order_fail():
    with pytest.raises(MeasureError, match="not above"):
        twotone.figures(-25.0, (-12.0, -80.0), -30.0, (-7.0, -65.0))


def test_linear_signal_fails_the_slope_check(tmp_path):
    for name, level, seed in (("lo", -30.0, 1), ("hi", -25.0, 2)):
        time = uneven_time(seed)
        write_run(tmp_path, name, time, 3.0 * tones(time, available_amplitude(level)))
    write_levels(tmp_path)
    with pytest.raises(MeasureError, match="IM3 grows"):
        twotone.from_directory(tmp_path)


@pytest.mark.parametrize("start", [START + 10e-9, START - 10e-9])
def test_window_outside_the_file_fails(start):
    time = uneven_time(4)
    with pytest.raises(MeasureError, match="does not fit"):
        twotone.tone_levels(time, tones(time, 0.01), start)


def test_window_that_ends_with_the_file_fits():
    stop = START + 200e-9
    time = np.append(uneven_time(5, stop=stop), stop)
    twotone.tone_levels(time, tones(time, 0.01), START)


def good_folder(directory):
    for name, level, seed in (("lo", -30.0, 1), ("hi", -25.0, 2)):
        time = uneven_time(seed)
        write_run(directory, name, time, cubic(tones(time, available_amplitude(level)), 3.0, 0.0))
    write_levels(directory)


def test_missing_run_fails(tmp_path):
    good_folder(tmp_path)
    (tmp_path / "tones_hi.txt").unlink()
    with pytest.raises(MeasureError, match="tones_hi.txt is missing"):
        twotone.from_directory(tmp_path)


def test_missing_level_fails(tmp_path):
    good_folder(tmp_path)
    (tmp_path / "levels.txt").write_text("lo -30\nt0 1e-6\n")
    with pytest.raises(MeasureError, match="missing hi"):
        twotone.from_directory(tmp_path)


def test_missing_column_fails(tmp_path):
    good_folder(tmp_path)
    text = (tmp_path / "tones_lo.txt").read_text().replace("outn", "outx", 1)
    (tmp_path / "tones_lo.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column outn"):
        twotone.from_directory(tmp_path)


def test_garbled_row_fails(tmp_path):
    good_folder(tmp_path)
    lines_read = (tmp_path / "tones_hi.txt").read_text().splitlines()
    lines_read[1000] = lines_read[1000].replace("e", "E+", 1)
    (tmp_path / "tones_hi.txt").write_text("\n".join(lines_read) + "\n")
    with pytest.raises(MeasureError, match="line 1001: not a number"):
        twotone.from_directory(tmp_path)


def test_truncated_run_fails(tmp_path):
    good_folder(tmp_path)
    lines_read = (tmp_path / "tones_lo.txt").read_text().splitlines()
    (tmp_path / "tones_lo.txt").write_text("\n".join(lines_read[: len(lines_read) // 2]) + "\n")
    with pytest.raises(MeasureError, match="does not fit"):
        twotone.from_directory(tmp_path)


def test_steps_longer_than_5_ps_fail():
    time = uneven_time(6, longest=10e-12)
    with pytest.raises(MeasureError, match="time step up to"):
        twotone.tone_levels(time, tones(time, 0.01), START)


def test_repeated_time_points_are_tolerated():
    time = uneven_time(8)
    repeated = np.sort(np.concatenate((time, time[::500])))
    signal = lines(repeated, (1e-4, 1.0, 0.5, 3e-4))
    tone, product = twotone.tone_levels(repeated, signal, START)
    assert tone == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert product == pytest.approx(20 * np.log10(3e-4), abs=1e-5)
