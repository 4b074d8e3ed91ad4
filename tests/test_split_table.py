# IM3 split table tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "split_table.py"
CASES = ROOT / "tests" / "cases" / "im3_split"
VARIANTS = ("x1", "x1.5", "x2")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60)


def table(split=CASES / "split.txt", transistor=CASES / "two_tone.txt", variants=VARIANTS, folder=CASES,
          drains="x1,x2", corners="tt,ss_hot"):
    options = [f"--variant={name}={folder / (name + '.txt')}" for name in variants]
    return run("--corners", corners, "--split", split, "--transistor", transistor, *options, "--drains", drains)


def test_corner_sections_set_model_beside_transistors():
    print("checking each corner's split and the model minus the two-tone IIP3")
    result = table()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "# tt"
    assert "output +3.36 +47.5 1.74" in lines
    assert "both (model) - - -0.15" in lines
    assert "transistors (iip3_linear): -0.46 dBm; model minus transistors +0.31 dB" in lines
    assert "transistors (iip3_linear): -1.30 dBm; model minus transistors +0.21 dB" in lines
    assert "servo: vg 0.8300 V, sb - sa +0.010 mV; the product at 915 MHz sets the intercept" in lines


@pytest.mark.parametrize("order", [VARIANTS, tuple(reversed(VARIANTS))])
def test_least_current_that_meets_the_aim_in_both_orders(order):
    # Model: x1 is 3.57 dB short, x1.5 0.90 dB at 3.06 mA and 22.36 mW, x2 0.72 dB at 3.90 mA
    # Transistors: x1 5.92 dB, x2 0.60 dB at 25.44 mW
    print(f"checking the pick of the least current with the variants in the order {order}")
    result = table(variants=order)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert ("model, outputs against the input device alone: within 1 dB first at x1.5, 3.06 mA a side, "
            "22.36 mW in the higher mode, within 23 mW") in lines
    assert ("transistors, outputs against the drains: within 1 dB first at x2, 3.90 mA a side, "
            "25.44 mW in the higher mode, over 23 mW") in lines
    assert "x1 2.200 19.27 19.07 -0.15 3.42 3.57 1.74 +3.36 +47.5 4.13 -1.79 5.92" in lines
    assert any(line.startswith("x1.5 3.060 ") and line.endswith(" - - -") for line in lines)


def test_no_variant_within_the_aim_says_so():
    print("checking a set of variants where none meets the aim")
    result = table(variants=("x1",), drains="x1")
    assert result.returncode == 0, result.stderr
    assert "model, outputs against the input device alone: no variant comes within 1 dB" in result.stdout
    assert "transistors, outputs against the drains: no variant comes within 1 dB" in result.stdout


def test_missing_corner_fails(tmp_path):
    print("checking that a corner without a run fails")
    result = table(corners="tt,ss_hot,ff_cold")
    assert result.returncode == 1
    assert "# ff_cold\nim3_split failed: no run in the log" in result.stdout


def test_failed_command_and_garbled_figure_fail(tmp_path):
    print("checking that a crashed model run and a figure that is no number fail")
    text = (CASES / "split.txt").read_text().replace("model_iip3_dbm=-0.15", "model_iip3_dbm=nan")
    (tmp_path / "split.txt").write_text(text)
    result = table(split=tmp_path / "split.txt")
    assert result.returncode == 1 and "im3_split failed: model_iip3_dbm not finite" in result.stdout

    for name in VARIANTS:
        (tmp_path / f"{name}.txt").write_text((CASES / f"{name}.txt").read_text())
    (tmp_path / "x2.txt").write_text((CASES / "x2.txt").read_text().replace(
        (CASES / "x2.txt").read_text().splitlines()[0],
        "im3_split tt: the command of bench im3_split exited with 1: see command.log"))
    (tmp_path / "x1.txt").write_text((CASES / "x1.txt").read_text().replace("out_iip3_dbm=-1.79", "out_iip3_dbm=-1.79dB"))
    result = table(folder=tmp_path)
    assert result.returncode == 1
    assert "x2 failed: im3_split: the command of bench im3_split exited with 1: see command.log" in result.stdout
    assert "x1 failed: iip3_drains: printed a figure that is not a number" in result.stdout


def test_missing_drains_run_and_missing_log_fail(tmp_path):
    print("checking that a named drains run that is absent, and an absent log, fail")
    result = table(drains="x1,x1.5,x2")
    assert result.returncode == 1 and "x1.5 failed: iip3_drains: no run in the log" in result.stdout
    result = table(transistor=tmp_path / "none.txt")
    assert result.returncode != 0 and "none.txt is missing" in result.stderr
    result = table(drains="x4")
    assert result.returncode != 0 and "x4, which is no variant" in result.stderr
