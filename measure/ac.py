# Gain, input match and impedance

from pathlib import Path

import numpy as np

from measure.common import CENTER_HZ, POINT_TOLERANCE_HZ, SOURCE_OHM, MeasureError, finite, note, point_index
from measure.files import read_wrdata

BAND_HZ = (860e6, 960e6)


def reflection_db(impedance, reference=SOURCE_OHM):
    with np.errstate(divide="ignore", invalid="ignore"):
        gamma = (impedance - reference) / (impedance + reference)
        return 20.0 * np.log10(np.abs(gamma))


def figures(frequency, vout, vemf, vin, iin):
    frequency = np.asarray(frequency, dtype=float)
    center = point_index(frequency, CENTER_HZ)

    # Check that the sweep covers the band
    low, high = BAND_HZ
    if frequency[0] > low + POINT_TOLERANCE_HZ or frequency[-1] < high - POINT_TOLERANCE_HZ:
        raise MeasureError(
            f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover {low:g} to {high:g} Hz"
        )
    band = (frequency >= low - POINT_TOLERANCE_HZ) & (frequency <= high + POINT_TOLERANCE_HZ)

    with np.errstate(divide="ignore", invalid="ignore"):
        impedance = np.asarray(vin) / np.asarray(iin)
        gain = np.abs(vout[center] / (vemf[center] / 2.0))
        gain_db = 20.0 * np.log10(gain)
    return {
        "gain_db": finite("gain_db", gain_db),
        "s11_db": finite("s11_db", np.max(reflection_db(impedance[band]))),
        "zin_re_ohm": finite("zin_re_ohm", impedance[center].real),
        "zin_im_ohm": finite("zin_im_ohm", impedance[center].imag),
    }


def from_directory(directory):
    table = read_wrdata(
        Path(directory) / "ac.txt",
        complex_names=("vout", "vemf", "vin", "iin"),
        scale="frequency",
    )
    note(f"ac.txt: {len(table)} points from {table.scale[0]:.6g} to {table.scale[-1]:.6g} Hz")
    return figures(table.scale, table["vout"], table["vemf"], table["vin"], table["iin"])
