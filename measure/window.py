# Servo error current across the clamp window

import numpy as np

from measure.common import MeasureError
from measure.files import read_wrdata

WINDOW_BELOW_V = 0.3
WINDOW_ABOVE_V = 0.3
GUARD_V = 0.01


def restoring(level, net_current, vg_mirror):
    """Check that the net current into vg pushes it towards one null across the window.

    net_current is what the OTA and the rest of the IP together drive into vg when
    vg is held at level. Over vg_mirror - 0.3 V to vg_mirror + 0.3 V it must change
    sign exactly once, from positive (pushing up) to negative. Returns the null's
    depth below vg_mirror and the weakest push on each side, outside a 10 mV guard.
    """
    level = np.asarray(level, dtype=float)
    net_current = np.asarray(net_current, dtype=float)
    low, high = vg_mirror - WINDOW_BELOW_V, vg_mirror + WINDOW_ABOVE_V
    if level[0] > low or level[-1] < high:
        raise MeasureError(f"sweep {level[0]:.3f} to {level[-1]:.3f} V does not cover {low:.3f} to {high:.3f} V")
    inside = (level >= low) & (level <= high)
    levels, currents = level[inside], net_current[inside]

    signs = np.sign(currents)
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    if len(changes) != 1:
        raise MeasureError(f"net current changes sign {len(changes)} times in the window, expected once")
    index = changes[0]
    if not (currents[index] > 0 > currents[index + 1]):
        raise MeasureError("net current pushes vg away from the null")
    fraction = currents[index] / (currents[index] - currents[index + 1])
    null = levels[index] + fraction * (levels[index + 1] - levels[index])

    below = currents[levels < null - GUARD_V]
    above = currents[levels > null + GUARD_V]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the null lies within 10 mV of the window's edge")
    return {
        "null_below_mirror_mv": 1e3 * (vg_mirror - null),
        "weakest_push_up_ua": 1e6 * float(below.min()),
        "weakest_pull_down_ua": -1e6 * float(above.max()),
    }


def from_directory(directory):
    table = read_wrdata(
        directory / "window.txt", real_names=("iota", "iload", "vg_mirror"), min_rows=50
    )
    return restoring(table.scale, table["iota"] - table["iload"], float(table["vg_mirror"][0]))
