# Shared constants and errors

import math

from measure.common import SOURCE_OHM, amplitude_to_dbm, available_amplitude

TONES_HZ = (895e6, 905e6)
PRODUCTS_HZ = (885e6, 915e6)
SPACING_HZ = 10e6
DOUBLE_HZ = (1790e6, 1810e6)
TONE_DBM = -30.0


class ModelError(Exception):
    """Input that cannot give a trustworthy prediction."""


def decibels(ratio):
    if not ratio > 0:
        raise ModelError(f"a level of {ratio!r} has no decibel value")
    return 20.0 * math.log10(ratio)


def available_dbm(emf_amplitude, ohm=SOURCE_OHM):
    """Available power of a source of peak EMF emf_amplitude into a matched load."""
    return amplitude_to_dbm(emf_amplitude / 2.0, ohm)


def emf_amplitude(power_dbm, ohm=SOURCE_OHM):
    """Inverse of available_dbm."""
    return 2.0 * available_amplitude(power_dbm, ohm)
