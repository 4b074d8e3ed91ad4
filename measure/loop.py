# Servo loop gain from a double injection

import numpy as np

from measure.common import MeasureError
from measure.files import read_wrdata


def loop_gain(forward, back, current_ratio):
    """Return T = A Zl / (Zl + Zo) from one voltage and one current injection.

    The loop is cut between a driving node (forward side, the OTA output) and its
    load (back side, vg). With the voltage injected in series, Tv = -V(forward) /
    V(back). With the current injected into the back node, current_ratio is the
    share that flows into the driving node over the share that flows into the load.
    A driving node of gain A and impedance Zo into a load Zl gives
    Tv = A + Zo/Zl and current_ratio = (1 + A) Zl/Zo, hence the expression below.
    Reverse transmission through the driving node is taken as zero.
    """
    tv = -np.asarray(forward) / np.asarray(back)
    ratio = np.asarray(current_ratio)
    impedance_ratio = (1 + tv) / (1 + ratio)
    return (tv - impedance_ratio) / (1 + impedance_ratio)


def margins(frequency, gain):
    """Return the DC gain in dB, the first unity crossing in Hz and the phase margin."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below one")
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the feedback is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one in the sweep")
    upper = below[0]
    lower = upper - 1

    # Interpolate the crossing on log frequency and log magnitude
    fraction = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    crossing = np.exp(np.log(frequency[lower]) + fraction * (np.log(frequency[upper]) - np.log(frequency[lower])))
    phase = np.unwrap(np.angle(gain[: upper + 1]))
    phase_at = phase[lower] + fraction * (phase[upper] - phase[lower])
    margin = 180.0 + np.degrees(phase_at)
    return 20 * np.log10(magnitude[0]), crossing, margin


def gain_margin(frequency, gain):
    """Return the gain margin in dB at the first -180 degree phase crossing.

    A loop gain that climbs back to one after its first unity crossing fails, because
    the phase margin at the first crossing then says little. So does a sweep in which
    the phase never reaches -180 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one in the sweep")
    again = np.nonzero(magnitude[below[0] :] >= 1)[0]
    if len(again):
        index = below[0] + again[0]
        raise MeasureError(f"loop gain rises to {magnitude[index]:.3g} again at {frequency[index]:.4g} Hz")

    # Interpolate the phase crossing on log frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    past = np.nonzero(phase <= -180.0)[0]
    if len(past) == 0:
        raise MeasureError(f"phase never reaches -180 degrees below {frequency[-1]:g} Hz")
    upper = past[0]
    if upper == 0:
        raise MeasureError("phase is already -180 degrees at the lowest frequency")
    lower = upper - 1
    fraction = (phase[lower] + 180.0) / (phase[lower] - phase[upper])
    log_magnitude = np.log(magnitude[lower]) + fraction * (np.log(magnitude[upper]) - np.log(magnitude[lower]))
    return -20 * log_magnitude / np.log(10)


def read_gain(directory):
    """Frequencies and loop gain from the two injection files of a run folder."""
    voltage = read_wrdata(directory / "loop_voltage.txt", complex_names=("va", "vb"), scale="frequency", min_rows=20)
    current = read_wrdata(
        directory / "loop_current.txt", complex_names=("io", "il"), scale="frequency", min_rows=20
    )
    if len(voltage) != len(current) or np.any(voltage.scale != current.scale):
        raise MeasureError("the two injections do not share one frequency sweep")
    return voltage.scale, loop_gain(voltage["va"], voltage["vb"], current["io"] / current["il"])


def from_directory(directory):
    frequency, gain = read_gain(directory)
    dc_db, crossing, margin = margins(frequency, gain)
    return {"phase_margin_deg": margin, "crossover_khz": crossing / 1e3, "dc_gain_db": dc_db}


def with_gain_margin(directory):
    """The figures of from_directory and the gain margin, for a loop inside a block."""
    frequency, gain = read_gain(directory)
    dc_db, crossing, margin = margins(frequency, gain)
    return {
        "phase_margin_deg": margin,
        "crossover_khz": crossing / 1e3,
        "dc_gain_db": dc_db,
        "gain_margin_db": gain_margin(frequency, gain),
    }
