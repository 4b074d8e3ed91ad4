# Synthetic devices and circuits for the model tests

import numpy as np

from measure.files import write_wrdata
from model.common import DOUBLE_HZ, PRODUCTS_HZ, SPACING_HZ, TONES_HZ
from model.fit import Coefficients
from model.network import Network
from model.sweeps import INPUT

POINT = {"gate": 0.80, "source": 0.003, "drain": 0.45}

# Every term of eq. (3) and the three cross terms, unequal and of both signs
DEVICE = Coefficients(gm1=0.022, gm2=0.087, gm3=-0.0094, gd1=0.0014, gd2=-0.00022,
                      gd3=0.0004, x11=0.012, x21=0.020, x12=-0.0039)


def current(c, vgs, vds):
    return (1.75e-3 + c.gm1 * vgs + c.gm2 * vgs**2 + c.gm3 * vgs**3
            + c.gd1 * vds + c.gd2 * vds**2 + c.gd3 * vds**3
            + c.x11 * vgs * vds + c.x21 * vgs**2 * vds + c.x12 * vgs * vds**2)


def write_input_sweeps(folder, c=DEVICE, halves=("a", "b"), points=101):
    """Files of the point deck for an input device whose current is the polynomial c."""
    columns = {}
    for half in halves:
        columns.update({f"gate_{half}": [POINT["gate"]], f"source_{half}": [POINT["source"]],
                        f"drain_{half}": [POINT["drain"]], f"id_{half}": [current(c, 0, 0)]})
    write_wrdata(folder / "device_op.txt", "vdd", [1.8], columns)

    vgs0 = POINT["gate"] - POINT["source"]
    vds0 = POINT["drain"] - POINT["source"]
    time = np.linspace(0, 1e-3, points)
    ramp = np.linspace(-0.1, 0.1, points)
    for half in halves:
        for step in INPUT.steps_mv:
            vgs = vgs0 + ramp
            vds = np.full(points, vds0 + step / 1e3)
            write_wrdata(folder / f"id_vg_{half}_{step}.txt", "time", time,
                         {"vgs": vgs, "vds": vds, "id": current(c, vgs - vgs0, vds - vds0)})
        vgs = np.full(points, vgs0)
        vds = vds0 + ramp
        write_wrdata(folder / f"id_vd_{half}.txt", "time", time,
                     {"vgs": vgs, "vds": vds, "id": current(c, vgs - vgs0, vds - vds0)})


def single_device_network(first, spacing, double, output, inject):
    """Network of one device a side, half b the mirror of half a.

    first(f) and output(f) are per unit EMF, spacing and double(f) per injected
    ampere, inject(f) the differential output per differential ampere.
    """
    frequencies = TONES_HZ + PRODUCTS_HZ
    first_a = {f: np.asarray(first(f)) for f in frequencies}
    return Network(
        first={"a": {"input": first_a}, "b": {"input": {f: -value for f, value in first_a.items()}}},
        output={f: output(f) for f in frequencies},
        spacing={h: {"input": {"input": np.asarray(spacing)}} for h in ("a", "b")},
        double={h: {"input": {"input": {f: np.asarray(double(f)) for f in DOUBLE_HZ}}} for h in ("a", "b")},
        inject={"input": {f: inject(f) for f in PRODUCTS_HZ}},
    )


def two_tone_levels(time, signal):
    """Amplitudes at the tones and the products of a window that holds whole beats."""
    spectrum = np.fft.rfft(signal) / len(signal) * 2
    resolution = 1.0 / (time[-1] - time[0] + time[1] - time[0])
    level = {}
    for f in TONES_HZ + PRODUCTS_HZ:
        level[f] = abs(spectrum[int(round(f / resolution))])
    return level


SPACING = SPACING_HZ
