# Noise figure

from pathlib import Path

import numpy as np

from measure.common import BOLTZMANN, CENTER_HZ, NOISE_KELVIN, SOURCE_OHM, finite, note, point_index
from measure.files import read_wrdata


def noise_figure_db(density, ohm=SOURCE_OHM):
    """Noise figure from the input-referred EMF noise density with a noiseless source."""
    source = 4.0 * BOLTZMANN * NOISE_KELVIN * ohm
    return 10.0 * np.log10(1.0 + np.asarray(density) ** 2 / source)


def figures(frequency, density):
    center = point_index(np.asarray(frequency, dtype=float), CENTER_HZ)
    return {"nf_db": finite("nf_db", noise_figure_db(density[center]))}


def from_directory(directory):
    table = read_wrdata(Path(directory) / "noise.txt", real_names=("inoise_spectrum",), scale="frequency")
    note(f"noise.txt: {len(table)} points from {table.scale[0]:.6g} to {table.scale[-1]:.6g} Hz")
    return figures(table.scale, table["inoise_spectrum"])
