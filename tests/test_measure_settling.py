# Gate settling tests

import math

import numpy as np
import pytest

from measure import settling
from measure.common import MeasureError
from measure.files import write_wrdata

SWITCH = 5e-6
STOP = 400e-6
TIME = np.concatenate((np.arange(0, SWITCH, 50e-9), [SWITCH], np.arange(SWITCH + 20e-9, STOP, 50e-9), [STOP]))


def exponential(time, step, tau, final=0.81):
    """final + step, moving to final with time constant tau from the switch on."""
    elapsed = np.clip(time - SWITCH, 0.0, None)
    return final + step * np.exp(-elapsed / tau)


def write_folder(directory, gp, gn, vg=None, sa=None, sb=None, levels="t_switch 5e-6\n"):
    flat = np.full(TIME.size, 1.5)
    columns = {
        "vdd": np.full(TIME.size, 1.8),
        "vg": exponential(TIME, -0.05, 1e-6) if vg is None else vg,
        "gp": gp,
        "gn": gn,
        "sa": flat if sa is None else sa,
        "sb": flat if sb is None else sb,
    }
    write_wrdata(directory / "gate_settling.txt", "time", TIME, columns)
    (directory / "gate_settling_levels.txt").write_text(levels)


def test_exponential_settles_at_closed_form():
    print("a 58 mV exponential of 33 us must take tau ln(58) to reach 1 mV")
    for step in (0.058, -0.058):
        settle, final = settling.settle_time(TIME, exponential(TIME, step, 33e-6), SWITCH)
        assert settle == pytest.approx(33e-6 * math.log(58), abs=0.05e-6)
        assert final == pytest.approx(0.81, abs=1e-6)


def test_last_excursion_counts():
    print("a ringing trace settles at its last exit from the band, not its first entry")
    elapsed = np.clip(TIME - SWITCH, 0.0, None)
    ringing = 0.81 + 0.02 * np.exp(-elapsed / 20e-6) * np.cos(2 * np.pi * elapsed / 10e-6)
    dense = np.linspace(SWITCH, STOP, 4000001)
    dense_error = 0.02 * np.exp(-(dense - SWITCH) / 20e-6) * np.cos(2 * np.pi * (dense - SWITCH) / 10e-6)
    expected = dense[np.flatnonzero(np.abs(dense_error) > 1e-3)[-1]] - SWITCH
    settle, _ = settling.settle_time(TIME, ringing, SWITCH)
    assert settle == pytest.approx(expected, abs=0.05e-6)
    assert settle > 40e-6


def test_trace_inside_band_settles_at_once():
    print("a trace that never leaves the band reads zero")
    settle, _ = settling.settle_time(TIME, exponential(TIME, 0.5e-3, 10e-6), SWITCH)
    assert settle == 0.0


def test_unsettled_trace_fails():
    print("a trace that is still moving at the end of the run must fail")
    with pytest.raises(MeasureError, match="not settled"):
        settling.settle_time(TIME, exponential(TIME, 0.058, 300e-6), SWITCH)
    with pytest.raises(MeasureError, match="not settled"):
        settling.settle_time(TIME, 0.81 + 20.0 * (TIME - SWITCH).clip(0), SWITCH)


def test_switch_outside_run_fails():
    print("a switch time outside the run must fail")
    with pytest.raises(MeasureError):
        settling.settle_time(TIME, exponential(TIME, 0.058, 33e-6), STOP + 1e-6)


def test_later_gate_reported_in_both_orders():
    print("unequal gates: the later one is reported, whichever it is")
    fast = exponential(TIME, 0.058, 20e-6)
    slow = exponential(TIME, 0.058, 30e-6)
    for gp, gn, tau_p, tau_n in ((fast, slow, 20e-6, 30e-6), (slow, fast, 30e-6, 20e-6)):
        result = settling.gate_settling(TIME, gp, gn, SWITCH)
        assert result["gp"] == pytest.approx(tau_p * math.log(58), abs=0.05e-6)
        assert result["gn"] == pytest.approx(tau_n * math.log(58), abs=0.05e-6)
        assert result["gate"] == pytest.approx(30e-6 * math.log(58), abs=0.05e-6)


def test_figures_from_directory(tmp_path):
    print("figures from deck files")
    write_folder(tmp_path, exponential(TIME, 0.058, 30e-6), exponential(TIME, 0.058, 33e-6))
    figures = settling.from_directory(tmp_path)
    assert figures["gate_settle_us"] == pytest.approx(33 * math.log(58), abs=0.05)
    assert figures["gp_settle_us"] == pytest.approx(30 * math.log(58), abs=0.05)
    assert figures["vg_settle_us"] == pytest.approx(math.log(50), abs=0.05)
    assert figures["gate_step_mv"] == pytest.approx(-58, abs=0.01)
    assert figures["vg_final_v"] == pytest.approx(0.81, abs=1e-6)


def test_servo_off_null_fails(tmp_path):
    print("sa and sb apart at the end of the run must fail")
    gate = exponential(TIME, 0.058, 30e-6)
    write_folder(tmp_path, gate, gate, sb=np.full(TIME.size, 1.502))
    with pytest.raises(MeasureError, match="sa - sb"):
        settling.from_directory(tmp_path)


def test_missing_or_garbled_files_fail(tmp_path):
    print("a missing level file and a garbled row must fail")
    gate = exponential(TIME, 0.058, 30e-6)
    write_folder(tmp_path, gate, gate)
    (tmp_path / "gate_settling_levels.txt").unlink()
    with pytest.raises(MeasureError):
        settling.from_directory(tmp_path)

    write_folder(tmp_path, gate, gate)
    path = tmp_path / "gate_settling.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        settling.from_directory(tmp_path)

    write_folder(tmp_path, gate, gate, levels="t_switch five\n")
    with pytest.raises(MeasureError):
        settling.from_directory(tmp_path)
