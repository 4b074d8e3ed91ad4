# Start-up settling and tone gain

import math
from pathlib import Path

import numpy as np

from measure.common import CENTER_HZ, MeasureError, available_amplitude, finite, note
from measure.files import read_values, read_wrdata
from measure.servo import replica_drop
from measure.signal import EDGE_SECONDS, longest_step, resample, window_slice

SUPPLY_FRACTION = 0.99
SETTLE_BAND_V = 5e-3
NULL_LIMIT_V = 1e-3
FINAL_FRACTION = 0.1
TONE_DELAY_S = 200e-9
MIN_PERIODS = 20
SAMPLES_PER_PERIOD = 200

# Longest simulator step in the tone window that keeps the cubic resampling within 0.01 dB
MAX_STEP_PERIODS = 0.05


def stretch(time, values, start, stop):
    """Samples of values within [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def time_mean(times, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (times[-1] - times[0]))


def supply_time(time, vdd, vdd_final):
    """First time vdd reaches SUPPLY_FRACTION of vdd_final, interpolated."""
    threshold = SUPPLY_FRACTION * vdd_final
    above = np.flatnonzero(vdd >= threshold)
    if above.size == 0:
        raise MeasureError(f"vdd never reaches {threshold:.4f} V (99 % of {vdd_final:g} V)")
    index = int(above[0])
    if index == 0:
        return float(time[0])
    fraction = (threshold - vdd[index - 1]) / (vdd[index] - vdd[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def settle_time(time, vdd, vg, sa, sb, vdd_final, tone_start):
    """Seconds from the supply reaching 99 % until vg stays within 5 mV of its settled value."""
    time = np.asarray(time, dtype=float)
    if not time[0] < tone_start <= time[-1] + EDGE_SECONDS:
        raise MeasureError(f"t_tone {tone_start:.6g} s lies outside the run {time[0]:.6g} to {time[-1]:.6g} s")
    supplied = supply_time(time, vdd, vdd_final)
    if supplied >= tone_start:
        raise MeasureError(f"vdd reaches 99 % at {supplied:.6g} s, not before t_tone {tone_start:.6g} s")

    # Average vg over the last tenth before the tone
    final_start = tone_start - FINAL_FRACTION * (tone_start - time[0])
    final_times, final_vg = stretch(time, vg, final_start, tone_start)
    settled = time_mean(final_times, final_vg)

    # Reject a servo that has not nulled its inputs
    _, final_sa = stretch(time, sa, final_start, tone_start)
    _, final_sb = stretch(time, sb, final_start, tone_start)
    null_error = float(np.max(np.abs(final_sa - final_sb)))
    if null_error > NULL_LIMIT_V:
        raise MeasureError(
            f"|sa - sb| reaches {1e3 * null_error:.3f} mV before t_tone, over 1 mV: the servo has not settled"
        )

    # Reject a servo resting where the replicas carry no current
    _, final_vdd = stretch(time, vdd, final_start, tone_start)
    worst = int(np.argmin(final_vdd - np.maximum(final_sa, final_sb)))
    replica_drop(final_vdd[worst], final_sa[worst], final_sb[worst])

    # Find the last excursion outside the band
    times, values = stretch(time, vg, supplied, tone_start)
    error = values - settled
    outside = np.abs(error) > SETTLE_BAND_V
    if outside[-1]:
        raise MeasureError(f"vg is {1e3 * error[-1]:.2f} mV from its settled value at t_tone")
    if not outside.any():
        return 0.0, settled
    index = int(np.flatnonzero(outside)[-1])
    edge = math.copysign(SETTLE_BAND_V, error[index])
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    crossing = times[index] + fraction * (times[index + 1] - times[index])
    return float(crossing - supplied), settled


def tone_gain_db(time, output, tone_start, tone_end, power_dbm):
    """Gain of the 900 MHz tone against the available source voltage, in dB."""
    first = tone_start + TONE_DELAY_S
    periods = math.floor((tone_end - first) * CENTER_HZ + 1e-6)
    if periods < MIN_PERIODS:
        raise MeasureError(
            f"{max(periods, 0)} whole periods between t_tone + 200 ns and t_end, at least {MIN_PERIODS} needed"
        )
    start = tone_end - periods / CENTER_HZ

    # Project the resampled output on the tone
    time = np.asarray(time, dtype=float)
    span = window_slice(time, start, tone_end)
    step = longest_step(time[span], start, tone_end)
    if step > MAX_STEP_PERIODS / CENTER_HZ:
        raise MeasureError(f"time step up to {step:.3g} s in the tone window, over a twentieth of a period")
    points = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(points) / (CENTER_HZ * SAMPLES_PER_PERIOD)
    uniform = resample(time[span], np.asarray(output)[span], grid)
    amplitude = 2.0 * abs(np.mean(uniform * np.exp(-2j * np.pi * CENTER_HZ * (grid - start))))
    if amplitude <= 0:
        raise MeasureError("no 900 MHz output")
    return 20.0 * math.log10(amplitude / available_amplitude(power_dbm)), periods


def from_directory(directory):
    directory = Path(directory)
    levels = read_values(
        directory / "function_levels.txt", required=("vdd_final", "t_tone", "p_tone", "t_end")
    )
    table = read_wrdata(
        directory / "function.txt",
        real_names=("vdd", "vg", "sa", "sb", "outp", "outn"),
        scale="time",
        min_rows=4,
    )
    time = table.scale
    note(f"function.txt: {len(table)} samples to {time[-1]:.6g} s")

    settle, settled = settle_time(
        time, table["vdd"], table["vg"], table["sa"], table["sb"], levels["vdd_final"], levels["t_tone"]
    )
    note(f"vg settles to {settled:.4f} V")
    gain, periods = tone_gain_db(
        time, table["outp"] - table["outn"], levels["t_tone"], levels["t_end"], levels["p_tone"]
    )
    note(f"tone gain over {periods} periods")
    return {"settle_us": finite("settle_us", 1e6 * settle), "gain_db": finite("gain_db", gain)}
