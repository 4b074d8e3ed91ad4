# Post script tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.common import available_amplitude  # noqa: E402
from measure.files import write_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^[a-z0-9_]+ = -?[0-9.]+(e[-+][0-9]+)?$")
TWO_PI = 2 * np.pi


def ac_folder(directory):
    frequency = np.linspace(850e6, 970e6, 121)
    vemf = np.full(frequency.size, 2.0 + 0j)
    vin = vemf * 0.5 * (1 + 0.1j)
    write_wrdata(
        directory / "ac.txt",
        "frequency",
        frequency,
        {"vout": 3.0 * vemf, "vemf": vemf, "vin": vin, "iin": (vemf - vin) / 100.0},
    )


def noise_folder(directory):
    frequency = np.array([890e6, 900e6, 910e6])
    write_wrdata(directory / "noise.txt", "frequency", frequency, {"inoise_spectrum": np.full(3, 1.3e-9)})


def contributors_folder(directory):
    # Two units of one input device at 3 and 4 nV, a coil resistor at 2 nV, F - 1 of 0.6
    source = 4 * 1.380649e-23 * 290 * 100
    unit = "onoise.m.xdut.xbody.xcore.xm1a{}.msky130_fd_pr__nfet_01v8"
    coil = "onoise_r.xdut.xbody.xlgp.r1"
    lines = [
        "frequency = 9.000000e+08",
        f"inoise_spectrum = {np.sqrt(0.6 * source):.9e}",
        f"onoise_spectrum = {np.sqrt(29) * 1e-9:.9e}",
        f"{unit.format(1)} = 3e-09",
        f"{unit.format(1)}.id = 3e-09",
        f"{unit.format(2)} = 4e-09",
        f"{unit.format(2)}.id = 4e-09",
        f"{coil} = 2e-09",
        f"{coil}_thermal = 2e-09",
    ]
    (directory / "contributors.txt").write_text("\n".join(lines) + "\n")


def twotone_folder(directory):
    start = 1e-6
    for name, level in (("lo", -30.0), ("hi", -25.0)):
        time = np.arange(start - 1e-9, start + 201e-9, 4.7e-12)
        x = sum(available_amplitude(level) * np.cos(TWO_PI * f * time) for f in (895e6, 905e6))
        y = 2.0 * x - 2.0 * 4 / (3 * available_amplitude(0.0) ** 2) * x**3
        write_wrdata(directory / f"tones_{name}.txt", "time", time, {"outp": 0.9 + y / 2, "outn": 0.9 - y / 2})
    (directory / "levels.txt").write_text(f"lo -30\nhi -25\nt0 {start:.9e}\n")


def compression_folder(directory):
    lines = ["t0 1e-07"]
    time = np.arange(79e-9, 120.5e-9, 19e-12)
    for index, level in enumerate((-40, -38, -30, -20, -10, -6, -4), start=1):
        x = available_amplitude(level) * np.cos(TWO_PI * 900e6 * time)
        y = 3.0 * x - 12.0 * x**3
        write_wrdata(directory / f"tone_{index}.txt", "time", time, {"outp": 0.7 + y / 2, "outn": 0.7 - y / 2})
        lines.append(f"tone_{index} {level}")
    (directory / "compression_levels.txt").write_text("\n".join(lines) + "\n")


def drains_folder(directory):
    start = 1e-7
    time = np.arange(start - 1e-9, start + 201e-9, 4.7e-12)
    x = sum(available_amplitude(-20.0) * np.cos(TWO_PI * f * time) for f in (895e6, 905e6))
    columns = {}
    for (plus, minus), gain, iip3 in ((("outp", "outn"), 2.0, 0.0), (("dp", "dn"), 3.0, 4.0)):
        y = gain * x - gain * 4 / (3 * available_amplitude(iip3) ** 2) * x**3
        columns.update({plus: 0.9 + y / 2, minus: 0.9 - y / 2})
    write_wrdata(directory / "tones.txt", "time", time, columns)
    (directory / "level.txt").write_text(f"level -20\nt0 {start:.9e}\n")


def function_folder(directory):
    tone, end = 20e-6, 20.3e-6
    time = np.concatenate((np.arange(0, tone, 5e-9), np.arange(tone, end, 4e-12), [end]))
    vdd = 1.8 * np.clip(time / 1e-6, 0, 1)
    vg = 0.8 - 0.3 * np.exp(-np.clip(time - 0.99e-6, 0, None) / 0.5e-6)
    output = 2 * available_amplitude(-40) * np.sin(TWO_PI * 900e6 * (time - tone)) * (time >= tone)
    columns = {"vdd": vdd, "vg": vg, "sa": np.full(time.size, 0.9), "sb": np.full(time.size, 0.9)}
    columns.update({"outp": 0.8 + output / 2, "outn": 0.8 - output / 2})
    write_wrdata(directory / "function.txt", "time", time, columns)
    (directory / "function_levels.txt").write_text(f"vdd_final 1.8\nt_tone {tone:.9e}\np_tone -40\nt_end {end:.9e}\n")


def power_folder(directory):
    (directory / "power.txt").write_text("gain 0.0182\nlinearity 0.0195\ni_servo 2.5e-4\n")


def servo_folder(directory):
    columns = {"vg": [0.6], "vg_mirror": [0.7], "sa": [0.9], "sb": [0.9], "vdd": [1.8]}
    write_wrdata(directory / "servo_op.txt", "v(net1)", [1.8], columns)


SCRIPTS = {
    "ac": (ac_folder, {"gain_db", "s11_db", "zin_re_ohm", "zin_im_ohm"}),
    "compression": (compression_folder, {"gain_db", "p1db_dbm", "output_at_p1db_v", "expansion_db"}),
    "drains": (
        drains_folder,
        {"level_dbm", "drain_gain_db", "drain_im3_dbc", "drain_iip3_dbm", "out_gain_db", "out_im3_dbc", "out_iip3_dbm"},
    ),
    "noise": (noise_folder, {"nf_db"}),
    "contributors": (contributors_folder, {"noise_factor", "share_xcore_xm1a", "share_xlgp_r1", "share_rest"}),
    "twotone": (twotone_folder, {"iip3_dbm", "iip3_hi_dbm", "im3_slope", "im3_dbc"}),
    "function": (function_folder, {"settle_us", "gain_db"}),
    "power": (power_folder, {"gain_mode_mw", "linearity_mode_mw", "i_servo_ma"}),
    "servo": (servo_folder, {"vg_v", "null_error_mv", "replica_drop_mv"}),
}


def run(name, directory, *arguments, log="op_clean.log"):
    if log and not (directory / "run.log").exists():
        shutil.copy(CASES / log, directory / "run.log")
    environment = {"PATH": "/usr/bin:/bin"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run(
        [sys.executable, "-m", "measure", name, *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures_of(stdout):
    lines = stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), stdout
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_script_prints_its_figures(tmp_path, name):
    build, expected = SCRIPTS[name]
    build(tmp_path)
    result = run(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures_of(result.stdout)) == expected


def test_figures_carry_the_expected_values(tmp_path):
    for build, _ in SCRIPTS.values():
        build(tmp_path)
    values = {}
    for name in SCRIPTS:
        values[name] = figures_of(run(name, tmp_path).stdout)
    assert values["ac"]["gain_db"] == pytest.approx(20 * np.log10(6.0), abs=1e-4)
    assert values["twotone"]["iip3_dbm"] == pytest.approx(0.0, abs=0.1)
    assert values["function"]["gain_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)
    assert values["function"]["settle_us"] == pytest.approx(0.5 * np.log(0.3 / 5e-3), abs=0.01)
    assert values["power"]["gain_mode_mw"] == pytest.approx(18.2)
    assert values["contributors"]["noise_factor"] == pytest.approx(1.6, rel=1e-6)
    assert values["contributors"]["share_xcore_xm1a"] == pytest.approx(0.6 * 25 / 29, rel=1e-5)
    assert values["contributors"]["share_xlgp_r1"] == pytest.approx(0.6 * 4 / 29, rel=1e-5)
    assert values["compression"]["gain_db"] == pytest.approx(20 * np.log10(3.0), abs=0.01)
    # Each tone of a cubic falls by 3 A^2 / A_iip3^2, with -20 dBm against +4 and 0 dBm
    assert values["drains"]["drain_gain_db"] == pytest.approx(20 * np.log10(3.0 * (1 - 3 * 10**-2.4)), abs=0.01)
    assert values["drains"]["out_gain_db"] == pytest.approx(20 * np.log10(2.0 * (1 - 3 * 10**-2.0)), abs=0.01)


@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_script_fails_on_an_empty_folder(tmp_path, name):
    result = run(name, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "is missing" in result.stderr


@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_script_fails_without_a_run_log(tmp_path, name):
    SCRIPTS[name][0](tmp_path)
    result = run(name, tmp_path, log=None)
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr


@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_script_fails_after_a_transient_operating_point(tmp_path, name):
    SCRIPTS[name][0](tmp_path)
    result = run(name, tmp_path, log="op_fallback.log")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Transient op started" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["acc"], ["ac", "--servoo"]])
def test_unknown_command_or_option_fails(tmp_path, arguments):
    ac_folder(tmp_path)
    servo_folder(tmp_path)
    shutil.copy(CASES / "op_clean.log", tmp_path / "run.log")
    result = subprocess.run(
        [sys.executable, "-m", "measure", *arguments],
        cwd=ROOT,
        env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "usage" in result.stderr


def test_script_fails_without_signoff_dir():
    result = run("ac", None, log=None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("name", ["ac", "compression", "contributors", "drains", "noise", "twotone"])
def test_servo_option_adds_the_servo_check(tmp_path, name):
    SCRIPTS[name][0](tmp_path)
    assert run(name, tmp_path, "--servo").returncode != 0

    servo_folder(tmp_path)
    result = run(name, tmp_path, "--servo")
    assert result.returncode == 0, result.stderr
    assert {"vg_v", "null_error_mv"} <= set(figures_of(result.stdout))


def test_servo_option_accepts_recovered_stepping(tmp_path):
    ac_folder(tmp_path)
    servo_folder(tmp_path)
    (tmp_path / "run.log").write_text("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n")
    assert run("ac", tmp_path).returncode == 0
    result = run("ac", tmp_path, "--servo")
    assert result.returncode == 0, result.stderr


def test_package_needs_numpy_alone():
    code = (
        "import sys; sys.path.insert(0, sys.argv[1]);"
        "import measure.ac, measure.compression, measure.drains, measure.noise, measure.twotone, measure.function, measure.power, measure.servo, measure.post;"
        "assert 'scipy' not in sys.modules"
    )
    subprocess.run([sys.executable, "-c", code, str(ROOT)], check=True, timeout=60)
