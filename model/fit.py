# Taylor coefficients at the point

from dataclasses import dataclass

import numpy as np

from model.common import ModelError

# Largest distance of the fit from the operating point's current
POINT_TOLERANCE = (2e-3, 2e-6)

# Local fit of each kind: total degree, degree in the second control, and the
# window on each control about the point
FIT = {
    "input": (6, 3, 0.06, 0.11),
    "output": (6, 4, 0.14, 0.16),
}


@dataclass
class Coefficients:
    """ID = ID0 + sum of the terms below, in vgs and vds measured from the point.

    gm_k is the coefficient of vgs^k and gd_k that of vds^k, as in eq. (3) of
    Harmonic Distortion Characterization of SOI MOSFETs, Section II, so gm3 is a
    sixth of the third derivative. x11, x21 and x12 are the coefficients of
    vgs vds, vgs^2 vds and vgs vds^2.
    """

    gm1: float
    gm2: float
    gm3: float
    gd1: float = 0.0
    gd2: float = 0.0
    gd3: float = 0.0
    x11: float = 0.0
    x21: float = 0.0
    x12: float = 0.0

    def with_changes(self, **changes):
        values = dict(self.__dict__)
        values.update(changes)
        return Coefficients(**values)


TERMS = {
    "gm1": (1, 0), "gm2": (2, 0), "gm3": (3, 0),
    "gd1": (0, 1), "gd2": (0, 2), "gd3": (0, 3),
    "x11": (1, 1), "x21": (2, 1), "x12": (1, 2),
}


def fit(sweeps):
    """Least-squares polynomial in the two controls about the point, read as Taylor coefficients."""
    degree, second_degree, first_window, second_window = FIT[sweeps.kind.name]
    x = sweeps.first - sweeps.point.first
    y = sweeps.second - sweeps.point.second
    inside = (np.abs(x) <= first_window) & (np.abs(y) <= second_window)

    # Check that the window holds enough levels of each control
    second_levels = np.unique(np.round(y[inside], 3)).size
    first_levels = np.unique(np.round(x[inside], 3)).size
    if second_levels <= second_degree or first_levels <= 2 * degree:
        raise ModelError(
            f"the {sweeps.kind.name} fit window holds {first_levels} and {second_levels} levels "
            f"of the two controls, too few for degree {degree} and {second_degree}"
        )

    # Fit in scaled variables, which keeps the system well conditioned
    scaled_x = x[inside] / first_window
    scaled_y = y[inside] / second_window
    powers = [(i, j) for i in range(degree + 1) for j in range(second_degree + 1) if i + j <= degree]
    basis = np.column_stack([scaled_x**i * scaled_y**j for i, j in powers])
    solution, _, rank, _ = np.linalg.lstsq(basis, sweeps.current[inside], rcond=None)
    if rank < len(powers):
        raise ModelError(f"the {sweeps.kind.name} sweeps fix only {rank} of {len(powers)} fit terms")

    coefficient = {power: value / first_window ** power[0] / second_window ** power[1]
                   for power, value in zip(powers, solution)}

    # Check that the sweeps pass through the operating point's current
    relative, absolute = POINT_TOLERANCE
    expected = sweeps.point.current
    if abs(coefficient[(0, 0)] - expected) > relative * abs(expected) + absolute:
        raise ModelError(
            f"the {sweeps.kind.name} sweeps give {coefficient[(0, 0)]:.6g} A at the point, "
            f"where the operating point has {expected:.6g} A"
        )
    result = Coefficients(**{name: float(coefficient[power]) for name, power in TERMS.items()})
    if not result.gm1 > 0:
        raise ModelError(f"{sweeps.kind.name} gm1 is {result.gm1:.4g} S: the device is not conducting at the point")
    return result
