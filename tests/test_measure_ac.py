# Gain and input match tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import ac  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.files import write_wrdata  # noqa: E402


def sweep(start=850e6, stop=970e6, points=121):
    return np.linspace(start, stop, points)


def impedance_from_reflection(gamma, reference=100.0):
    return reference * (1 + gamma) / (1 - gamma)


def bench(frequency, gamma, gain=4.0):
    """Vectors of an amplifier of voltage gain `gain` from the available voltage."""
    vemf = 2.0 * np.exp(0.4j) * np.ones_like(frequency)
    vout = gain * vemf / 2.0 * np.exp(-1j * frequency / 1e9)
    zin = impedance_from_reflection(gamma)
    vin = vemf * zin / (zin + 100.0)
    iin = vemf / (zin + 100.0)
    return vout, vemf, vin, iin


def peaked_reflection(frequency, *peaks):
    """|gamma| of 0.1 with a bump to each (frequency, height) of peaks, with a turning phase."""
    magnitude = 0.1 * np.ones_like(frequency)
    for peak_hz, height in peaks:
        magnitude += (height - 0.1) * np.exp(-(((frequency - peak_hz) / 8e6) ** 2))
    return magnitude * np.exp(1j * (frequency - 900e6) / 20e6)


def test_gain_is_against_half_the_emf():
    frequency = sweep()
    figures = ac.figures(frequency, *bench(frequency, 0.2 * np.ones_like(frequency), gain=4.0))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-9)


def test_known_reflection_reads_its_s11():
    frequency = sweep()
    figures = ac.figures(frequency, *bench(frequency, -0.25 * np.ones_like(frequency)))
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-9)


def test_known_impedance_keeps_its_sign():
    frequency = sweep()
    gamma = (50 - 20j - 100) / (50 - 20j + 100) * np.ones_like(frequency)
    figures = ac.figures(frequency, *bench(frequency, gamma))
    assert figures["zin_re_ohm"] == pytest.approx(50.0, abs=1e-9)
    assert figures["zin_im_ohm"] == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("low_peak, high_peak", [(0.5, 0.3), (0.3, 0.5)])
def test_worst_s11_in_either_half_of_the_band(low_peak, high_peak):
    frequency = sweep()
    gamma = peaked_reflection(frequency, (870e6, low_peak), (950e6, high_peak))
    figures = ac.figures(frequency, *bench(frequency, gamma))
    band = (frequency >= 860e6) & (frequency <= 960e6)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(np.abs(gamma[band]).max()), abs=1e-9)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(max(low_peak, high_peak)), abs=0.01)


@pytest.mark.parametrize("outside_hz", [850e6, 970e6])
def test_peak_outside_the_band_is_ignored(outside_hz):
    frequency = sweep()
    gamma = peaked_reflection(frequency, (outside_hz, 0.9))
    figures = ac.figures(frequency, *bench(frequency, gamma))
    assert figures["s11_db"] < 20 * np.log10(0.5)


@pytest.mark.parametrize("edge_hz", [860e6, 960e6])
def test_band_edges_are_included(edge_hz):
    frequency = sweep()
    gamma = np.where(frequency == edge_hz, 0.6, 0.1).astype(complex)
    figures = ac.figures(frequency, *bench(frequency, gamma))
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.6), abs=1e-9)


def test_point_near_900_mhz_is_accepted():
    frequency = sweep()
    frequency[50] = 900e6 + 500.0
    figures = ac.figures(frequency, *bench(frequency, 0.2 * np.ones_like(frequency)))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-9)


def test_no_point_at_900_mhz_fails():
    frequency = sweep(points=120)
    with pytest.raises(MeasureError, match="no sweep point within 1000 Hz of 9e"):
        ac.figures(frequency, *bench(frequency, 0.2 * np.ones_like(frequency)))


@pytest.mark.parametrize("start, stop", [(870e6, 960e6), (860e6, 950e6)])
def test_sweep_short_of_the_band_fails(start, stop):
    frequency = np.arange(start, stop + 1, 5e6)
    with pytest.raises(MeasureError, match="does not cover"):
        ac.figures(frequency, *bench(frequency, 0.2 * np.ones_like(frequency)))


def test_zero_input_current_fails():
    frequency = sweep()
    vout, vemf, vin, iin = bench(frequency, 0.2 * np.ones_like(frequency))
    iin[:] = 0
    with pytest.raises(MeasureError, match="is nan|is inf|is -inf"):
        ac.figures(frequency, vout, vemf, vin, iin)


def test_perfect_match_fails_rather_than_printing_infinity():
    frequency = sweep()
    vout, vemf, _, _ = bench(frequency, 0.2 * np.ones_like(frequency))
    vin = np.full(frequency.size, 1.0 + 0j)
    with pytest.raises(MeasureError, match="s11_db is -inf"):
        ac.figures(frequency, vout, vemf, vin, vin / 100.0)


def write_ac(directory, frequency, vectors, drop=None):
    columns = dict(zip(("vout", "vemf", "vin", "iin"), vectors))
    columns.pop(drop, None)
    write_wrdata(directory / "ac.txt", "frequency", frequency, columns)


def test_reads_its_figures_from_the_run_folder(tmp_path):
    frequency = sweep()
    write_ac(tmp_path, frequency, bench(frequency, -0.25 * np.ones_like(frequency), gain=4.0))
    figures = ac.from_directory(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="ac.txt is missing"):
        ac.from_directory(tmp_path)


def test_missing_column_fails(tmp_path):
    frequency = sweep()
    write_ac(tmp_path, frequency, bench(frequency, 0.2 * np.ones_like(frequency)), drop="vemf")
    with pytest.raises(MeasureError, match="no column vemf"):
        ac.from_directory(tmp_path)


def test_garbled_row_fails(tmp_path):
    frequency = sweep()
    write_ac(tmp_path, frequency, bench(frequency, 0.2 * np.ones_like(frequency)))
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    lines[40] = lines[40][:30] + "x" + lines[40][31:]
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 41: not a number"):
        ac.from_directory(tmp_path)
