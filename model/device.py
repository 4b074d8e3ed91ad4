# Device distortion by the DC expressions

import math

from model.common import ModelError


def effective_load(c, load_admittance):
    """Y'L = YL + gd1."""
    return load_admittance + c.gd1


def voltage_gain(c, load_admittance):
    """A_vDC = gm1 / Y'L."""
    return c.gm1 / effective_load(c, load_admittance)


def hd2(c, amplitude, load_admittance):
    """Eq. (4): HD2 = Vo/2 |gm2/gm1 + A_vDC gd2/Y'L|."""
    gain = voltage_gain(c, load_admittance)
    return amplitude / 2 * abs(c.gm2 / c.gm1 + gain * c.gd2 / effective_load(c, load_admittance))


def hd3(c, amplitude, load_admittance):
    """Eq. (5): HD3 = Vo^2/4 |gm3/gm1 + A_vDC^2 gd3/Y'L|.

    The drain swing is taken in phase with the gate, as in the reference, and the
    second-order currents that mix again are left out. The intercept module keeps both.
    """
    gain = voltage_gain(c, load_admittance)
    return amplitude**2 / 4 * abs(c.gm3 / c.gm1 + gain**2 * c.gd3 / effective_load(c, load_admittance))


def vip3(c):
    """Eq. (7): VIP3 = 2 sqrt(|gm1/gm3|), the gate amplitude where HD3 of gm alone reaches one."""
    if c.gm3 == 0:
        raise ModelError("gm3 is exactly zero, so VIP3 is unbounded")
    return 2 * math.sqrt(abs(c.gm1 / c.gm3))


def load_from_gain(c, drain_per_gate):
    """YL from the drain-to-gate ratio of an .ac, vds/vgs = -gm1/Y'L."""
    if drain_per_gate == 0:
        raise ModelError("the drain does not move with the gate, so the load is unknown")
    return -c.gm1 / drain_per_gate - c.gd1
