# Device sweeps

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.common import MeasureError
from measure.files import read_wrdata
from model.common import ModelError


@dataclass(frozen=True)
class Kind:
    """How one weakly nonlinear device is swept in the point deck.

    The family sweeps the first control at each step of the second, and the
    single sweep moves the second control with the gate held at the point.
    Reaches are the least span on each side of the point that every sweep must
    cover. held_sum is true where the gate is the sum of the two controls (the
    follower's gate, with the output as the second control).
    """

    name: str
    columns: tuple
    family: str
    single: str
    steps_mv: tuple
    first_reach: float
    second_reach: float
    held_sum: bool = False


# Input device: ID against VGS and VDS, read as the source coil's current
INPUT = Kind("input", ("vgs", "vds", "id"), "id_vg", "id_vd", (-100, -50, 0, 50, 100), 0.06, 0.095)

# Output stage: follower and sink current into the output node, against the
# follower's gate-source voltage and the output level
OUTPUT = Kind("output", ("wgs", "ws", "iout"), "io_wgs", "io_ws", (-150, -75, 0, 75, 150), 0.14, 0.14, True)

KINDS = (INPUT, OUTPUT)

# Largest distance of a held level from the level that its sweep names
# The source coil's resistance moves the held drain by about 2.8 mV per mA of
# the swept current, up to 14.3 mV in the real sweeps (make model-fit). 25 mV is
# half the 50 mV between the input's drain steps, so no sample lies nearer another step.
HELD_TOLERANCE = 0.025


@dataclass
class Point:
    """The two controls at the operating point, and the current that the sweeps must give there."""

    first: float
    second: float
    current: float


@dataclass
class Sweeps:
    """Every sample of one device, the index into names of the sweep that holds it,
    and the largest distance of a held control from its level."""

    kind: Kind
    point: Point
    first: np.ndarray
    second: np.ndarray
    current: np.ndarray
    sweep: np.ndarray
    names: tuple
    held: float


def read_sweep(path, kind):
    """The two controls and the current of one slow ramp written by wrdata."""
    try:
        table = read_wrdata(path, real_names=kind.columns, scale="time", min_rows=11)
    except MeasureError as error:
        raise ModelError(f"sweep {Path(path).name}: {error}") from None
    return tuple(table[name] for name in kind.columns)


def read_point(path, kind, half):
    names = {
        "input": ("gate", "source", "drain", "id"),
        "output": ("follower", "out"),
    }[kind.name]
    columns = tuple(f"{name}_{half}" for name in names)
    try:
        table = read_wrdata(path, real_names=columns, min_rows=1)
    except MeasureError as error:
        raise ModelError(f"operating point {Path(path).name}: {error}") from None
    values = [float(table[name][0]) for name in columns]
    if kind.name == "input":
        gate, source, drain, current = values
        return Point(first=gate - source, second=drain - source, current=current)

    # The forcing source at the output carries no current at the point
    follower, out = values
    return Point(first=follower - out, second=out, current=0.0)


def check_reach(name, values, centre, reach):
    if values.min() > centre - reach or values.max() < centre + reach:
        raise ModelError(
            f"sweep {name} spans {values.min():.4f} to {values.max():.4f} V, "
            f"short of {centre:.4f} +/- {reach:g} V: truncated or off the point"
        )


def check_held(name, held, level, what):
    """Largest distance of a held control from the level named, which must be within HELD_TOLERANCE."""
    distance = np.abs(held - level)
    worst = int(np.argmax(distance))
    if distance[worst] > HELD_TOLERANCE:
        raise ModelError(
            f"sweep {name} holds {what} at {held[worst]:.4f} V, {1e3 * (held[worst] - level):+.1f} mV "
            f"from the {level:.4f} V that it names (tolerance {1e3 * HELD_TOLERANCE:g} mV): "
            f"the wrong sweep or a level never applied"
        )
    return float(distance[worst])


def read_device(directory, kind, half):
    """The operating point and every sweep of one device in half 'a' or 'b'."""
    directory = Path(directory)
    point = read_point(directory / "device_op.txt", kind, half)

    # Read the family, each at its own step of the second control
    parts = []
    names = []
    held = []
    for step in kind.steps_mv:
        name = f"{kind.family}_{half}_{step}.txt"
        first, second, current = read_sweep(directory / name, kind)
        check_reach(name, first, point.first, kind.first_reach)

        # Skip the ramp's first stretch from the point to its low end, where the step is still moving
        start = int(np.argmin(first))
        held.append(check_held(name, second[start:], point.second + step / 1e3, kind.columns[1]))
        parts.append((first, second, current))
        names.append(name)

    # Read the single sweep at the point's level of the first control
    name = f"{kind.single}_{half}.txt"
    first, second, current = read_sweep(directory / name, kind)
    check_reach(name, second, point.second, kind.second_reach)
    if kind.held_sum:
        held.append(check_held(name, first + second, point.first + point.second, f"{kind.columns[0]} + {kind.columns[1]}"))
    else:
        held.append(check_held(name, first, point.first, kind.columns[0]))
    parts.append((first, second, current))
    names.append(name)

    sweep = np.concatenate([np.full(len(part[0]), index) for index, part in enumerate(parts)])
    first, second, current = (np.concatenate(columns) for columns in zip(*parts))
    return Sweeps(kind=kind, point=point, first=first, second=second, current=current,
                  sweep=sweep, names=tuple(names), held=max(held))
