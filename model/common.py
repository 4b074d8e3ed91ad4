# Shared constants and errors

import math

SOURCE_OHM = 100.0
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
    return 10.0 * math.log10(emf_amplitude**2 / (8.0 * ohm)) + 30.0


def emf_amplitude(power_dbm, ohm=SOURCE_OHM):
    """Inverse of available_dbm."""
    return math.sqrt(8.0 * ohm * 10.0 ** ((power_dbm - 30.0) / 10.0))
