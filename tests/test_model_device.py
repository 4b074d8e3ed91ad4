# Device distortion expressions against a brute-force harmonic run

import math

import numpy as np
import pytest

from model import device
from model.common import ModelError
from model.fit import Coefficients

LOAD = 0.004
SAMPLES = 256


def drain_swing(c, gate):
    """Drain voltage of a device into a conductance LOAD, solved sample by sample."""
    def net(vd):
        return (c.gm1 * gate + c.gm2 * gate**2 + c.gm3 * gate**3 + c.gd1 * vd + c.gd2 * vd**2
                + c.gd3 * vd**3 + c.x11 * gate * vd + c.x21 * gate**2 * vd + c.x12 * gate * vd**2 + LOAD * vd)

    vd = -c.gm1 * gate / (LOAD + c.gd1)
    for _ in range(50):
        slope = (net(vd + 1e-9) - net(vd - 1e-9)) / 2e-9
        vd = vd - net(vd) / slope
    return vd


def harmonics(c, amplitude):
    """HD2 and HD3 of the drain swing for a gate cosine of the given amplitude."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    spectrum = np.abs(np.fft.rfft(drain_swing(c, amplitude * np.cos(phase))))
    return spectrum[2] / spectrum[1], spectrum[3] / spectrum[1]


def db(value):
    return 20 * math.log10(value)


SECOND = Coefficients(gm1=0.02, gm2=0.08, gm3=0.0, gd1=0.0015, gd2=0.004)
THIRD = Coefficients(gm1=0.02, gm2=0.0, gm3=-0.12, gd1=0.0015)


def test_hd2_matches_eq4():
    measured, _ = harmonics(SECOND, 0.01)
    assert db(device.hd2(SECOND, 0.01, LOAD)) == pytest.approx(db(measured), abs=0.1)


def test_hd3_matches_eq5():
    _, measured = harmonics(THIRD, 0.01)
    assert db(device.hd3(THIRD, 0.01, LOAD)) == pytest.approx(db(measured), abs=0.1)


def test_vip3_is_where_hd3_of_gm_reaches_one():
    _, measured = harmonics(THIRD.with_changes(gd1=0.0), 0.01)
    intercept = 0.01 / math.sqrt(measured)
    assert db(device.vip3(THIRD)) == pytest.approx(db(intercept), abs=0.1)


def test_flipped_gm2_is_caught():
    flipped = SECOND.with_changes(gm2=-SECOND.gm2)
    measured, _ = harmonics(flipped, 0.01)
    expected = device.hd2(SECOND, 0.01, LOAD)
    assert abs(db(expected) - db(measured)) > 1.0
    assert db(device.hd2(flipped, 0.01, LOAD)) == pytest.approx(db(measured), abs=0.1)


def test_doubled_amplitude_is_caught():
    second, _ = harmonics(SECOND, 0.01)
    _, third = harmonics(THIRD, 0.01)
    assert db(device.hd2(SECOND, 0.02, LOAD)) - db(second) == pytest.approx(6.02, abs=0.1)
    assert db(device.hd3(THIRD, 0.02, LOAD)) - db(third) == pytest.approx(12.04, abs=0.1)


def test_load_from_gain_inverts_the_drain_ratio():
    ratio = -SECOND.gm1 / (LOAD + SECOND.gd1)
    assert device.load_from_gain(SECOND, ratio) == pytest.approx(LOAD)


def test_zero_gm3_has_no_vip3():
    with pytest.raises(ModelError, match="gm3 is exactly zero"):
        device.vip3(SECOND)
