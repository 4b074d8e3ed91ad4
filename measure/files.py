# Deck output readers

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.common import MeasureError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


@dataclass
class Table:
    path: Path
    scale_name: str
    scale: np.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    def __len__(self):
        return len(self.scale)


def _read_text(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path.name} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name} cannot be read: {error}") from None
    if not text.strip():
        raise MeasureError(f"{path.name} is empty")
    return text


def _group_columns(path, header):
    # Pair each complex vector's real and imaginary columns
    groups = {}
    position = 1
    while position < len(header):
        name = header[position]
        width = 2 if position + 1 < len(header) and header[position + 1] == name else 1
        if name in groups:
            raise MeasureError(f"{path.name}: column {name} appears more than twice or apart")
        groups[name] = (position, width)
        position += width
    return groups


def read_wrdata(path, real_names=(), complex_names=(), scale=None, min_rows=1):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.

    The first column is the scale, which must never decrease, and scale names it when
    given. Each name in real_names must have one column, each name in complex_names two
    (real, then imaginary).
    """
    path = Path(path)
    lines = [line for line in _read_text(path).splitlines() if line.strip()]
    header = lines[0].split()
    if scale is not None and header[0] != scale:
        raise MeasureError(f"{path.name}: first column is {header[0]}, expected {scale}")

    # Parse every row strictly
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path.name} line {number}: {len(fields)} fields, header has {len(header)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number}: NaN or infinity: {line.strip()}")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path.name}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows, dtype=float).reshape(len(rows), len(header))

    scale_values = data[:, 0]
    if np.any(np.diff(scale_values) < 0):
        row = int(np.argmax(np.diff(scale_values) < 0)) + 3
        raise MeasureError(f"{path.name} line {row}: {header[0]} goes backwards")

    # Pick out the requested vectors
    groups = _group_columns(path, header)
    columns = {}
    wanted = [(name, 1) for name in real_names] + [(name, 2) for name in complex_names]
    for name, width in wanted:
        if name not in groups:
            raise MeasureError(f"{path.name}: no column {name} (has {' '.join(header[1:])})")
        position, found = groups[name]
        if found != width:
            kind = "complex" if width == 2 else "real"
            raise MeasureError(f"{path.name}: {name} has {found} column(s), expected {kind}")
        if width == 1:
            columns[name] = data[:, position].copy()
        else:
            columns[name] = data[:, position] + 1j * data[:, position + 1]
    return Table(path, header[0], scale_values.copy(), columns)


def write_wrdata(path, scale_name, scale, columns):
    """Write columns in the layout that wrdata gives, complex arrays as two columns."""
    header = [scale_name]
    blocks = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            blocks += [values.real, values.imag]
        else:
            header.append(name)
            blocks.append(values.astype(float))
    data = np.column_stack(blocks)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in header).rstrip() + "\n")
        for row in data:
            stream.write("".join(f"{value: .8e} " for value in row).rstrip() + "\n")


def read_values(path, required=(), extra=False):
    """Read rows of 'name value' or 'name = value' into a dict, in file order.

    Every name in required must be present. Other names fail unless extra is true.
    """
    path = Path(path)
    values = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        fields = line.replace("=", " ").split()
        if not fields:
            continue
        if len(fields) != 2 or not NAME.match(fields[0]):
            raise MeasureError(f"{path.name} line {number}: expected 'name value': {line.strip()}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: {name} is {text}")
        if name in values:
            raise MeasureError(f"{path.name} line {number}: {name} given twice")
        values[name] = value

    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{path.name}: missing {', '.join(missing)}")
    unknown = [name for name in values if name not in required]
    if unknown and not extra:
        raise MeasureError(f"{path.name}: unexpected {', '.join(unknown)}")
    return values
