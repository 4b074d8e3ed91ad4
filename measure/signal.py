# Waveform resampling and tone lines

import numpy as np

from measure.common import MeasureError

# Tolerance on a window's ends, below the 10 fs that wrdata's nine digits resolve at 1 us
EDGE_SECONDS = 1e-13


def _thin(time, values):
    # Drop samples that crowd the one kept before them. A four-point stencil on two
    # samples a few femtoseconds apart turns the rounding of the printed values into a
    # large error.
    step = np.diff(time)
    positive = step[step > 0]
    if positive.size == 0:
        raise MeasureError("the scale does not advance")
    spacing = 0.2 * float(np.median(positive))
    keep = np.zeros(time.size, dtype=bool)
    last = -np.inf
    for index, moment in enumerate(time):
        if moment - last >= spacing:
            keep[index] = True
            last = moment

    # Keep the final sample so that the window end stays covered
    if not keep[-1]:
        keep[np.flatnonzero(keep)[-1]] = False
        keep[-1] = True
    return time[keep], values[keep]


def resample(time, values, grid):
    """Interpolate values(time) onto grid with a cubic through the four nearest samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    grid = np.asarray(grid, dtype=float)
    time, values = _thin(time, values)
    if time.size < 4:
        raise MeasureError(f"{time.size} distinct samples, at least 4 needed")
    if grid[0] < time[0] - EDGE_SECONDS or grid[-1] > time[-1] + EDGE_SECONDS:
        raise MeasureError(
            f"window {grid[0]:.6g} to {grid[-1]:.6g} s outside the data {time[0]:.6g} to {time[-1]:.6g} s"
        )

    # Centre the stencil on the interval holding each point
    interval = np.searchsorted(time, grid, side="right") - 1
    first = np.clip(interval - 1, 0, time.size - 4)
    nodes = first[:, None] + np.arange(4)
    node_time = time[nodes] - grid[:, None]
    node_value = values[nodes]

    # Sum the Lagrange terms at the offset zero
    result = np.zeros(grid.size)
    for j in range(4):
        weight = np.ones(grid.size)
        for m in range(4):
            if m != j:
                weight *= -node_time[:, m] / (node_time[:, j] - node_time[:, m])
        result += weight * node_value[:, j]
    return result


def window_slice(time, start, stop, margin=4):
    """Index range covering [start, stop] with a few samples either side."""
    if start < time[0] - EDGE_SECONDS or stop > time[-1] + EDGE_SECONDS:
        raise MeasureError(
            f"window {start:.9g} to {stop:.9g} s does not fit the run {time[0]:.9g} to {time[-1]:.9g} s"
        )
    low = max(int(np.searchsorted(time, start, side="left")) - margin, 0)
    high = min(int(np.searchsorted(time, stop, side="right")) + margin, time.size)
    return slice(low, high)


def longest_step(time, start, stop):
    inside = time[(time >= start) & (time <= stop)]
    return float(np.diff(inside).max()) if inside.size > 1 else float("inf")


def line_amplitudes(time, values, start, window, frequencies, points, max_step=None):
    """Peak amplitude of each frequency from an unwindowed FFT of [start, start + window).

    Each frequency must fall on a bin, a whole number of cycles in the window. With
    max_step given, a simulator step longer than that within the window fails.
    """
    time = np.asarray(time, dtype=float)
    span = window_slice(time, start, start + window)
    if max_step is not None:
        step = longest_step(time[span], start, start + window)
        if step > max_step:
            raise MeasureError(f"time step up to {step:.3g} s in the window, over {max_step:.3g} s")
    grid = start + np.arange(points) * (window / points)
    uniform = resample(time[span], np.asarray(values)[span], grid)
    spectrum = np.fft.rfft(uniform) / points

    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * window
        bin_index = int(round(cycles))
        if abs(cycles - bin_index) > 1e-6 or not 0 < bin_index < points // 2:
            raise MeasureError(f"{frequency:g} Hz is not a bin of a {window:g} s window")
        amplitudes.append(2.0 * abs(spectrum[bin_index]))
    return np.array(amplitudes)
