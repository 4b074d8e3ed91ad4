# Two tones at one level, drains and outputs

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import drains  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.files import write_wrdata  # noqa: E402

START = 100e-9
TWO_PI = 2 * np.pi
LEVEL = -20.0


def available(level_dbm):
    """Half the EMF of a 100 Ohm source, typed in from P = A^2 / (2 R)."""
    return math.sqrt(2 * 100.0 * 1e-3 * 10 ** (level_dbm / 10))


def uneven_time(seed, start=START - 1e-9, stop=START + 200.5e-9, longest=5e-12):
    generator = np.random.default_rng(seed)
    count = int(2.2 * (stop - start) / longest) + 10
    steps = generator.uniform(0.05 * longest, longest, count)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def cubic_a3(gain, iip3_dbm):
    return -gain * 4 / (3 * available(iip3_dbm) ** 2)


def expected(level_dbm, gain, iip3_dbm):
    """Tone gain, IM3 and single-level IIP3 of a cubic, compression of the tones included."""
    amplitude = available(level_dbm)
    a3 = cubic_a3(gain, iip3_dbm)
    tone = gain * amplitude + 9 / 4 * a3 * amplitude**3
    product = 3 / 4 * abs(a3) * amplitude**3
    return (
        20 * math.log10(tone / amplitude),
        20 * math.log10(product / tone),
        level_dbm + 10 * math.log10(tone / product),
    )


def write_run(directory, drain=(2.0, 4.0), out=(1.6, -0.5), level=LEVEL, columns=None):
    time = uneven_time(1)
    amplitude = available(level)
    tones = sum(amplitude * np.cos(TWO_PI * f * time + p) for f, p in ((895e6, 0.3), (905e6, -1.1)))
    signals = {}
    for (plus, minus), (gain, iip3) in ((("dp", "dn"), drain), (("outp", "outn"), out)):
        difference = gain * tones + cubic_a3(gain, iip3) * tones**3
        signals[plus] = 1.0 + difference / 2
        signals[minus] = 1.0 - difference / 2
    if columns:
        signals = {columns.get(name, name): value for name, value in signals.items()}
    write_wrdata(directory / "tones.txt", "time", time, signals)
    (directory / "level.txt").write_text(f"level {level:g}\nt0 {START:.9e}\n")


def test_each_node_reads_its_own_cubic(tmp_path):
    write_run(tmp_path)
    figures = drains.from_directory(tmp_path)
    print(figures)
    for prefix, (gain, iip3) in (("drain", (2.0, 4.0)), ("out", (1.6, -0.5))):
        gain_db, im3_dbc, iip3_read = expected(LEVEL, gain, iip3)
        assert figures[f"{prefix}_gain_db"] == pytest.approx(gain_db, abs=0.005)
        assert figures[f"{prefix}_im3_dbc"] == pytest.approx(im3_dbc, abs=0.01)
        assert figures[f"{prefix}_iip3_dbm"] == pytest.approx(iip3_read, abs=0.01)
    assert figures["level_dbm"] == LEVEL


def test_higher_level_reads_lower_im3(tmp_path):
    write_run(tmp_path, level=-15.0)
    figures = drains.from_directory(tmp_path)
    gain_db, im3_dbc, iip3_read = expected(-15.0, 1.6, -0.5)
    assert figures["out_im3_dbc"] == pytest.approx(im3_dbc, abs=0.01)
    assert figures["out_iip3_dbm"] == pytest.approx(iip3_read, abs=0.01)


def test_missing_drain_column_fails(tmp_path):
    write_run(tmp_path, columns={"dn": "dx"})
    with pytest.raises(MeasureError, match="no column dn"):
        drains.from_directory(tmp_path)


def test_missing_level_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "level.txt").write_text(f"t0 {START:.9e}\n")
    with pytest.raises(MeasureError, match="missing level"):
        drains.from_directory(tmp_path)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "tones.txt").unlink()
    with pytest.raises(MeasureError, match="tones.txt is missing"):
        drains.from_directory(tmp_path)


def test_garbled_row_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "tones.txt").read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "E+", 1)
    (tmp_path / "tones.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 2001: not a number"):
        drains.from_directory(tmp_path)
