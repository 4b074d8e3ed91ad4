# Gate settling after a mode switch

import math
from pathlib import Path

import numpy as np

from measure.common import MeasureError, finite, note
from measure.files import read_values, read_wrdata
from measure.function import stretch, time_mean
from measure.servo import NULL_LIMIT_V, replica_drop

BAND_V = 1e-3
FINAL_FRACTION = 0.1

# A trace that still moves by a fifth of the band over the final stretch has not settled
FLAT_FRACTION = 0.2


def settle_time(time, values, start, band=BAND_V):
    """Seconds from start until values stay within band of their final value, and that value.

    The final value is the mean over the last tenth of the run after start, and the
    trace must stay within a fifth of the band of it there.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    end = float(time[-1])
    if not time[0] < start < end:
        raise MeasureError(f"switch at {start:.6g} s lies outside the run {time[0]:.6g} to {end:.6g} s")

    # Average over the last tenth
    final_times, final_values = stretch(time, values, end - FINAL_FRACTION * (end - start), end)
    final = time_mean(final_times, final_values)
    drift = float(np.max(np.abs(final_values - final)))
    if drift > FLAT_FRACTION * band:
        raise MeasureError(
            f"trace moves {1e3 * drift:.3f} mV from its mean over the last tenth of the run, "
            f"over {1e3 * FLAT_FRACTION * band:.2f} mV: it has not settled"
        )

    # Find the last excursion outside the band
    times, samples = stretch(time, values, start, end)
    error = samples - final
    outside = np.abs(error) > band
    if not outside.any():
        return 0.0, final
    index = int(np.flatnonzero(outside)[-1])
    edge = math.copysign(band, error[index])
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    crossing = times[index] + fraction * (times[index + 1] - times[index])
    return float(crossing - start), final


def gate_settling(time, gp, gn, start, band=BAND_V):
    """Settling of each RF gate and of the later one, in seconds."""
    settle_p, final_p = settle_time(time, gp, start, band)
    settle_n, final_n = settle_time(time, gn, start, band)
    return {"gp": settle_p, "gn": settle_n, "gate": max(settle_p, settle_n), "final_p": final_p, "final_n": final_n}


def check_servo(time, vdd, sa, sb, start):
    """Fail unless the servo holds sa and sb together over the last tenth of the run."""
    end = float(time[-1])
    first = end - FINAL_FRACTION * (end - start)
    _, final_sa = stretch(time, sa, first, end)
    _, final_sb = stretch(time, sb, first, end)
    _, final_vdd = stretch(time, vdd, first, end)
    null_error = float(np.max(np.abs(final_sa - final_sb)))
    if null_error > NULL_LIMIT_V:
        raise MeasureError(f"|sa - sb| reaches {1e3 * null_error:.3f} mV at the end of the run, over 1 mV")
    worst = int(np.argmin(final_vdd - np.maximum(final_sa, final_sb)))
    replica_drop(final_vdd[worst], final_sa[worst], final_sb[worst])


def from_directory(directory):
    directory = Path(directory)
    levels = read_values(directory / "gate_settling_levels.txt", required=("t_switch",))
    table = read_wrdata(
        directory / "gate_settling.txt",
        real_names=("vdd", "vg", "gp", "gn", "sa", "sb"),
        scale="time",
        min_rows=100,
    )
    time = table.scale
    start = levels["t_switch"]
    note(f"gate_settling.txt: {len(table)} samples to {time[-1]:.6g} s")

    check_servo(time, table["vdd"], table["sa"], table["sb"], start)
    note("servo nulled at the end of the run")
    gates = gate_settling(time, table["gp"], table["gn"], start)
    vg_settle, vg_final = settle_time(time, table["vg"], start)
    before = np.interp(start, time, table["gp"])
    note(f"gp moves from {before:.4f} V to {gates['final_p']:.4f} V, vg settles to {vg_final:.4f} V")
    return {
        "gate_settle_us": finite("gate_settle_us", 1e6 * gates["gate"]),
        "gp_settle_us": finite("gp_settle_us", 1e6 * gates["gp"]),
        "gn_settle_us": finite("gn_settle_us", 1e6 * gates["gn"]),
        "vg_settle_us": finite("vg_settle_us", 1e6 * vg_settle),
        "gate_step_mv": finite("gate_step_mv", 1e3 * (gates["final_p"] - before)),
        "vg_final_v": vg_final,
    }
