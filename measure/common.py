# Shared constants and checks

import math
import os
import resource
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0
SOURCE_OHM = 100.0
CENTER_HZ = 900e6
POINT_TOLERANCE_HZ = 1e3


class MeasureError(Exception):
    """A run whose files cannot give a trustworthy figure."""


def note(message):
    print(message, file=sys.stderr, flush=True)


def note_processor_time(tool):
    """Print the processor time of this process and of the children it waited for, for make cpu."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    note(f"cpu: {tool} {seconds:.2f} s")


def finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def signoff_dir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasureError("SIGNOFF_DIR is not set")
    directory = Path(value)
    if not directory.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {directory} is not a folder")
    return directory


def available_amplitude(power_dbm, ohm=SOURCE_OHM):
    """Peak available source voltage, half the EMF, for a tone of power_dbm."""
    watts = 10.0 ** ((power_dbm - 30.0) / 10.0)
    return math.sqrt(2.0 * ohm * watts)


def amplitude_to_dbm(amplitude, ohm=SOURCE_OHM):
    """Inverse of available_amplitude."""
    return 10.0 * math.log10(amplitude**2 / (2.0 * ohm)) + 30.0


def point_index(frequency, target_hz, tolerance_hz=POINT_TOLERANCE_HZ):
    distance = abs(frequency - target_hz)
    index = int(distance.argmin())
    if distance[index] > tolerance_hz:
        raise MeasureError(
            f"no sweep point within {tolerance_hz:g} Hz of {target_hz:g} Hz "
            f"(nearest {frequency[index]:.9g} Hz)"
        )
    return index
