# Supply power

from pathlib import Path

from measure.common import MeasureError, finite, note
from measure.files import read_values

MODES = {"gain": "gain_mode_mw", "linearity": "linearity_mode_mw"}


def figures(values):
    results = {}
    for row, figure in MODES.items():
        watts = finite(row, values[row])
        if watts <= 0:
            raise MeasureError(f"{row} power is {watts:g} W; the supply must deliver power")
        results[figure] = 1e3 * watts

    # Report output levels in volts and other extra rows as branch currents
    for name, value in values.items():
        if name in MODES:
            continue
        if name.endswith("_level"):
            figure, scale = f"{name}_v", 1.0
        else:
            figure, scale = f"{name}_ma", 1e3
        if figure in results:
            raise MeasureError(f"row {name} clashes with another figure")
        results[figure] = scale * finite(name, value)
    return results


def from_directory(directory):
    values = read_values(Path(directory) / "power.txt", required=tuple(MODES), extra=True)
    note(f"power.txt: {len(values)} rows")
    return figures(values)
