# Input network resistance table tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "resistance_table.py"
CONTACT = 160.0


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def side(gate, source, drain, resistors):
    """One finger and one capacitor a side, with the given wiring resistors."""
    lines = [
        f"X{gate}1 {drain} {gate}_g1 {source}_s1 vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15",
        f"X{gate}2 {gate}_top {source}_bottom sky130_fd_pr__cap_mim_m3_1 l=26.5 w=26.5",
    ]
    lines += [f"Rw{gate}{number} {first} {second} {value}" for number, (first, second, value) in enumerate(resistors)]
    return lines


def netlist(a_resistors, b_resistors, ports="gp gn sp sn dp dn vss"):
    lines = ["* test core", f".subckt lna_core {ports}"]
    lines += side("gp", "sp", "dp", a_resistors)
    lines += side("gn", "sn", "dn", b_resistors)
    lines += ["C0 gp vss 1f", ".ends lna_core"]
    return "\n".join(lines) + "\n"


# Side a: a ladder to each terminal, the finger fed from two heads
LADDER = [
    ("gp", "gp_bus", 0.5),
    ("gp_bus", "gp_h1", 2.0),
    ("gp_bus", "gp_h2", 3.0),
    ("gp_h1", "gp_g1", 400.0),
    ("gp_h2", "gp_g1", 600.0),
    ("gp", "gp_strap", 0.25),
    ("gp_strap", "gp_top", 0.75),
    ("sp", "sp_bus", 0.2),
    ("sp_bus", "sp_s1", 1.3),
    ("sp", "sp_bottom", 0.4),
]

# Side b: two parallel paths to each terminal
PATHS = [
    ("gn", "gn_g1", 900.0),
    ("gn", "gn_x", 100.0),
    ("gn_x", "gn_g1", 200.0),
    ("gn", "gn_top", 2.0),
    ("gn", "gn_top", 6.0),
    ("sn", "sn_s1", 3.0),
    ("sn", "sn_y", 1.0),
    ("sn_y", "sn_s1", 5.0),
    ("sn", "sn_bottom", 1.0),
    ("sn", "sn_bottom", 1.0),
]


def run(tmp_path, text, contact=CONTACT):
    path = tmp_path / "core.spice"
    if text is not None:
        path.write_text(text)
    command = [sys.executable, str(SCRIPT), str(path)]
    if contact is not None:
        command += ["--head-contact-ohm", str(contact)]
    return subprocess.run(command, capture_output=True, text=True)


def rows(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    header = lines[0].split()
    return {line.split()[0]: dict(zip(header, line.split())) for line in lines[1:]}


def distributed(first, second):
    """A finger of poly R between two heads with one contact each, seen from both heads."""
    lumped = parallel(first, second)
    poly = 4.0 * (lumped - CONTACT / 2.0)
    return poly / 12.0 + CONTACT / 2.0


def test_ladder_gives_each_series_sum(tmp_path):
    table = rows(run(tmp_path, netlist(LADDER, PATHS)))["a"]
    lumped = 0.5 + parallel(2.0 + 400.0, 3.0 + 600.0)
    assert float(table["gp_to_gates_lumped_ohm"]) == pytest.approx(lumped, abs=2e-3)
    assert float(table["gp_to_mim_top_ohm"]) == pytest.approx(1.0, abs=2e-3)
    assert float(table["sp_to_sources_ohm"]) == pytest.approx(1.5, abs=2e-3)
    assert float(table["sp_to_mim_bottom_ohm"]) == pytest.approx(0.4, abs=2e-3)
    assert table["fingers"] == "1"


def test_distributed_finger_scales_only_its_head_resistors(tmp_path):
    table = rows(run(tmp_path, netlist(LADDER, PATHS)))["a"]
    factor = distributed(400.0, 600.0) / parallel(400.0, 600.0)
    expected = 0.5 + parallel(2.0 + 400.0 * factor, 3.0 + 600.0 * factor)
    assert float(table["gp_to_gates_distributed_ohm"]) == pytest.approx(expected, abs=2e-3)
    assert float(table["gp_to_gates_distributed_ohm"]) < float(table["gp_to_gates_lumped_ohm"]) / 1.5


def test_parallel_paths_combine(tmp_path):
    table = rows(run(tmp_path, netlist(LADDER, PATHS)))["b"]
    assert float(table["gp_to_gates_lumped_ohm"]) == pytest.approx(parallel(900.0, 300.0), abs=2e-3)
    assert float(table["gp_to_mim_top_ohm"]) == pytest.approx(parallel(2.0, 6.0), abs=2e-3)
    assert float(table["sp_to_sources_ohm"]) == pytest.approx(parallel(3.0, 6.0), abs=2e-3)
    assert float(table["sp_to_mim_bottom_ohm"]) == pytest.approx(0.5, abs=2e-3)


def test_sides_stay_apart(tmp_path):
    # Side b's resistors on side a and the other way round swap the rows
    table = rows(run(tmp_path, netlist(LADDER, PATHS)))
    swapped_a = [(f.replace("gp", "gn").replace("sp", "sn"), s.replace("gp", "gn").replace("sp", "sn"), v) for f, s, v in LADDER]
    swapped_b = [(f.replace("gn", "gp").replace("sn", "sp"), s.replace("gn", "gp").replace("sn", "sp"), v) for f, s, v in PATHS]
    swapped = rows(run(tmp_path, netlist(swapped_b, swapped_a)))
    for column in ("gp_to_gates_lumped_ohm", "gp_to_mim_top_ohm", "sp_to_sources_ohm", "sp_to_mim_bottom_ohm"):
        assert swapped["a"][column] == table["b"][column]
        assert swapped["b"][column] == table["a"][column]


def test_scale_letters_are_read(tmp_path):
    scaled = [(first, second, f"{value * 1000}m") for first, second, value in LADDER]
    table = rows(run(tmp_path, netlist(scaled, PATHS)))["a"]
    assert float(table["gp_to_mim_top_ohm"]) == pytest.approx(1.0, abs=2e-3)


def test_missing_port_fails(tmp_path):
    result = run(tmp_path, netlist(LADDER, PATHS, ports="gp gn sp dp dn vss"))
    assert result.returncode != 0
    assert "port sn" in result.stderr


def test_terminal_off_the_net_fails(tmp_path):
    broken = [item for item in LADDER if item[1] != "gp_top"]
    result = run(tmp_path, netlist(broken, PATHS))
    assert result.returncode != 0
    assert "MIM top plates" in result.stderr or "not joined" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_resistance_fails(tmp_path):
    garbled = netlist(LADDER, PATHS).replace("Rwgp0 gp gp_bus 0.5", "Rwgp0 gp gp_bus half")
    result = run(tmp_path, garbled)
    assert result.returncode != 0
    assert "no resistance" in result.stderr


def test_netlist_without_resistors_fails(tmp_path):
    text = "\n".join(line for line in netlist(LADDER, PATHS).splitlines() if not line.startswith("R")) + "\n"
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "no resistors" in result.stderr


def test_contact_larger_than_the_finger_fails(tmp_path):
    result = run(tmp_path, netlist(LADDER, PATHS), contact=1000.0)
    assert result.returncode != 0
    assert "under half a contact" in result.stderr


def test_contact_is_required(tmp_path):
    result = run(tmp_path, netlist(LADDER, PATHS), contact=None)
    assert result.returncode != 0


def test_distributed_copy_keeps_every_other_line(tmp_path):
    print("checking the copy with distributed gates: only finger head resistors change")
    text = netlist(LADDER, PATHS)
    (tmp_path / "core.spice").write_text(text)
    copy = tmp_path / "distributed.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "core.spice"), "--head-contact-ohm", str(CONTACT), "--write-distributed", str(copy)],
        capture_output=True,
        text=True,
    )
    original = rows(result)
    changed = [(old, new) for old, new in zip(text.splitlines(), copy.read_text().splitlines()) if old != new]
    assert len(text.splitlines()) == len(copy.read_text().splitlines())
    assert sorted(old.split()[0] for old, _ in changed) == ["Rwgn0", "Rwgn2", "Rwgp3", "Rwgp4"]
    again = rows(subprocess.run([sys.executable, str(SCRIPT), str(copy), "--head-contact-ohm", str(CONTACT)], capture_output=True, text=True))
    assert float(again["a"]["gp_to_gates_lumped_ohm"]) == pytest.approx(float(original["a"]["gp_to_gates_distributed_ohm"]), abs=2e-3)
    assert again["a"]["gp_to_mim_top_ohm"] == original["a"]["gp_to_mim_top_ohm"]
