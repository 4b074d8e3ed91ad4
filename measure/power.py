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

    # Report extra rows as branch currents
    for name, amperes in values.items():
        if name not in MODES:
            figure = f"{name}_ma"
            if figure in results:
                raise MeasureError(f"branch {name} clashes with another figure")
            results[figure] = 1e3 * finite(name, amperes)
    return results


def from_directory(directory):
    values = read_values(Path(directory) / "power.txt", required=tuple(MODES), extra=True)
    note(f"power.txt: {len(values)} rows")
    return figures(values)
