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

# Bounds on the fit's quality, as fractions of the current's span in the window
# The real sweeps at the six sign-off corners in both modes and two mismatch seeds
# at tt (make model-fit) reach 1.3e-4, 5.7e-6 and 1.5e-4 on the input device and
# 1.9e-4, 3.9e-5 and 1.9e-4 on the output stage, all in gain mode or at ss_cold.
# Each bound is two to three times that. Their misfit is smooth, mostly the
# drain's third degree, so noise shows in the scatter well before the misfit.
QUALITY_BOUND = {
    "input": {"residual": 3e-4, "scatter": 2e-5, "error": 3e-4},
    "output": {"residual": 4e-4, "scatter": 1e-4, "error": 4e-4},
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


@dataclass
class Fit:
    """Coefficients and the figures of the fit's quality.

    held is the worst distance (V) of a held control from its level. residual[name]
    is a sweep's RMS misfit and scatter[name] the RMS of its second differences over
    sqrt(6), which is the misfit's own RMS for white noise. Both and scaled_error[term],
    the error of the term's current at the window's edge, are fractions of the
    current's span in the window. error[term] is in the term's own unit.
    """

    coefficients: Coefficients
    held: float
    span: float
    residual: dict
    scatter: dict
    error: dict
    scaled_error: dict

    def worst_residual(self):
        return max(self.residual.items(), key=lambda item: item[1])

    def worst_scatter(self):
        return max(self.scatter.items(), key=lambda item: item[1])

    def worst_error(self):
        return max(self.scaled_error.items(), key=lambda item: item[1])


def fit(sweeps):
    """Taylor coefficients of a device, from a fit that passed its quality bounds."""
    return fit_sweeps(sweeps).coefficients


def fit_sweeps(sweeps):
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
    current = sweeps.current[inside]
    solution, _, rank, _ = np.linalg.lstsq(basis, current, rcond=None)
    if rank < len(powers):
        raise ModelError(f"the {sweeps.kind.name} sweeps fix only {rank} of {len(powers)} fit terms")

    # Misfit of each sweep and standard error of each term, against the current's span
    span = float(current.max() - current.min())
    if not span > 0:
        raise ModelError(f"the {sweeps.kind.name} sweeps carry one current throughout the window")
    misfit = current - basis @ solution
    sweep = sweeps.sweep[inside]
    residual = {}
    scatter = {}
    for index, name in enumerate(sweeps.names):
        own = misfit[sweep == index]
        if own.size < 3:
            raise ModelError(f"sweep {name} has {own.size} samples in the {sweeps.kind.name} fit window")
        residual[name] = float(np.sqrt(np.mean(own**2))) / span

        # Sample-to-sample scatter, which a smooth misfit does not have and noise does
        scatter[name] = float(np.sqrt(np.mean(np.diff(own, 2) ** 2) / 6)) / span
    variance = float(misfit @ misfit) / (len(current) - len(powers))
    scaled = np.sqrt(variance * np.diag(np.linalg.inv(basis.T @ basis)))
    scaled_error = dict(zip(powers, scaled))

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
    found = Fit(
        coefficients=result,
        held=sweeps.held,
        span=span,
        residual=residual,
        scatter=scatter,
        error={name: float(scaled_error[power] / first_window ** power[0] / second_window ** power[1])
               for name, power in TERMS.items()},
        scaled_error={name: float(scaled_error[power]) / span for name, power in TERMS.items()},
    )
    check_quality(sweeps, found)
    return found


def check_quality(sweeps, found):
    """Fail, naming the sweep, when the fit misses the sweeps by more than the real ones ever did."""
    bound = QUALITY_BOUND[sweeps.kind.name]
    name, residual = found.worst_residual()
    if residual > bound["residual"]:
        raise ModelError(
            f"sweep {name} misses the {sweeps.kind.name} fit by {residual:.3g} RMS of the current's span "
            f"(bound {bound['residual']:g}): garbled, or not this device's law"
        )
    name, scatter = found.worst_scatter()
    if scatter > bound["scatter"]:
        raise ModelError(
            f"sweep {name} scatters about the {sweeps.kind.name} fit by {scatter:.3g} of the current's span "
            f"from sample to sample (bound {bound['scatter']:g}): noisy"
        )
    term, error = found.worst_error()
    if error > bound["error"]:
        name, _ = found.worst_residual()
        raise ModelError(
            f"the {sweeps.kind.name} fit leaves {term} with a standard error of {error:.3g} of the current's span "
            f"at the window's edge (bound {bound['error']:g}); sweep {name} misses it most"
        )
