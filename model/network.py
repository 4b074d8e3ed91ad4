# Small-signal transfers of the whole circuit

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.common import MeasureError, point_index
from measure.files import read_wrdata
from model.common import DOUBLE_HZ, PRODUCTS_HZ, SPACING_HZ, TONES_HZ, ModelError

HALVES = ("a", "b")
DEVICES = ("input", "output")

# Names of each device's two controls in the .ac files
CONTROLS = {"input": ("vgs", "vds"), "output": ("wgs", "ws")}


@dataclass
class Network:
    """Linear responses at the point, each a complex number or a pair of controls.

    first[half][device][f]: the device's controls per volt of differential source EMF
    output[f]: differential output per volt of source EMF
    spacing[half][device][source], double[half][device][source][f]: the controls of
        device per ampere injected at device source in both halves at once, because
        the even-order currents of a balanced pair are common mode
    inject[source][f]: differential output per ampere injected at device source in
        half a and drawn from half b
    """

    first: dict
    output: dict
    spacing: dict
    double: dict
    inject: dict


def _read(path, complex_names):
    try:
        return read_wrdata(path, complex_names=complex_names, scale="frequency", min_rows=1)
    except MeasureError as error:
        raise ModelError(f"transfer {Path(path).name}: {error}") from None


def _at(table, frequency):
    try:
        return point_index(table.scale, frequency)
    except MeasureError as error:
        raise ModelError(f"transfer {table.path.name}: {error}") from None


def _controls(table, half, device, index):
    first, second = CONTROLS[device]
    return np.array([table[f"{first}_{half}"][index], table[f"{second}_{half}"][index]])


def read_network(directory):
    directory = Path(directory)
    names = tuple(f"{control}_{half}" for half in HALVES for device in DEVICES for control in CONTROLS[device])
    source = _read(directory / "ac_source.txt", names + ("out",))
    spacing = {device: _read(directory / f"ac_spacing_{device}.txt", names) for device in DEVICES}
    double = {device: _read(directory / f"ac_double_{device}.txt", names) for device in DEVICES}
    inject = {device: _read(directory / f"ac_inject_{device}.txt", ("out",)) for device in DEVICES}

    signal_hz = TONES_HZ + PRODUCTS_HZ
    return Network(
        first={half: {device: {f: _controls(source, half, device, _at(source, f)) for f in signal_hz}
                      for device in DEVICES} for half in HALVES},
        output={f: source["out"][_at(source, f)] for f in signal_hz},
        spacing={half: {device: {origin: _controls(spacing[origin], half, device, _at(spacing[origin], SPACING_HZ))
                                 for origin in DEVICES} for device in DEVICES} for half in HALVES},
        double={half: {device: {origin: {f: _controls(double[origin], half, device, _at(double[origin], f))
                                         for f in DOUBLE_HZ} for origin in DEVICES} for device in DEVICES}
                for half in HALVES},
        inject={origin: {f: inject[origin]["out"][_at(inject[origin], f)] for f in PRODUCTS_HZ}
                for origin in DEVICES},
    )
