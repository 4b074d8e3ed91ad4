# Model sweep reading and fit

from pathlib import Path

import numpy as np
import pytest

from measure.files import read_wrdata, write_wrdata
from model.common import ModelError
from model.fit import TERMS, fit, fit_sweeps
from model.sweeps import INPUT, OUTPUT, read_device
from model_cases import DEVICE, POINT, current, write_input_sweeps

CASES = Path(__file__).parent / "cases" / "model"

# Real point folders, half a, and the devices kept in each
REAL_FOLDERS = {"tt_linearity": (INPUT, OUTPUT), "ss_cold_low_rc_gain": (INPUT,)}


def test_fit_recovers_every_term(tmp_path):
    write_input_sweeps(tmp_path)
    for half in ("a", "b"):
        found = fit(read_device(tmp_path, INPUT, half))
        for name in TERMS:
            assert getattr(found, name) == pytest.approx(getattr(DEVICE, name), rel=1e-4, abs=1e-12), name


def test_flipped_gm2_is_seen_by_the_fit(tmp_path):
    write_input_sweeps(tmp_path, DEVICE.with_changes(gm2=-DEVICE.gm2))
    found = fit(read_device(tmp_path, INPUT, "a"))
    assert found.gm2 == pytest.approx(-DEVICE.gm2, rel=1e-4)


def test_missing_sweep_fails(tmp_path):
    write_input_sweeps(tmp_path)
    (tmp_path / "id_vg_a_50.txt").unlink()
    with pytest.raises(ModelError, match="id_vg_a_50.txt is missing"):
        read_device(tmp_path, INPUT, "a")


def test_missing_point_fails(tmp_path):
    write_input_sweeps(tmp_path)
    (tmp_path / "device_op.txt").unlink()
    with pytest.raises(ModelError, match="device_op.txt is missing"):
        read_device(tmp_path, INPUT, "a")


def test_truncated_sweep_fails(tmp_path):
    write_input_sweeps(tmp_path)
    path = tmp_path / "id_vg_a_0.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(ModelError, match="id_vg_a_0.txt spans .* truncated"):
        read_device(tmp_path, INPUT, "a")


def test_cut_last_line_fails(tmp_path):
    write_input_sweeps(tmp_path)
    path = tmp_path / "id_vd_a.txt"
    text = path.read_text().rstrip("\n")
    path.write_text(text[: text.rfind(" ")] + "\n")
    with pytest.raises(ModelError, match="id_vd_a.txt line 102: 3 fields, header has 4"):
        read_device(tmp_path, INPUT, "a")


def test_garbled_sweep_fails(tmp_path):
    write_input_sweeps(tmp_path)
    path = tmp_path / "id_vg_a_-50.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="id_vg_a_-50.txt line 11: not a number"):
        read_device(tmp_path, INPUT, "a")


def test_sweep_without_current_fails(tmp_path):
    write_input_sweeps(tmp_path)
    path = tmp_path / "id_vg_b_100.txt"
    path.write_text(path.read_text().replace(" id", " ix", 1))
    with pytest.raises(ModelError, match="id_vg_b_100.txt: no column id"):
        read_device(tmp_path, INPUT, "b")


def test_device_that_does_not_conduct_fails(tmp_path):
    write_input_sweeps(tmp_path, DEVICE.with_changes(gm1=-DEVICE.gm1))
    with pytest.raises(ModelError, match="not conducting"):
        fit(read_device(tmp_path, INPUT, "a"))


def test_sweeps_off_the_point_current_fail(tmp_path):
    write_input_sweeps(tmp_path)
    path = tmp_path / "device_op.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    values = lines[1].split()
    column = header.index("id_a")
    values[column] = f"{float(values[column]) * 1.01:.8e}"
    path.write_text(lines[0] + "\n" + " ".join(values) + "\n")
    with pytest.raises(ModelError, match="input sweeps give .* at the point"):
        fit(read_device(tmp_path, INPUT, "a"))


def test_one_drain_step_copied_over_the_others_fails(tmp_path):
    write_input_sweeps(tmp_path)
    source = (tmp_path / "id_vg_a_0.txt").read_text()
    for step in (-100, -50, 50, 100):
        (tmp_path / f"id_vg_a_{step}.txt").write_text(source)
    with pytest.raises(ModelError, match=r"id_vg_a_-100.txt holds vds at .* \+100.0 mV from .* the wrong sweep"):
        read_device(tmp_path, INPUT, "a")


def test_drain_step_never_applied_fails(tmp_path):
    # The +50 mV sweep ran at the point's drain level, with a current true to that level
    write_input_sweeps(tmp_path)
    vds0 = POINT["drain"] - POINT["source"]
    path = tmp_path / "id_vg_b_50.txt"
    table = read_wrdata(path, real_names=("vgs", "vds", "id"))
    vgs = table["vgs"]
    vds = np.full(len(vgs), vds0)
    write_wrdata(path, "time", table.scale,
                 {"vgs": vgs, "vds": vds, "id": current(DEVICE, vgs - (POINT["gate"] - POINT["source"]), vds - vds0)})
    with pytest.raises(ModelError, match=r"id_vg_b_50.txt holds vds at .* -50.0 mV from"):
        read_device(tmp_path, INPUT, "b")


def test_gate_off_its_level_in_the_drain_sweep_fails(tmp_path):
    write_input_sweeps(tmp_path)
    path = tmp_path / "id_vd_a.txt"
    table = read_wrdata(path, real_names=("vgs", "vds", "id"))
    write_wrdata(path, "time", table.scale, {"vgs": table["vgs"] + 0.03, "vds": table["vds"], "id": table["id"]})
    with pytest.raises(ModelError, match=r"id_vd_a.txt holds vgs at .* \+30.0 mV from"):
        read_device(tmp_path, INPUT, "a")


def test_drift_within_the_tolerance_passes(tmp_path):
    # A held drain that sags 20 mV across the ramp, as a source resistance would make it
    write_input_sweeps(tmp_path)
    path = tmp_path / "id_vg_a_100.txt"
    table = read_wrdata(path, real_names=("vgs", "vds", "id"))
    sag = np.linspace(0.01, -0.01, len(table.scale))
    write_wrdata(path, "time", table.scale, {"vgs": table["vgs"], "vds": table["vds"] + sag, "id": table["id"]})
    read_device(tmp_path, INPUT, "a")


def test_noise_of_a_ten_thousandth_of_the_current_fails(tmp_path):
    write_input_sweeps(tmp_path)
    generator = np.random.default_rng(7)
    path = tmp_path / "id_vg_a_-50.txt"
    table = read_wrdata(path, real_names=("vgs", "vds", "id"))
    noisy = table["id"] * (1 + 1e-4 * generator.standard_normal(len(table.scale)))
    write_wrdata(path, "time", table.scale, {"vgs": table["vgs"], "vds": table["vds"], "id": noisy})
    with pytest.raises(ModelError, match=r"id_vg_a_-50.txt scatters about the input fit .* noisy"):
        fit(read_device(tmp_path, INPUT, "a"))


def test_sweep_of_another_device_fails_on_its_misfit(tmp_path):
    # A smooth misfit, no noise: one sweep comes from a device with 2 % more gm1
    write_input_sweeps(tmp_path)
    path = tmp_path / "id_vg_a_0.txt"
    table = read_wrdata(path, real_names=("vgs", "vds", "id"))
    vgs = table["vgs"] - (POINT["gate"] - POINT["source"])
    other = table["id"] + 0.02 * DEVICE.gm1 * vgs
    write_wrdata(path, "time", table.scale, {"vgs": table["vgs"], "vds": table["vds"], "id": other})
    with pytest.raises(ModelError, match=r"id_vg_a_0.txt misses the input fit by .* not this device's law"):
        fit(read_device(tmp_path, INPUT, "a"))


def test_clean_sweeps_report_a_small_misfit(tmp_path):
    write_input_sweeps(tmp_path)
    found = fit_sweeps(read_device(tmp_path, INPUT, "a"))
    assert set(found.residual) == {f"id_vg_a_{step}.txt" for step in INPUT.steps_mv} | {"id_vd_a.txt"}
    assert found.worst_residual()[1] < 1e-6
    assert set(found.error) == set(TERMS)
    assert found.error["gm3"] < 1e-3 * abs(DEVICE.gm3)


@pytest.mark.parametrize("folder", REAL_FOLDERS)
def test_real_sweeps_pass(folder):
    for kind in REAL_FOLDERS[folder]:
        found = fit_sweeps(read_device(CASES / folder, kind, "a"))
        print(f"{folder} {kind.name}: misfit {found.worst_residual()[1]:.3g}, "
              f"scatter {found.worst_scatter()[1]:.3g}, error {found.worst_error()[1]:.3g}")
        assert found.coefficients.gm1 > 0
