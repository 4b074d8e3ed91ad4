# Servo window sweep tests

import numpy as np
import pytest

from measure import window
from measure.common import MeasureError
from measure.files import write_wrdata

LEVEL = np.arange(0.3, 1.4, 0.002)
MIRROR = 0.87


def servo_current(null, up=20e-6, down=15e-6, width=0.02):
    """A saturating error current that crosses zero at null."""
    shape = np.tanh((null - LEVEL) / width)
    return np.where(shape > 0, up * shape, down * shape)


def test_null_and_pushes():
    print("one null, unequal push and pull")
    figures = window.restoring(LEVEL, servo_current(0.81, up=20e-6, down=15e-6), MIRROR)
    assert figures["null_below_mirror_mv"] == pytest.approx(60.0, abs=0.5)
    # The first grid point past the 10 mV guard lies 10 to 12 mV from the null
    assert 20 * np.tanh(0.5) <= figures["weakest_push_up_ua"] <= 20 * np.tanh(0.6)
    assert 15 * np.tanh(0.5) <= figures["weakest_pull_down_ua"] <= 15 * np.tanh(0.6)


def test_push_and_pull_in_both_orders():
    print("weaker push and weaker pull each reported on its own side")
    strong_up = window.restoring(LEVEL, servo_current(0.81, up=40e-6, down=5e-6), MIRROR)
    strong_down = window.restoring(LEVEL, servo_current(0.81, up=5e-6, down=40e-6), MIRROR)
    assert strong_up["weakest_push_up_ua"] > strong_up["weakest_pull_down_ua"]
    assert strong_down["weakest_push_up_ua"] < strong_down["weakest_pull_down_ua"]


def test_wrong_direction_fails():
    print("a current that pushes away from the null must fail")
    with pytest.raises(MeasureError):
        window.restoring(LEVEL, -servo_current(0.81), MIRROR)


def test_false_null_fails():
    print("a second crossing, a false null, must fail")
    current = servo_current(0.81) + np.where(np.abs(LEVEL - 0.65) < 0.02, -60e-6, 0.0)
    with pytest.raises(MeasureError):
        window.restoring(LEVEL, current, MIRROR)


def test_short_sweep_fails():
    print("a sweep that misses the window must fail")
    inside = LEVEL < 1.0
    with pytest.raises(MeasureError):
        window.restoring(LEVEL[inside], servo_current(0.81)[inside], MIRROR)


def test_from_directory_and_missing_column(tmp_path):
    print("figures from a deck file, then a file without iload")
    current = servo_current(0.79)
    columns = {"iota": current, "iload": np.zeros_like(LEVEL), "vg_mirror": np.full_like(LEVEL, MIRROR)}
    write_wrdata(tmp_path / "window.txt", "v-sweep", LEVEL, columns)
    assert window.from_directory(tmp_path)["null_below_mirror_mv"] == pytest.approx(80.0, abs=0.5)
    del columns["iload"]
    write_wrdata(tmp_path / "window.txt", "v-sweep", LEVEL, columns)
    with pytest.raises(MeasureError):
        window.from_directory(tmp_path)
