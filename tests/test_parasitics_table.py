# Parasitics record table tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "parasitics_table.py"

NETLIST = """* test core
.subckt lna_core gp gn t3p t1p t1n t3n vss
Cw0 gp t1n 0.5f
Cw1 t1n gp 2.5e-16
Cw2 gn t1p 1e-16
Cw3 gp vss 3e-15
C4 t3n gn 0.002p
Cw5 gn t3p 40a
.ends
"""


def run(tmp_path, capacitance, resistance, netlist=NETLIST):
    paths = {}
    for name, text in (("c.log", capacitance), ("rc.log", resistance), ("core.spice", netlist)):
        if text is not None:
            (tmp_path / name).write_text(text)
        paths[name] = tmp_path / name
    command = [sys.executable, str(SCRIPT), "--capacitance", str(paths["c.log"]), "--resistance", str(paths["rc.log"])]
    command += ["--netlist", str(paths["core.spice"])]
    return subprocess.run(command, capture_output=True, text=True)


def log(null, nf_tt, nf_hot, iip3=-0.5):
    return (
        f"lna_core_null tt: vg_null={null}, replica_above_pair_mv={null * 10}\n"
        f"row replica_null, met: {null} V\n"
        f"noise tt: nf_db={nf_tt}\n"
        f"noise ss_hot: nf_db={nf_hot}\n"
        f"noise_linear tt: nf_db={nf_tt}\n"
        f"noise_linear ss_hot: nf_db={nf_hot}\n"
        f"iip3_linear tt: vg_v=0.81, iip3_dbm={iip3}, im3_slope=3.01\n"
    )


def rows(result):
    assert result.returncode == 0, result.stderr
    return {tuple(line.split()[:2]): line.split() for line in result.stdout.splitlines()}


def test_differences_are_resistance_minus_capacitance_in_millivolts(tmp_path):
    print("checking the sign and the volt-to-millivolt scale of the null's difference")
    table = rows(run(tmp_path, log(0.8142, 3.0, 4.0), log(0.8100, 3.1, 3.9)))
    assert float(table[("lna_core_null.vg_null", "tt")][4]) == pytest.approx(-4.2, abs=1e-3)
    assert float(table[("lna_core_null.replica_above_pair_mv", "tt")][4]) == pytest.approx(-0.042, abs=1e-4)
    assert float(table[("noise.nf_db", "tt")][4]) == pytest.approx(0.1, abs=1e-3)
    assert float(table[("noise.nf_db", "ss_hot")][4]) == pytest.approx(-0.1, abs=1e-3)


def test_iip3_difference_is_resistance_minus_capacitance(tmp_path):
    print("checking the sign of the two-tone difference in both orders")
    table = rows(run(tmp_path, log(0.8, 3, 4, iip3=-0.4), log(0.8, 3, 4, iip3=-0.9)))
    assert float(table[("iip3_linear.iip3_dbm", "tt")][4]) == pytest.approx(-0.5, abs=1e-3)
    (tmp_path / "swapped").mkdir()
    table = rows(run(tmp_path / "swapped", log(0.8, 3, 4, iip3=-0.9), log(0.8, 3, 4, iip3=-0.4)))
    assert float(table[("iip3_linear.iip3_dbm", "tt")][4]) == pytest.approx(0.5, abs=1e-3)


def test_swapped_logs_swap_the_sign(tmp_path):
    print("checking that the two logs are not read the other way round")
    table = rows(run(tmp_path, log(0.8100, 3.1, 3.9), log(0.8142, 3.0, 4.0)))
    assert float(table[("lna_core_null.vg_null", "tt")][4]) == pytest.approx(4.2, abs=1e-3)
    assert float(table[("noise.nf_db", "ss_hot")][4]) == pytest.approx(0.1, abs=1e-3)


def test_couplings_sum_both_node_orders_and_scale_letters(tmp_path):
    print("checking the coupling sums in fF")
    table = rows(run(tmp_path, log(0.8, 3, 4), log(0.8, 3, 4)))
    by_tap = {words[0]: [float(value) for value in words[1:]] for key, words in table.items() if key[0] in ("t3p", "t1p", "t1n", "t3n")}
    assert by_tap["t1n"] == pytest.approx([0.75, 0.0, 0.75])
    assert by_tap["t1p"] == pytest.approx([0.0, 0.1, -0.1])
    assert by_tap["t3n"] == pytest.approx([0.0, 2.0, -2.0])
    assert by_tap["t3p"] == pytest.approx([0.0, 0.04, -0.04])


def test_missing_figure_fails(tmp_path):
    print("checking that a run without the hot noise figure fails")
    result = run(tmp_path, log(0.8, 3, 4), "lna_core_null tt: vg_null=0.8, replica_above_pair_mv=8\nnoise tt: nf_db=3\n")
    assert result.returncode != 0
    assert "ss_hot" in result.stderr


def test_missing_two_tone_fails(tmp_path):
    print("checking that a run without the two-tone figure fails")
    without = "".join(line + "\n" for line in log(0.8, 3, 4).splitlines() if not line.startswith("iip3_linear"))
    result = run(tmp_path, log(0.8, 3, 4), without)
    assert result.returncode != 0
    assert "iip3_linear.iip3_dbm" in result.stderr


def test_garbled_figure_fails(tmp_path):
    print("checking that a figure that is not a number fails")
    result = run(tmp_path, log(0.8, 3, 4), log(0.8, "nan", 4))
    assert result.returncode != 0


def test_missing_inputs_fail(tmp_path):
    print("checking missing logs and netlist")
    for name in ("no_log", "no_netlist"):
        (tmp_path / name).mkdir()
    assert run(tmp_path / "no_log", None, log(0.8, 3, 4)).returncode != 0
    assert run(tmp_path / "no_netlist", log(0.8, 3, 4), log(0.8, 3, 4), netlist=None).returncode != 0


def test_netlist_without_a_tap_or_with_a_garbled_capacitor_fails(tmp_path):
    print("checking a netlist that lacks t3p and one with a capacitor of no value")
    for name in ("no_tap", "garbled"):
        (tmp_path / name).mkdir()
    assert run(tmp_path / "no_tap", log(0.8, 3, 4), log(0.8, 3, 4), NETLIST.replace("t3p", "t9p")).returncode != 0
    assert run(tmp_path / "garbled", log(0.8, 3, 4), log(0.8, 3, 4), NETLIST.replace("40a", "forty")).returncode != 0
