# Start-up settling and tone gain tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import function  # noqa: E402
from measure.common import MeasureError, available_amplitude  # noqa: E402
from measure.files import write_wrdata  # noqa: E402

VDD = 1.8
RAMP_START = 0.5e-6
RAMP_LENGTH = 2e-6
SUPPLIED = RAMP_START + 0.99 * RAMP_LENGTH
TONE = 40e-6
TONE_END = TONE + 240e-9
POWER_DBM = -40.0
OMEGA = 2 * np.pi * 900e6


def run_time(seed, stop=TONE_END):
    """Uneven steps up to 20 ns before the tone and up to 5 ps during it."""
    generator = np.random.default_rng(seed)
    slow = np.cumsum(generator.uniform(1e-9, 20e-9, int(TONE / 10e-9) + 100))
    slow = np.concatenate(([0.0], slow[slow < TONE]))
    fast = TONE + np.cumsum(generator.uniform(0.5e-12, 5e-12, int((stop - TONE) / 2.5e-12) + 100))
    fast = fast[fast < stop]
    return np.concatenate((slow, [TONE], fast, [stop]))


def steady(time, value=0.9):
    return np.full(time.size, value)


def supply(time):
    return VDD * np.clip((time - RAMP_START) / RAMP_LENGTH, 0.0, 1.0)


def first_order(time, start_v, final_v, tau):
    """vg holding start_v until the supply is up, then settling with time constant tau."""
    elapsed = np.clip(time - SUPPLIED, 0.0, None)
    return final_v + (start_v - final_v) * np.exp(-elapsed / tau)


def tone_output(time, gain_linear, phase=0.7):
    """outp - outn: a burst that dies out before t_tone + 200 ns, then the steady tone."""
    amplitude = gain_linear * available_amplitude(POWER_DBM)
    after = np.clip(time - TONE, 0.0, None)
    steady = amplitude * np.cos(OMEGA * after + phase)
    burst = 10 * amplitude * np.exp(-after / 5e-9) * np.sin(OMEGA * 1.3 * after) * (time >= TONE)
    harmonics = 0.2 * amplitude * np.cos(2 * OMEGA * after) + 0.1 * amplitude * np.cos(3 * OMEGA * after + 1)
    return (steady + burst + harmonics + 0.05) * (time >= TONE)


def write_folder(directory, time, vg, output, sa=None, sb=None, levels=None):
    sa = steady(time) if sa is None else sa
    sb = sa + 2e-4 if sb is None else sb
    write_wrdata(
        directory / "function.txt",
        "time",
        time,
        {"vdd": supply(time), "vg": vg, "sa": sa, "sb": sb, "outp": 0.8 + output / 2, "outn": 0.8 - output / 2},
    )
    levels = levels or {"vdd_final": VDD, "t_tone": TONE, "p_tone": POWER_DBM, "t_end": TONE_END}
    (directory / "function_levels.txt").write_text("".join(f"{name} {value:.9e}\n" for name, value in levels.items()))


def brute_force_settle(vg_of_time, settled):
    """Settling time found by scanning a 0.1 ns grid from the supply to the tone."""
    grid = np.arange(SUPPLIED, TONE, 0.1e-9)
    outside = np.abs(vg_of_time(grid) - settled) > 5e-3
    return (grid[np.flatnonzero(outside)[-1]] - SUPPLIED) if outside.any() else 0.0


def test_supply_time_is_interpolated():
    time = np.linspace(0, 4e-6, 41)
    assert function.supply_time(time, supply(time), VDD) == pytest.approx(SUPPLIED, rel=1e-9)


@pytest.mark.parametrize("start_v, final_v", [(0.4, 0.8), (1.2, 0.8)])
def test_first_order_settling_reads_tau_times_log(start_v, final_v):
    time = run_time(1)
    tau = 1e-6
    vg = first_order(time, start_v, final_v, tau)
    settle, settled = function.settle_time(time, supply(time), vg, steady(time), steady(time), VDD, TONE)
    assert settled == pytest.approx(final_v, abs=1e-9)
    assert settle == pytest.approx(tau * math.log(abs(start_v - final_v) / 5e-3), abs=5e-9)


def test_ringing_counts_the_last_excursion():
    time = run_time(2)

    def vg_of_time(t):
        elapsed = np.clip(t - SUPPLIED, 0.0, None)
        return 0.8 + 0.3 * np.exp(-elapsed / 2e-6) * np.cos(2 * np.pi * elapsed / 1.5e-6)

    settle, _ = function.settle_time(time, supply(time), vg_of_time(time), steady(time), steady(time), VDD, TONE)
    expected = brute_force_settle(vg_of_time, 0.8)
    assert expected > 5e-6
    assert settle == pytest.approx(expected, abs=20e-9)


def test_settled_value_is_the_mean_of_the_last_tenth():
    time = run_time(3)
    vg = 0.8 + 2e-3 * (time > 0.9 * TONE) + 0.1 * (time < 10e-6)
    _, settled = function.settle_time(time, supply(time), vg, steady(time), steady(time), VDD, TONE)
    assert settled == pytest.approx(0.802, abs=1e-5)


def test_already_settled_reads_zero():
    time = run_time(4)
    settle, _ = function.settle_time(time, supply(time), steady(time, 0.8), steady(time), steady(time), VDD, TONE)
    assert settle == 0.0


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_stalled_servo_fails(offset):
    time = run_time(5)
    vg = first_order(time, 0.4, 0.8, 1e-6)
    with pytest.raises(MeasureError, match="servo has not settled"):
        function.settle_time(time, supply(time), vg, steady(time), steady(time, 0.9 + offset), VDD, TONE)


def test_null_error_before_the_last_tenth_is_allowed():
    time = run_time(6)
    vg = first_order(time, 0.4, 0.8, 1e-6)
    sb = 0.9 + 0.1 * (time < 0.5 * TONE)
    function.settle_time(time, supply(time), vg, steady(time), sb, VDD, TONE)


@pytest.mark.parametrize("starved", ["sa", "sb"])
def test_starved_replicas_fail_in_either_order(starved):
    time = run_time(11)
    vg = first_order(time, 0.4, 0.8, 1e-6)
    rails = {"sa": steady(time, VDD - 0.030), "sb": steady(time, VDD - 0.0302)}
    if starved == "sb":
        rails = {"sa": rails["sb"], "sb": rails["sa"]}
    with pytest.raises(MeasureError, match="replica sums starved"):
        function.settle_time(time, supply(time), vg, rails["sa"], rails["sb"], VDD, TONE)


def test_replicas_starved_only_before_the_last_tenth_pass():
    time = run_time(12)
    vg = first_order(time, 0.4, 0.8, 1e-6)
    sa = np.where(time < 0.5 * TONE, supply(time), 0.9)
    function.settle_time(time, supply(time), vg, sa, sa + 2e-4, VDD, TONE)


def test_drifting_gate_fails():
    time = run_time(7)
    vg = 0.4 + 0.01 * time / 1e-6
    with pytest.raises(MeasureError, match="from its settled value at t_tone"):
        function.settle_time(time, supply(time), vg, steady(time), steady(time), VDD, TONE)


def test_supply_short_of_its_final_value_fails():
    time = run_time(8)
    with pytest.raises(MeasureError, match="never reaches"):
        function.settle_time(time, 0.98 * supply(time), steady(time, 0.8), steady(time), steady(time), VDD, TONE)


@pytest.mark.parametrize("gain_db", [-3.0, 12.0])
def test_tone_gain_against_the_available_voltage(gain_db):
    time = run_time(9)
    output = tone_output(time, 10 ** (gain_db / 20))
    gain, periods = function.tone_gain_db(time, output, TONE, TONE_END, POWER_DBM)
    assert periods == math.floor(40e-9 * 900e6)
    assert gain == pytest.approx(gain_db, abs=0.01)


def test_fewer_than_20_periods_fails():
    time = run_time(10)
    with pytest.raises(MeasureError, match="at least 20 needed"):
        function.tone_gain_db(time, tone_output(time, 2.0), TONE, TONE + 220e-9, POWER_DBM)


def test_tone_window_past_the_run_fails():
    time = run_time(11)
    with pytest.raises(MeasureError, match="does not fit"):
        function.tone_gain_db(time, tone_output(time, 2.0), TONE, TONE_END + 10e-9, POWER_DBM)


def test_reads_the_run_folder(tmp_path):
    time = run_time(12)
    write_folder(tmp_path, time, first_order(time, 0.4, 0.8, 1e-6), tone_output(time, 4.0))
    figures = function.from_directory(tmp_path)
    assert figures["settle_us"] == pytest.approx(math.log(0.4 / 5e-3), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_missing_levels_fail(tmp_path):
    time = run_time(13)
    write_folder(tmp_path, time, first_order(time, 0.4, 0.8, 1e-6), tone_output(time, 4.0))
    (tmp_path / "function_levels.txt").unlink()
    with pytest.raises(MeasureError, match="function_levels.txt is missing"):
        function.from_directory(tmp_path)


def test_missing_column_fails(tmp_path):
    time = run_time(14)
    write_folder(tmp_path, time, first_order(time, 0.4, 0.8, 1e-6), tone_output(time, 4.0))
    text = (tmp_path / "function.txt").read_text().replace(" sb ", " sx ", 1)
    (tmp_path / "function.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column sb"):
        function.from_directory(tmp_path)


def test_tone_after_the_run_fails(tmp_path):
    time = run_time(15)
    levels = {"vdd_final": VDD, "t_tone": TONE_END + 1e-6, "p_tone": POWER_DBM, "t_end": TONE_END + 2e-6}
    write_folder(tmp_path, time, first_order(time, 0.4, 0.8, 1e-6), tone_output(time, 4.0), levels=levels)
    with pytest.raises(MeasureError, match="outside the run"):
        function.from_directory(tmp_path)


def test_coarse_steps_in_the_tone_window_fail():
    time = np.concatenate((np.arange(0, TONE, 10e-9), np.arange(TONE, TONE_END, 80e-12), [TONE_END]))
    with pytest.raises(MeasureError, match="over a twentieth of a period"):
        function.tone_gain_db(time, tone_output(time, 2.0), TONE, TONE_END, POWER_DBM)


@pytest.mark.parametrize("step", [20e-12, 55e-12])
def test_steps_up_to_a_twentieth_of_a_period_read_within_0_01_db(step):
    time = np.concatenate((np.arange(0, TONE, 10e-9), np.arange(TONE, TONE_END, step), [TONE_END]))
    gain, _ = function.tone_gain_db(time, tone_output(time, 2.0), TONE, TONE_END, POWER_DBM)
    assert gain == pytest.approx(20 * math.log10(2.0), abs=0.01)
