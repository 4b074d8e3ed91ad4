# Mismatch table tests

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sample_table.py"

HEADER = "row,where,value,unit,netlist\n"


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60
    )


def test_rows_of_two_files_join_by_seed(tmp_path):
    (tmp_path / "a.csv").write_text(
        HEADER + "iip3,tt,1.9,dBm,schematic\niip3,tt sample 2,-0.5,dBm,schematic\niip3,tt sample 1,2.25,dBm,schematic\n"
    )
    (tmp_path / "b.csv").write_text(HEADER + "null,tt sample 1,12,mV,schematic\nnull,tt sample 2,-30,mV,schematic\n")
    result = run("iip3,null", tmp_path / "a.csv", tmp_path / "b.csv")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:3] == ["seed iip3 null", "1 2.25 12", "2 -0.5 -30"]
    assert "# iip3: 2 seeds, -0.5 to 2.25" in lines
    assert "# null: 2 seeds, -30 to 12" in lines


def test_missing_file_fails(tmp_path):
    result = run("iip3", tmp_path / "none.csv")
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_garbled_value_fails(tmp_path):
    (tmp_path / "a.csv").write_text(HEADER + "iip3,tt sample 1,nan dBm,dBm,schematic\n")
    result = run("iip3", tmp_path / "a.csv")
    assert result.returncode != 0
    assert "sample 1" in result.stderr


def test_seed_without_a_row_fails(tmp_path):
    (tmp_path / "a.csv").write_text(HEADER + "iip3,tt sample 1,1,dBm,schematic\nnull,tt sample 2,1,mV,schematic\n")
    result = run("iip3,null", tmp_path / "a.csv")
    assert result.returncode != 0
    assert "seed 1 has no null" in result.stderr


def test_file_without_samples_fails(tmp_path):
    (tmp_path / "a.csv").write_text(HEADER + "iip3,tt,1,dBm,schematic\n")
    assert run("iip3", tmp_path / "a.csv").returncode != 0


def test_difference_column_takes_first_minus_second(tmp_path):
    (tmp_path / "a.csv").write_text(
        HEADER + "model,tt sample 1,1.5,dBm,schematic\nmodel,tt sample 2,-2,dBm,schematic\n"
        "two_tone,tt sample 1,0.5,dBm,schematic\ntwo_tone,tt sample 2,1,dBm,schematic\n"
    )
    result = run("model,two_tone", tmp_path / "a.csv", "--difference=error=model-two_tone")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:3] == ["seed model two_tone error", "1 1.5 0.5 1", "2 -2 1 -3"]
    assert "# error: 2 seeds, -3 to 1" in lines


def test_difference_of_a_missing_row_fails(tmp_path):
    (tmp_path / "a.csv").write_text(HEADER + "model,tt sample 1,1.5,dBm,schematic\n")
    result = run("model", tmp_path / "a.csv", "--difference=error=model-two_tone")
    assert result.returncode != 0
    assert "has no model or two_tone" in result.stderr
