# Model command benches

import os
import re
import shutil
import subprocess
from pathlib import Path

from measure.runlog import operating_point_faults
from model.common import ModelError

ROOT = Path(__file__).resolve().parents[1]
POINT_DECK = ROOT / "benches" / "model_point.sp"
TWO_TONE_DECK = ROOT / "benches" / "iip3_linear.sp"
TOP = ROOT / "circuits" / "cisna.spice"

MODE_LEVEL = {"gain": "0", "linearity": "{vdd}"}

# Line that the point deck prints before its sweeps
SWEEP_MARKER = "model_point: sweeps follow"


def environment():
    """Run folder, kit header and cell netlist that signoff hands to a command."""
    paths = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set")
        paths[name] = Path(value)
        if not paths[name].exists():
            raise ModelError(f"{name} {value} does not exist")
    return paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]


def top_level():
    """circuits/cisna.spice without its leaf includes, which the cell netlist supplies."""
    lines = TOP.read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if len(kept) == len(lines):
        raise ModelError(f"{TOP.name} has no leaf includes to replace")
    return "\n".join(kept) + "\n"


def prepare(directory, name, header, netlist, parameters):
    """Make a run folder with setup.spice: kit, cells, top level and .params."""
    folder = Path(directory) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "top.spice").write_text(top_level())
    params = " ".join(f"{key}={value}" for key, value in parameters.items())
    (folder / "setup.spice").write_text(
        f".include {header}\n.include {netlist}\n.include top.spice\n.param {params}\n")
    return folder


def point_folder(directory, name, header, netlist, mode, vg_offset=None):
    parameters = {
        "mode_level": MODE_LEVEL[mode],
        "force_vg": 0 if vg_offset is None else 1,
        "vg_offset": 0 if vg_offset is None else vg_offset,
    }
    folder = prepare(directory, name, header, netlist, parameters)
    shutil.copy(POINT_DECK, folder / "deck.sp")
    return folder


def two_tone_folder(directory, name, header, netlist, mode):
    """The sign-off two-tone deck with this run's netlists and the mode pin set."""
    folder = prepare(directory, name, header, netlist, {"mode_level": MODE_LEVEL[mode]})
    deck = TWO_TONE_DECK.read_text()
    deck, includes = re.subn(r"(?m)^\.include \.\./circuits/cisna\.spice$", ".include setup.spice", deck)
    deck, modes = re.subn(r"(?m)^vmode mode_drive 0 \{vdd\}$", "vmode mode_drive 0 {mode_level}", deck)
    if includes != 1 or modes != 1:
        raise ModelError(f"{TWO_TONE_DECK.name} no longer has one top-level include and one mode source")
    (folder / "deck.sp").write_text(deck)
    return folder


def start(folder):
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, process):
    """Fail on ngspice's exit code, its errors, or a fallback operating point before the sweeps.

    Each sweep's transient computes its own operating point, which can fall back to a
    transient one. Its forced nodes pin the swept device, and the fit checks that
    the sweeps pass through the deck's true operating point, so a fallback there is
    let through. Everything before the sweeps must come from a true operating point.
    """
    code = process.wait()
    if code != 0:
        raise ModelError(f"ngspice exited with {code} in {folder.name}; see its run.log")
    text = (folder / "run.log").read_text(errors="replace")
    if not text.strip():
        raise ModelError(f"{folder.name}: run.log is empty")
    errors = [line.strip() for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise ModelError(f"ngspice errors in {folder.name}: " + "; ".join(dict.fromkeys(errors)))
    faults = operating_point_faults(text.split(SWEEP_MARKER)[0])
    if faults:
        raise ModelError(f"{folder.name}: operating point not trustworthy: " + "; ".join(dict.fromkeys(faults)))


def run(folder):
    finish(folder, start(folder))
