# Match margin table tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "match_table.py"
CORNERS = ("tt", "ss_hot", "ff_cold")
LOADS = (0.0, 1e-13, 2e-13)


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60
    )


def line(bench, corner, load, s11):
    return f"{bench} {corner} added_gate_load={load:g}: gain_db=16.0, s11_db={s11}, zin_re_ohm=90.1"


def write_log(path, values, extra=()):
    """values: {(bench, corner, load): S11}."""
    lines = ["row s11_gain_mode, met on the schematic: -9 dB (at most -7) at ss_hot"]
    lines += [line(bench, corner, load, s11) for (bench, corner, load), s11 in values.items()]
    path.write_text("\n".join(lines + list(extra)) + "\n")


def sweep(gain, linear):
    """S11 of each bench, corner and load from two functions of (corner index, load in pF)."""
    values = {}
    for index, corner in enumerate(CORNERS):
        for load in LOADS:
            values[("ac_gain", corner, load)] = gain(index, load * 1e12)
            values[("ac_linear", corner, load)] = linear(index, load * 1e12)
    return values


def table(path, *extra):
    return run("--corners", ",".join(CORNERS), "--loads", ",".join(f"{load:g}" for load in LOADS), *extra, path)


def test_worst_corner_and_interpolated_tolerance(tmp_path):
    # Gain mode worst at ss_hot (-10 + 5 c), linearity mode at ff_cold (-9 + 15 c)
    values = sweep(lambda i, c: [-14.0, -10.0, -12.0][i] + 5 * c, lambda i, c: [-14.0, -12.0, -9.0][i] + 15 * c)
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "gain 0 -10.00 ss_hot" in lines
    assert "gain 0.2 -9.00 ss_hot" in lines
    assert "linearity 0.1 -7.50 ff_cold" in lines
    assert "linearity mode: worst S11 reaches -7 dB at 0.13 pF on each gate, interpolated between 0.1 and 0.2 pF" in lines
    assert "gain mode: no crossing of -7 dB, still under -7 dB at 0.2 pF" in lines


@pytest.mark.parametrize("order", [(-8.0, -11.0), (-11.0, -8.0)])
def test_worst_is_the_largest_in_either_order(tmp_path, order):
    first, second = order
    values = sweep(lambda i, c: [first, second, -20.0][i] + 20 * c, lambda i, c: -20.0)
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode == 0, result.stderr
    corner = "tt" if first > second else "ss_hot"
    assert f"gain 0 -8.00 {corner}" in result.stdout.splitlines()
    assert "gain mode: worst S11 reaches -7 dB at 0.05 pF on each gate, interpolated between 0 and 0.1 pF" in result.stdout


def test_match_already_over_the_limit_says_so(tmp_path):
    write_log(tmp_path / "log.txt", sweep(lambda i, c: -6.5 + c, lambda i, c: -12.0))
    result = table(tmp_path / "log.txt")
    assert result.returncode == 0, result.stderr
    assert "gain mode: no crossing of -7 dB, over -7 dB with nothing added" in result.stdout


def test_missing_run_fails(tmp_path):
    values = sweep(lambda i, c: -12.0, lambda i, c: -12.0)
    del values[("ac_linear", "ss_hot", 1e-13)]
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode != 0
    assert "no run of ac_linear at ss_hot with 1e-13 F" in result.stderr


def test_run_without_figures_fails(tmp_path):
    values = sweep(lambda i, c: -12.0, lambda i, c: -12.0)
    del values[("ac_gain", "tt", 2e-13)]
    write_log(tmp_path / "log.txt", values, extra=["ac_gain tt added_gate_load=2e-13: the run failed: see run.log"])
    result = table(tmp_path / "log.txt")
    assert result.returncode != 0
    assert "ac_gain at tt with 2e-13 F: no S11 figure" in result.stderr


def test_garbled_figure_fails(tmp_path):
    values = sweep(lambda i, c: -12.0, lambda i, c: -12.0)
    values[("ac_gain", "ff_cold", 1e-13)] = "-1x.2"
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode != 0
    assert "no S11 figure" in result.stderr


def test_repeated_run_fails(tmp_path):
    values = sweep(lambda i, c: -12.0, lambda i, c: -12.0)
    write_log(tmp_path / "log.txt", values, extra=[line("ac_gain", "tt", 0.0, -15.0)])
    result = table(tmp_path / "log.txt")
    assert result.returncode != 0
    assert "appears twice" in result.stderr


def test_missing_log_fails(tmp_path):
    result = table(tmp_path / "log.txt")
    assert result.returncode != 0
    assert "is missing" in result.stderr
