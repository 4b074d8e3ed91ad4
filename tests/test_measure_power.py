# Supply power tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import power  # noqa: E402
from measure.common import MeasureError  # noqa: E402


def write(directory, text):
    (directory / "power.txt").write_text(text)
    return directory


def test_modes_read_in_milliwatts(tmp_path):
    figures = power.from_directory(write(tmp_path, "gain 0.0182\nlinearity 1.95e-02\n"))
    assert figures == pytest.approx({"gain_mode_mw": 18.2, "linearity_mode_mw": 19.5})


def test_branch_currents_read_in_milliamperes(tmp_path):
    figures = power.from_directory(write(tmp_path, "gain 0.0182\nlinearity 0.0195\ni_core 9.1e-3\ni_servo = -2.5e-4\n"))
    assert list(figures) == ["gain_mode_mw", "linearity_mode_mw", "i_core_ma", "i_servo_ma"]
    assert figures["i_core_ma"] == pytest.approx(9.1)
    assert figures["i_servo_ma"] == pytest.approx(-0.25)


def test_output_levels_read_in_volts(tmp_path):
    print("checking that an output level stays in volts beside a branch current")
    figures = power.from_directory(write(tmp_path, "gain 0.0182\nlinearity 0.0195\ngain_out_level 0.514\ngain_core 6e-3\n"))
    assert figures["gain_out_level_v"] == pytest.approx(0.514)
    assert figures["gain_core_ma"] == pytest.approx(6.0)


def test_missing_mode_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing linearity"):
        power.from_directory(write(tmp_path, "gain 0.0182\n"))


@pytest.mark.parametrize("value", ["-0.0182", "0"])
def test_power_that_is_not_delivered_fails(tmp_path, value):
    with pytest.raises(MeasureError, match="must deliver power"):
        power.from_directory(write(tmp_path, f"gain {value}\nlinearity 0.0195\n"))


def test_garbled_row_fails(tmp_path):
    with pytest.raises(MeasureError, match="line 2: not a number"):
        power.from_directory(write(tmp_path, "gain 0.0182\nlinearity 0.0l95\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="power.txt is missing"):
        power.from_directory(tmp_path)
