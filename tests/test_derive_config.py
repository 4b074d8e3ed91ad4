# Derived configuration tests

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "derive_config.py"


def derive(tmp_path, *options):
    command = [sys.executable, str(SCRIPT), "--out", str(tmp_path / "out"), *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def bench(config, name):
    return next(item for item in config["bench"] if item["name"] == name)


def test_resistance_copy_sets_extraction_patience_and_deck(tmp_path):
    print("checking that rc, patience and one bench's deck reach the copy and nothing else moves")
    result = derive(tmp_path, "--parasitics", "rc", "--patience", "4", "--deck", "iip3_linear=build/other.sp")
    assert result.returncode == 0, result.stderr
    copy = tomllib.loads((tmp_path / "out" / "cisna.toml").read_text())
    original = tomllib.loads((ROOT / "signoff" / "cisna.toml").read_text())
    assert copy["patience"] == 4
    assert next(cell for cell in copy["cell"] if cell["name"] == "lna_core")["parasitics"] == "rc"
    assert bench(copy, "iip3_linear")["deck"] == "build/other.sp"
    for item in original["bench"]:
        if item["name"] != "iip3_linear":
            assert bench(copy, item["name"]) == item


def test_extracted_netlist_reaches_the_drawn_core(tmp_path):
    print("checking that a netlist standing for the drawn core is set on the core alone")
    result = derive(tmp_path, "--parasitics", "rc", "--extracted", "build/core.spice")
    assert result.returncode == 0, result.stderr
    copy = tomllib.loads((tmp_path / "out" / "cisna.toml").read_text())
    core = next(cell for cell in copy["cell"] if cell["name"] == "lna_core")
    assert core["extracted"] == "build/core.spice"
    assert core["parasitics"] == "rc"
    assert sum("extracted" in cell for cell in copy["cell"]) == 1


def test_unknown_bench_fails(tmp_path):
    print("checking that a deck for a bench that does not exist fails")
    result = derive(tmp_path, "--deck", "no_such_bench=build/other.sp")
    assert result.returncode != 0
    assert "no_such_bench" in result.stderr


def test_deck_without_path_fails(tmp_path):
    print("checking that a bench given without a deck fails")
    result = derive(tmp_path, "--deck", "iip3_linear")
    assert result.returncode != 0


def test_missing_configuration_fails(tmp_path):
    print("checking that a missing configuration fails")
    result = derive(tmp_path, "--config", "signoff/no_such.toml")
    assert result.returncode != 0
    assert "missing" in result.stderr
