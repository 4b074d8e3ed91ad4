# Noise figure tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import noise  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.files import write_wrdata  # noqa: E402

SOURCE_DENSITY = math.sqrt(4 * 1.380649e-23 * 290 * 100)


def density_for(nf_db):
    return SOURCE_DENSITY * math.sqrt(10 ** (nf_db / 10) - 1)


def test_source_noise_alone_reads_3_db():
    assert noise.noise_figure_db(SOURCE_DENSITY) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_source_density_value():
    assert SOURCE_DENSITY == pytest.approx(1.2657e-9, rel=1e-4)


@pytest.mark.parametrize("nf_db", [0.5, 2.0, 4.8, 12.0])
def test_known_density_reads_its_noise_figure(nf_db):
    frequency = np.linspace(800e6, 1000e6, 41)
    density = np.full(frequency.size, density_for(nf_db))
    density[frequency != 900e6] *= 3
    assert noise.figures(frequency, density)["nf_db"] == pytest.approx(nf_db, abs=1e-9)


def test_no_point_at_900_mhz_fails():
    frequency = np.linspace(800e6, 1000e6, 40)
    with pytest.raises(MeasureError, match="no sweep point"):
        noise.figures(frequency, np.full(frequency.size, SOURCE_DENSITY))


def test_reads_the_run_folder(tmp_path):
    frequency = np.array([850e6, 900e6, 950e6])
    write_wrdata(tmp_path / "noise.txt", "frequency", frequency, {"inoise_spectrum": np.full(3, density_for(2.5))})
    assert noise.from_directory(tmp_path)["nf_db"] == pytest.approx(2.5, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="noise.txt is missing"):
        noise.from_directory(tmp_path)


def test_missing_column_fails(tmp_path):
    frequency = np.array([850e6, 900e6, 950e6])
    write_wrdata(tmp_path / "noise.txt", "frequency", frequency, {"onoise_spectrum": np.ones(3)})
    with pytest.raises(MeasureError, match="no column inoise_spectrum"):
        noise.from_directory(tmp_path)


def test_nan_density_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency inoise_spectrum\n 9.0e+08 nan\n")
    with pytest.raises(MeasureError, match="NaN"):
        noise.from_directory(tmp_path)
