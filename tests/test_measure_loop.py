# Loop gain and margin tests

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop
from measure.common import MeasureError
from measure.files import write_wrdata

FREQUENCY = np.logspace(2, 9, 141)


def two_pole(frequency, dc_gain=1000.0, first_hz=1e3, second_hz=1e6):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def injections(gain, driver_ohm, load):
    """Node voltages and current ratio that a driver of gain A and Zo gives into a load Zl."""
    back = np.ones_like(gain)
    forward = -(gain + driver_ohm / load) * back
    ratio = (1 + gain) * load / driver_ohm
    return forward, back, ratio


def write_runs(directory, frequency, forward, back, ratio):
    into_driver = ratio / (1 + ratio)
    write_wrdata(directory / "loop_voltage.txt", "frequency", frequency, {"va": forward, "vb": back})
    write_wrdata(
        directory / "loop_current.txt", "frequency", frequency, {"io": into_driver, "il": 1 - into_driver}
    )


def test_recovers_loaded_gain():
    print("loaded two-pole driver against its closed form")
    gain = two_pole(FREQUENCY)
    load = 1 / (1 / 10e3 + 2j * np.pi * FREQUENCY * 1e-12)
    forward, back, ratio = injections(gain, 1e3, load)
    measured = loop.loop_gain(forward, back, ratio)
    expected = gain * load / (load + 1e3)
    assert np.allclose(measured, expected, rtol=1e-9)


def test_margin_of_known_loop():
    print("phase margin of a two-pole loop against a dense evaluation")
    gain = two_pole(FREQUENCY)
    dc_db, crossing, margin = loop.margins(FREQUENCY, gain)
    dense = np.logspace(2, 9, 200001)
    magnitude = np.abs(two_pole(dense))
    index = np.argmax(magnitude < 1)
    expected_margin = 180 + np.degrees(np.angle(two_pole(dense[index])))
    assert dc_db == pytest.approx(20 * np.log10(abs(gain[0])), abs=1e-6)
    assert dc_db == pytest.approx(60.0, abs=0.1)
    assert crossing == pytest.approx(dense[index], rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 45 < margin < 60


def test_third_pole_lowers_margin():
    print("a third pole must cost phase margin")
    gain = two_pole(FREQUENCY)
    slower = gain / (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * 2e6))
    assert loop.margins(FREQUENCY, slower)[2] < loop.margins(FREQUENCY, gain)[2] - 10


def test_positive_feedback_fails():
    print("an inverted loop must fail")
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, -two_pole(FREQUENCY))


def test_no_crossing_fails():
    print("a loop that never crosses unity must fail")
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY[:20], two_pole(FREQUENCY[:20]))


def test_from_directory(tmp_path):
    print("figures from deck files")
    gain = two_pole(FREQUENCY)
    load = 1 / (1 / 10e3 + 2j * np.pi * FREQUENCY * 1e-12)
    write_runs(tmp_path, FREQUENCY, *injections(gain, 1e3, load))
    figures = loop.from_directory(tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(abs(gain[0] * load[0] / (load[0] + 1e3))), abs=1e-6)
    assert 40 < figures["phase_margin_deg"] < 70
    assert 500 < figures["crossover_khz"] < 1500


def test_missing_run_fails(tmp_path):
    print("a missing current injection must fail")
    gain = two_pole(FREQUENCY)
    write_runs(tmp_path, FREQUENCY, *injections(gain, 1e3, 1e4 + 0 * FREQUENCY))
    (tmp_path / "loop_current.txt").unlink()
    with pytest.raises(MeasureError):
        loop.from_directory(tmp_path)


def test_garbled_run_fails(tmp_path):
    print("a garbled row must fail")
    gain = two_pole(FREQUENCY)
    write_runs(tmp_path, FREQUENCY, *injections(gain, 1e3, 1e4 + 0 * FREQUENCY))
    path = tmp_path / "loop_voltage.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        loop.from_directory(tmp_path)


def three_pole(frequency):
    return two_pole(frequency) / (1 + 2j * np.pi * frequency / (2 * np.pi * 5e6))


def test_gain_margin_of_known_loop():
    print("gain margin of a three-pole loop against a root of its phase")
    def phase_past(frequency):
        return np.degrees(np.arctan(frequency / 1e3) + np.arctan(frequency / 1e6) + np.arctan(frequency / 5e6)) - 180

    crossing = brentq(phase_past, 1e6, 1e8)
    expected = -20 * np.log10(abs(three_pole(np.array([crossing]))[0]))
    assert loop.gain_margin(FREQUENCY, three_pole(FREQUENCY)) == pytest.approx(expected, abs=0.05)
    assert 10 < expected < 20


def test_gain_margin_falls_with_gain():
    print("twice the loop gain must cost 6 dB of gain margin")
    margin = loop.gain_margin(FREQUENCY, three_pole(FREQUENCY))
    assert loop.gain_margin(FREQUENCY, 2 * three_pole(FREQUENCY)) == pytest.approx(margin - 20 * np.log10(2), abs=0.01)


def test_second_crossing_fails():
    print("a loop gain that climbs back over one must fail")
    bump = 5 / (1 + 4j * (FREQUENCY / 50e6 - 50e6 / FREQUENCY))
    with pytest.raises(MeasureError, match="again"):
        loop.gain_margin(FREQUENCY, three_pole(FREQUENCY) + bump)


def test_phase_short_of_180_fails():
    print("a loop whose phase never reaches -180 degrees must fail")
    with pytest.raises(MeasureError, match="never reaches"):
        loop.gain_margin(FREQUENCY, two_pole(FREQUENCY))


def test_gain_margin_from_directory(tmp_path):
    print("figures with the gain margin from deck files")
    gain = three_pole(FREQUENCY)
    write_runs(tmp_path, FREQUENCY, *injections(gain, 1.0, 1e9 + 0 * FREQUENCY))
    figures = loop.with_gain_margin(tmp_path)
    assert figures["gain_margin_db"] == pytest.approx(loop.gain_margin(FREQUENCY, gain), abs=0.01)
    assert set(figures) == {"phase_margin_deg", "crossover_khz", "dc_gain_db", "gain_margin_db"}
    assert figures["phase_margin_deg"] == pytest.approx(loop.margins(FREQUENCY, gain)[2], abs=0.01)
