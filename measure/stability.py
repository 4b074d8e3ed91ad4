# Two-port stability factors

import math
from pathlib import Path

import numpy as np

from measure.common import MeasureError, finite, note
from measure.files import read_wrdata

# Reference impedance of each mode, from 50 Ohm a side
MODES = {"differential": 100.0, "common": 25.0}
DRIVES = ("input", "output")
PINS = ("inp", "inn", "outp", "outn")
VOLTAGES = tuple(f"v({pin})" for pin in PINS)
CURRENTS = tuple(f"i(vprobe_{pin})" for pin in PINS)

SPAN_HZ = (10e6, 30e9)
GRID_TOLERANCE = 1e-9

# ngspice spreads its points evenly over the whole span, so dec 40 from 10 MHz to
# 30 GHz steps 0.025015 decades. A step may be 1 % wider than a 40th of a decade.
POINTS_PER_DECADE = 40
STEP_ALLOWANCE = 1.01

# Largest condition number of the incident waves of the two drives. A drive that
# was never switched, or two runs of the same drive, give a singular matrix.
WAVE_CONDITION = 1e6


def port_quantities(mode, voltages, currents):
    """Port voltages and currents, shape (2, points), of one mode from the pins.

    voltages and currents map each pin to its complex vector, currents flowing into the pin.
    """
    if mode not in MODES:
        raise MeasureError(f"unknown mode {mode}")
    pairs = (("inp", "inn"), ("outp", "outn"))
    if mode == "differential":
        port_voltage = [voltages[plus] - voltages[minus] for plus, minus in pairs]
        port_current = [(currents[plus] - currents[minus]) / 2.0 for plus, minus in pairs]
    else:
        port_voltage = [(voltages[plus] + voltages[minus]) / 2.0 for plus, minus in pairs]
        port_current = [currents[plus] + currents[minus] for plus, minus in pairs]
    return np.array(port_voltage), np.array(port_current)


def scattering(drives, reference):
    """S matrices, shape (points, 2, 2), from the ports' voltages and currents under two drives.

    drives holds (voltage, current) for each drive, each of shape (2, points). The waves
    of the two drives form the columns of A and B, and S = B A^-1 whatever the
    terminations were.
    """
    root = math.sqrt(reference)
    incident = np.stack([(voltage + reference * current) / (2.0 * root) for voltage, current in drives], axis=-1)
    reflected = np.stack([(voltage - reference * current) / (2.0 * root) for voltage, current in drives], axis=-1)
    incident = np.moveaxis(incident, 1, 0)
    reflected = np.moveaxis(reflected, 1, 0)

    # Refuse drives that do not give independent waves
    condition = np.linalg.cond(incident)
    if not np.all(np.isfinite(condition)) or np.max(condition) > WAVE_CONDITION:
        raise MeasureError(
            f"the two drives give no independent incident waves (condition number {np.max(condition):.3g})"
        )
    return reflected @ np.linalg.inv(incident)


def stability_factors(s):
    """Edwards-Sinsky mu (load side) and mu' (source side) of S matrices of shape (points, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    feedback = np.abs(s12 * s21)
    mu = (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + feedback)
    mu_prime = (1.0 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + feedback)
    return mu, mu_prime


def check_grid(name, frequency, other):
    """Check that a sweep matches the other drive's and covers the span densely enough."""
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=GRID_TOLERANCE, atol=0):
        raise MeasureError(f"{name}: the frequency grids of the two drives differ")
    low, high = SPAN_HZ
    if frequency[0] > low * (1 + GRID_TOLERANCE) or frequency[-1] < high * (1 - GRID_TOLERANCE):
        raise MeasureError(
            f"{name}: sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover {low:g} to {high:g} Hz"
        )
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must rise and be positive")
    widest = np.max(np.diff(np.log10(frequency)))
    if widest > STEP_ALLOWANCE / POINTS_PER_DECADE:
        raise MeasureError(
            f"{name}: a step of {widest:.4g} decades, wider than 1/{POINTS_PER_DECADE} decade"
        )


def lowest(frequency, values):
    index = int(np.argmin(values))
    return values[index], frequency[index]


def figures(frequency, drives_by_mode):
    """mu and mu' at their lowest and the frequency of each, for each mode.

    drives_by_mode maps each mode to the (voltages, currents) of its input and output
    drives, each a dict from pin to complex vector.
    """
    frequency = np.asarray(frequency, dtype=float)
    result = {}
    for mode, reference in MODES.items():
        drives = [port_quantities(mode, voltages, currents) for voltages, currents in drives_by_mode[mode]]
        mu, mu_prime = stability_factors(scattering(drives, reference))
        for name, values in (("mu", mu), ("mu_prime", mu_prime)):
            value, where = lowest(frequency, values)
            result[f"{name}_{mode}"] = finite(f"{name}_{mode}", value)
            result[f"{name}_{mode}_ghz"] = finite(f"{name}_{mode}_ghz", where / 1e9)
    return result


def read_drive(path):
    table = read_wrdata(path, complex_names=VOLTAGES + CURRENTS, scale="frequency", min_rows=2)
    voltages = {pin: table[name] for pin, name in zip(PINS, VOLTAGES)}
    currents = {pin: table[name] for pin, name in zip(PINS, CURRENTS)}
    note(f"{Path(path).name}: {len(table)} points from {table.scale[0]:.6g} to {table.scale[-1]:.6g} Hz")
    return table.scale, (voltages, currents)


def from_directory(directory):
    directory = Path(directory)
    frequency = None
    drives_by_mode = {}
    for mode in MODES:
        drives = []
        for drive in DRIVES:
            scale, quantities = read_drive(directory / f"{mode}_{drive}.txt")
            if frequency is None:
                frequency = scale
            check_grid(f"{mode}_{drive}.txt", scale, frequency)
            drives.append(quantities)
        drives_by_mode[mode] = drives
    return figures(frequency, drives_by_mode)
