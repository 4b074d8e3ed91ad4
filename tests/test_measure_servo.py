# Servo operating point check tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import servo  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.files import write_wrdata  # noqa: E402
from measure.runlog import check_log, operating_point_faults  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

RECOVERED = """\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def write_operating_point(directory, vg=0.55, vg_mirror=0.7, sa=0.9, sb=0.9004, vdd=1.8, log="op_clean.log"):
    write_wrdata(
        directory / "servo_op.txt",
        "v(net1)",
        [1.8],
        {"vg": [vg], "vg_mirror": [vg_mirror], "sa": [sa], "sb": [sb], "vdd": [vdd]},
    )
    shutil.copy(CASES / log, directory / "run.log")


def test_good_operating_point_passes(tmp_path):
    write_operating_point(tmp_path)
    figures = servo.check(tmp_path)
    assert figures["vg_v"] == pytest.approx(0.55)
    assert figures["null_error_mv"] == pytest.approx(0.4, abs=1e-6)


def test_null_error_sign_is_sb_minus_sa():
    assert servo.figures(0.6, 0.7, 0.9005, 0.9, 1.8)["null_error_mv"] == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("vg", [0.7, 0.4 + 1e-9])
def test_gate_at_the_range_ends_passes(vg):
    servo.figures(vg, 0.7, 0.9, 0.9, 1.8)


@pytest.mark.parametrize("vg", [0.7 + 1e-4, 0.4 - 1e-4, 1.8, 0.0])
def test_gate_outside_the_range_fails(vg):
    with pytest.raises(MeasureError, match="outside"):
        servo.figures(vg, 0.7, 0.9, 0.9, 1.8)


@pytest.mark.parametrize("sb", [0.9011, 0.8989])
def test_null_error_over_1_mv_fails(sb):
    with pytest.raises(MeasureError, match="over 1 mV"):
        servo.figures(0.6, 0.7, 0.9, sb, 1.8)


def test_replica_drop_is_the_smaller_drop():
    figures = servo.figures(0.6, 0.7, 1.5, 1.5004, 1.8)
    assert figures["replica_drop_mv"] == pytest.approx(299.6, abs=1e-6)


@pytest.mark.parametrize("sa, sb", [(1.7605, 1.7600), (1.7600, 1.7605), (1.7995, 1.7999)])
def test_starved_replicas_fail_in_either_order(sa, sb):
    with pytest.raises(MeasureError, match="replica sums starved"):
        servo.figures(0.6, 0.7, sa, sb, 1.8)


@pytest.mark.parametrize("sa, sb", [(1.7495, 1.7490), (1.7490, 1.7495)])
def test_replicas_just_over_50_mv_pass_in_either_order(sa, sb):
    assert servo.figures(0.6, 0.7, sa, sb, 1.8)["replica_drop_mv"] == pytest.approx(50.5, abs=1e-6)


def test_replica_drop_follows_the_supply():
    with pytest.raises(MeasureError, match="replica sums starved"):
        servo.figures(0.6, 0.7, 1.68, 1.68, 1.71)
    servo.figures(0.6, 0.7, 1.68, 1.68, 1.8)


def test_nan_fails():
    with pytest.raises(MeasureError, match="vg is nan"):
        servo.figures(float("nan"), 0.7, 0.9, 0.9, 1.8)


@pytest.mark.parametrize("log", ["op_fallback.log", "op_spice3_fallback.log", "op_no_solution.log"])
def test_failed_operating_point_in_the_log_fails(tmp_path, log):
    write_operating_point(tmp_path, log=log)
    with pytest.raises(MeasureError, match="operating point not trustworthy"):
        servo.check(tmp_path)


def test_recovered_stepping_passes_the_servo_check(tmp_path):
    write_operating_point(tmp_path)
    (tmp_path / "run.log").write_text(RECOVERED)
    check_log(tmp_path)
    assert servo.check(tmp_path)["vg_v"] == pytest.approx(0.55)


def test_fallback_fails_every_check(tmp_path):
    shutil.copy(CASES / "op_fallback.log", tmp_path / "run.log")
    with pytest.raises(MeasureError, match="Transient op started"):
        check_log(tmp_path)


def test_fallback_lines_are_named():
    faults = operating_point_faults((CASES / "op_fallback.log").read_text())
    assert faults == [
        "Note: Transient op started",
        "Note: Transient op finished successfully",
    ]


def test_live_ngspice_fallback_is_caught(tmp_path):
    deck = CASES / "op_fallback.sp"
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    with pytest.raises(MeasureError, match="Transient op started"):
        check_log(tmp_path)


def test_missing_log_fails(tmp_path):
    write_operating_point(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log is missing"):
        servo.check(tmp_path)


def test_missing_operating_point_fails(tmp_path):
    write_operating_point(tmp_path)
    (tmp_path / "servo_op.txt").unlink()
    with pytest.raises(MeasureError, match="servo_op.txt is missing"):
        servo.check(tmp_path)


def test_missing_column_fails(tmp_path):
    write_wrdata(tmp_path / "servo_op.txt", "v(net1)", [1.8], {"vg": [0.6], "vg_mirror": [0.7], "sa": [0.9]})
    shutil.copy(CASES / "op_clean.log", tmp_path / "run.log")
    with pytest.raises(MeasureError, match="no column sb"):
        servo.check(tmp_path)


def test_missing_supply_column_fails(tmp_path):
    columns = {"vg": [0.6], "vg_mirror": [0.7], "sa": [0.9], "sb": [0.9]}
    write_wrdata(tmp_path / "servo_op.txt", "v(net1)", [1.8], columns)
    shutil.copy(CASES / "op_clean.log", tmp_path / "run.log")
    with pytest.raises(MeasureError, match="no column vdd"):
        servo.check(tmp_path)


def test_two_rows_fail(tmp_path):
    columns = {"vg": [0.6, 0.6], "vg_mirror": [0.7, 0.7], "sa": [0.9, 0.9], "sb": [0.9, 0.9], "vdd": [1.8, 1.8]}
    write_wrdata(tmp_path / "servo_op.txt", "time", [0.0, 1e-9], columns)
    shutil.copy(CASES / "op_clean.log", tmp_path / "run.log")
    with pytest.raises(MeasureError, match="expected one"):
        servo.check(tmp_path)


def run_script(directory, *arguments):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(directory)}
    return subprocess.run(
        [sys.executable, "-m", "measure", "servo", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_script_prints_its_figures(tmp_path):
    write_operating_point(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["vg_v = 0.55", "null_error_mv = 0.4", "replica_drop_mv = 899.6"]


def test_script_fails_on_a_fallback(tmp_path):
    write_operating_point(tmp_path, log="op_fallback.log")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Transient op started" in result.stderr
