# Noise contributor tests

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import contributors  # noqa: E402
from measure.common import BOLTZMANN, MeasureError  # noqa: E402

SOURCE = 4 * BOLTZMANN * 290.0 * 100.0
DEVICE = "onoise.m.xdut.xbody.xcore.xm1a.msky130_fd_pr__nfet_01v8"
RESISTOR = "onoise_r.xdut.xbody.xlgp.r1"
BODY = "onoise_r.xdut.xbody.xcore.xrla1.x0.rbody"


def summary(device, resistor, body, excess=0.5, onoise=None):
    """A print-all summary whose devices make the given output densities."""
    onoise = onoise or math.sqrt(device**2 + resistor**2 + body**2)
    lines = [
        "frequency = 9.000000e+08",
        f"inoise_spectrum = {math.sqrt(excess * SOURCE):.9e}",
        f"onoise_spectrum = {onoise:.9e}",
        f"{DEVICE} = {device:.9e}",
        f"{DEVICE}.id = {device * 0.9:.9e}",
        f"{DEVICE}.1overf = {device * 0.1:.9e}",
        f"{RESISTOR} = {resistor:.9e}",
        f"{RESISTOR}_thermal = {resistor:.9e}",
        f"{BODY} = {body:.9e}",
        f"{BODY}_thermal = {body:.9e}",
        "onoise_total = 0.000000e+00,1.000000e+00",
    ]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    (tmp_path / "contributors.txt").write_text(text)
    return tmp_path


def test_shares_split_the_excess_noise_by_power(tmp_path):
    write(tmp_path, summary(3e-9, 2e-9, 1e-9, excess=0.7))
    figures = contributors.from_directory(tmp_path)
    assert figures["noise_factor"] == pytest.approx(1.7)
    assert figures["share_xcore_xm1a"] == pytest.approx(0.7 * 9 / 14)
    assert figures["share_xlgp_r1"] == pytest.approx(0.7 * 4 / 14)
    assert figures["share_xcore_xrla1"] == pytest.approx(0.7 * 1 / 14)


@pytest.mark.parametrize("first, second", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_largest_share_comes_first_in_either_order(first, second):
    text = summary(first, second, 1e-10)
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        if "," not in value:
            values[name] = float(value)
    factor, ranked = contributors.shares(values)
    assert ranked[0][0] == ("xdut.xbody.xcore.xm1a" if first > second else "xdut.xbody.xlgp.r1")
    assert ranked[0][1] > ranked[1][1]


def test_small_shares_go_into_the_rest(tmp_path):
    write(tmp_path, summary(3e-9, 2e-9, 1e-11, excess=1.0))
    figures = contributors.from_directory(tmp_path)
    assert "share_xcore_xrla1" not in figures
    assert figures["share_rest"] == pytest.approx(1e-4 / 13.0001, rel=1e-3)


def test_totals_that_miss_the_output_noise_fail(tmp_path):
    write(tmp_path, summary(3e-9, 2e-9, 1e-9, onoise=2 * math.sqrt(14) * 1e-9))
    with pytest.raises(MeasureError, match="add up to 0.25"):
        contributors.from_directory(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="contributors.txt is missing"):
        contributors.from_directory(tmp_path)


def test_garbled_line_fails(tmp_path):
    write(tmp_path, summary(3e-9, 2e-9, 1e-9) + "onoise.m.x1 = abc\n")
    with pytest.raises(MeasureError, match="has no number"):
        contributors.from_directory(tmp_path)


def test_missing_input_density_fails(tmp_path):
    text = "\n".join(line for line in summary(3e-9, 2e-9, 1e-9).splitlines() if not line.startswith("inoise"))
    write(tmp_path, text)
    with pytest.raises(MeasureError, match="no inoise_spectrum"):
        contributors.from_directory(tmp_path)


def unit_values(densities):
    """A summary's values with one total per named instance and the output noise they make."""
    values = {"inoise_spectrum": math.sqrt(0.5 * SOURCE)}
    for name, density in densities.items():
        values[name] = density
        values[name + ".id"] = density
    values["onoise_spectrum"] = math.sqrt(sum(density**2 for density in densities.values()))
    return values


def test_numbered_units_of_one_device_add_up():
    unit = "onoise.m.xdut.xbody.xcore.xm1a{}.msky130_fd_pr__nfet_01v8"
    values = unit_values({unit.format(1): 1e-9, unit.format(2): 2e-9, unit.format(12): 2e-9, RESISTOR: 4e-9})
    factor, ranked = contributors.shares(values)
    shares = dict(ranked)
    print("three units of xm1a against one coil resistor")
    assert set(shares) == {"xdut.xbody.xcore.xm1a", "xdut.xbody.xlgp.r1"}
    assert shares["xdut.xbody.xcore.xm1a"] == pytest.approx(0.5 * 9 / 25)
    assert shares["xdut.xbody.xlgp.r1"] == pytest.approx(0.5 * 16 / 25)


@pytest.mark.parametrize("first, second", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_extracted_devices_stay_apart(first, second):
    load = "onoise_r.xdut.xbody.xcore.x{}"
    values = unit_values({load.format(70): first, load.format(71): second, RESISTOR: 2e-9})
    factor, ranked = contributors.shares(values)
    shares = dict(ranked)
    print("extracted x70 and x71 against one coil resistor")
    assert shares["xdut.xbody.xcore.x70"] == pytest.approx(0.5 * first**2 / 14e-18)
    assert shares["xdut.xbody.xcore.x71"] == pytest.approx(0.5 * second**2 / 14e-18)
    assert ranked[0][0] == ("xdut.xbody.xcore.x70" if first > second else "xdut.xbody.xcore.x71")


def test_lone_numbered_unit_keeps_its_number():
    values = unit_values({DEVICE: 1e-9, BODY: 1e-9, "onoise.m.xdut.xbody.xbias.xmn1.msky130_fd_pr__nfet_01v8": 1e-9})
    factor, ranked = contributors.shares(values)
    assert {name for name, _ in ranked} == {"xdut.xbody.xcore.xm1a", "xdut.xbody.xcore.xrla1", "xdut.xbody.xbias.xmn1"}
