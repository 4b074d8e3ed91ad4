# Device distortion expressions against a brute-force harmonic run

import math

import numpy as np
import pytest

from model import device
from model.common import ModelError
from model.fit import Coefficients

LOAD = 0.004
SAMPLES = 256


def drain_swing(c, gate, load=LOAD):
    """Drain voltage of a device into a conductance load, solved sample by sample."""
    def net(vd):
        return (c.gm1 * gate + c.gm2 * gate**2 + c.gm3 * gate**3 + c.gd1 * vd + c.gd2 * vd**2
                + c.gd3 * vd**3 + c.x11 * gate * vd + c.x21 * gate**2 * vd + c.x12 * gate * vd**2 + load * vd)

    vd = -c.gm1 * gate / (load + c.gd1)
    for _ in range(50):
        slope = (net(vd + 1e-9) - net(vd - 1e-9)) / 2e-9
        vd = vd - net(vd) / slope
    return vd


def harmonics(c, amplitude, load=LOAD):
    """HD2 and HD3 of the drain swing for a gate cosine of the given amplitude."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    spectrum = np.abs(np.fft.rfft(drain_swing(c, amplitude * np.cos(phase), load)))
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


@pytest.mark.parametrize("gd3", [0.002, -0.002])
def test_hd3_with_gd3_of_either_sign_matches_eq5(gd3):
    c = THIRD.with_changes(gd3=gd3)
    _, measured = harmonics(c, 0.01)
    assert db(device.hd3(c, 0.01, LOAD)) == pytest.approx(db(measured), abs=0.1)


def test_gd3_against_gm3_sets_the_sign():
    # Inverting drain with A_vDC = 0.02 / 0.0055: gd3 = gm3 / A_vDC^3, negative, cancels gm3 at the drain
    gain = THIRD.gm1 / (LOAD + THIRD.gd1)
    cancelling = THIRD.with_changes(gd3=THIRD.gm3 / gain**3)
    _, measured = harmonics(cancelling, 0.01)
    assert db(measured) < db(device.hd3(THIRD, 0.01, LOAD)) - 40
    assert device.hd3(cancelling, 0.01, LOAD) == pytest.approx(0.0, abs=1e-12)


# Every term of the fit, drain loaded by YL = gm1, the gain of -gm1/(gm1 + gd1)
FULL = Coefficients(gm1=0.022, gm2=0.087, gm3=-0.094, gd1=0.0014, gd2=-0.0022,
                    gd3=0.0004, x11=0.012, x21=0.020, x12=-0.0039)
# Near the null: gm3 a tenth of x21 and the second-order mixing
NULL = FULL.with_changes(gm3=0.002)


@pytest.mark.parametrize("c", [FULL, NULL], ids=["full", "null"])
@pytest.mark.parametrize("amplitude", [0.005, 0.02])
def test_harmonics_into_the_load_match_the_solve(c, amplitude):
    measured_second, measured_third = harmonics(c, amplitude, c.gm1)
    second, third = device.harmonics(c, amplitude, c.gm1)
    assert db(second) == pytest.approx(db(measured_second), abs=0.2)
    assert db(third) == pytest.approx(db(measured_third), abs=0.2)


def test_eq5_misses_near_the_null_where_the_load_figure_holds():
    _, measured = harmonics(NULL, 0.005, NULL.gm1)
    assert abs(db(device.hd3(NULL, 0.005, NULL.gm1)) - db(measured)) > 10
    assert db(device.harmonics(NULL, 0.005, NULL.gm1)[1]) == pytest.approx(db(measured), abs=0.2)


def test_harmonics_reduce_to_eq4_and_eq5_without_cross_terms():
    c = Coefficients(gm1=0.02, gm2=0.08, gm3=-0.12, gd1=0.0015, gd2=0.0, gd3=0.002)
    second, third = device.harmonics(c, 0.01, LOAD)
    assert second == pytest.approx(device.hd2(c, 0.01, LOAD), rel=1e-9)
    assert third == pytest.approx(device.hd3(c, 0.01, LOAD), rel=1e-9)
