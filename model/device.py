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
    """Eq. (4): HD2 = Vo/2 |gm2/gm1 + A_vDC gd2/Y'L|, without the cross term x11."""
    gain = voltage_gain(c, load_admittance)
    return amplitude / 2 * abs(c.gm2 / c.gm1 + gain * c.gd2 / effective_load(c, load_admittance))


def hd3(c, amplitude, load_admittance):
    """Eq. (5) for an inverting drain: HD3 = Vo^2/4 |gm3/gm1 - A_vDC^2 gd3/Y'L|.

    The drain swings as -A_vDC times the gate, so gd3 vd^3 enters with the sign
    of -A_vDC^3. The reference prints a plus, which holds for a drain in phase
    with the gate. Like eq. (4) this leaves out the cross terms and the
    second-order currents that mix again; harmonics() keeps them.
    """
    gain = voltage_gain(c, load_admittance)
    return amplitude**2 / 4 * abs(c.gm3 / c.gm1 - gain**2 * c.gd3 / effective_load(c, load_admittance))


def harmonics(c, amplitude, load_admittance):
    """HD2 and HD3 of the drain into YL, with every term of the fit.

    The drain follows vd = h1 vg + h2 vg^2 + h3 vg^3 from the drain node's
    current balance, taken order by order. The second-order drain swing mixes
    again with the fundamental through x11 and gd2. YL is taken equal at the
    tone and its harmonics.
    """
    load = effective_load(c, load_admittance)
    h1 = -c.gm1 / load
    h2 = -(c.gm2 + c.x11 * h1 + c.gd2 * h1**2) / load
    h3 = -(c.gm3 + c.x21 * h1 + c.x12 * h1**2 + c.gd3 * h1**3 + c.x11 * h2 + 2 * c.gd2 * h1 * h2) / load

    # A gate cosine of amplitude Vo puts Vo^2/2 at 2w and Vo^3/4 at 3w
    fundamental = abs(h1) * amplitude
    return abs(h2) * amplitude**2 / 2 / fundamental, abs(h3) * amplitude**3 / 4 / fundamental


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
