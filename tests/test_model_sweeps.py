# Model sweep reading and fit

import pytest

from model.common import ModelError
from model.fit import TERMS, fit
from model.sweeps import INPUT, read_device
from model_cases import DEVICE, write_input_sweeps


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
