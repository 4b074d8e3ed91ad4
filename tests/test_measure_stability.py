# Two-port stability tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import stability  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.files import write_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^[a-z_]+ = -?[0-9.]+(e[+-][0-9]+)?$")

SIDE_OHM = 50.0
BLOCK_FARAD = 10e-9
PINS = ("inp", "inn", "outp", "outn")

# The output is driven weaker and turned, so that the two ports' waves differ
DRIVES = {
    "differential_input": (0.5, -0.5, 0, 0),
    "differential_output": (0, 0, 0.2j, -0.2j),
    "common_input": (0.5, 0.5, 0, 0),
    "common_output": (0, 0, 0.2j, 0.2j),
}

# A transistor-like two-port with mu and mu' below 1, both ports under unit reflection
ACTIVE = {"s11": 0.7 * np.exp(-0.87j), "s12": 0.08 * np.exp(1.05j), "s21": 5.0 * np.exp(2.09j), "s22": 0.5 * np.exp(-0.70j)}


def grid(points=140, stop=30e9):
    """A log sweep from 10 MHz as ngspice spreads dec 40 from 10 MHz to 30 GHz."""
    return np.logspace(7, np.log10(stop), points)


def bump(frequency, center_hz, height, width_decades=0.05):
    return height * np.exp(-(((np.log10(frequency) - np.log10(center_hz)) / width_decades) ** 2))


def constant(frequency, value):
    return np.full(frequency.size, value, dtype=complex)


def s_matrix(s11, s12, s21, s22):
    return np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


def active_s(frequency, *bumps):
    """ACTIVE with |S21| raised by each (frequency, height) of bumps."""
    gain = 1.0 + sum(bump(frequency, center, height) for center, height in bumps)
    values = {name: constant(frequency, value) for name, value in ACTIVE.items()}
    values["s21"] = values["s21"] * gain
    return s_matrix(values["s11"], values["s12"], values["s21"], values["s22"])


def matched_pad_s(frequency, loss):
    zero = constant(frequency, 0)
    through = constant(frequency, loss)
    return s_matrix(zero, through, through, zero)


def admittance_of(s, reference):
    """Y = (I - S)(I + S)^-1 / Z0, for S matrices of shape (points, 2, 2)."""
    eye = np.eye(2)
    return (eye - s) @ np.linalg.inv(eye + s) / reference


def matched_tee(loss, reference=SIDE_OHM):
    """Z parameters of a resistive tee pad matched to reference with voltage ratio loss."""
    series = reference * (1 - loss) / (1 + loss)
    shunt = 2 * reference * loss / (1 - loss**2)
    return np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)


def pins_from_sides(frequency, side_admittance):
    """Pin admittance of two equal single-ended two-ports, one a side, both to ground."""
    pins = np.zeros((frequency.size, 4, 4), dtype=complex)
    for first, second in ((0, 2), (1, 3)):
        for row, pin_row in enumerate((first, second)):
            for column, pin_column in enumerate((first, second)):
                pins[:, pin_row, pin_column] = side_admittance[..., row, column]
    return pins


def pins_from_modes(differential_s, common_s):
    """Pin admittance of a network given by its differential (100 Ohm) and common (25 Ohm) S.

    Pin currents are ip = id + ic / 2 and in = -id + ic / 2 at each port, and the mode
    voltages are vd = vp - vn and vc = (vp + vn) / 2.
    """
    differential = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]], dtype=float)
    common = np.array([[0.5, 0], [0.5, 0], [0, 0.5], [0, 0.5]])
    y_differential = admittance_of(differential_s, 2 * SIDE_OHM)
    y_common = admittance_of(common_s, SIDE_OHM / 2)
    return differential @ y_differential @ differential.T + common @ y_common @ common.T


def swap_ports(pins):
    order = [2, 3, 0, 1]
    return pins[:, order][:, :, order]


def write_bench(directory, frequency, pins, log="op_clean.log", terminations=(SIDE_OHM,) * 4):
    """Solve the bench: each pin fed from its source through its termination and the DC block."""
    termination = np.array(terminations)[None, :] + 1 / (2j * np.pi * frequency[:, None] * BLOCK_FARAD)
    for name, emf in DRIVES.items():
        source = np.array(emf, dtype=complex)[None, :] / termination
        matrix = pins + (1 / termination)[:, :, None] * np.eye(4)
        voltage = np.linalg.solve(matrix, source[..., None])[..., 0]
        current = (np.array(emf)[None, :] - voltage) / termination
        columns = {f"v({pin})": voltage[:, index] for index, pin in enumerate(PINS)}
        columns.update({f"i(vprobe_{pin})": current[:, index] for index, pin in enumerate(PINS)})
        write_wrdata(Path(directory) / f"{name}.txt", "frequency", frequency, columns)
    if log:
        shutil.copy(CASES / log, Path(directory) / "run.log")


def stability_circle_distance(s, side):
    """Distance from the chart's centre to the stability circle of the load or source plane."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    near, far = (s22, s11) if side == "load" else (s11, s22)
    denominator = np.abs(near) ** 2 - np.abs(delta) ** 2
    center = np.conj(near - delta * np.conj(far)) / denominator
    radius = np.abs(s12 * s21 / denominator)
    return np.abs(np.abs(center) - radius)


def nearest_unstable_load(s):
    """Smallest |gamma_L| that gives |gamma_in| >= 1, found on a polar grid."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    radius = np.linspace(0, 2, 4001)[:, None]
    angle = np.linspace(0, 2 * np.pi, 2000, endpoint=False)[None, :]
    load = radius * np.exp(1j * angle)
    reflection = s11 + s12 * s21 * load / (1 - s22 * load)
    unstable = np.abs(reflection) >= 1
    return float(radius[np.argmax(unstable.any(axis=1)), 0])


def figures_from(directory):
    return stability.from_directory(directory)


def test_matched_pad_a_side_gives_its_closed_form(tmp_path):
    print("matched tee pads of voltage ratio 0.5, one a side")
    frequency = grid()
    side = np.linalg.inv(matched_tee(0.5))[None, :, :].repeat(frequency.size, axis=0)
    write_bench(tmp_path, frequency, pins_from_sides(frequency, side))
    figures = figures_from(tmp_path)

    # With S11 = S22 = 0, mu = mu' = 1 / |S21|^2
    for mode in ("differential", "common"):
        assert figures[f"mu_{mode}"] == pytest.approx(4.0, rel=1e-6)
        assert figures[f"mu_prime_{mode}"] == pytest.approx(4.0, rel=1e-6)


def scattering_from(directory, mode):
    drives = []
    for drive in stability.DRIVES:
        _, (voltages, currents) = stability.read_drive(Path(directory) / f"{mode}_{drive}.txt")
        drives.append(stability.port_quantities(mode, voltages, currents))
    return stability.scattering(drives, stability.MODES[mode])


def test_matched_pad_reads_its_s_parameters(tmp_path):
    print("S of the tee pads in both modes")
    frequency = grid()
    side = np.linalg.inv(matched_tee(0.25))[None, :, :].repeat(frequency.size, axis=0)
    write_bench(tmp_path, frequency, pins_from_sides(frequency, side))
    expected = np.array([[0, 0.25], [0.25, 0]])
    for mode in stability.MODES:
        assert np.allclose(scattering_from(tmp_path, mode), expected[None, :, :], atol=1e-6), mode


def test_forward_and_reverse_transmission_keep_their_places(tmp_path):
    print("S of the transistor-like two-port, differential, a pad in common mode")
    frequency = grid()
    active = active_s(frequency, (1e9, 0.4))
    pad = matched_pad_s(frequency, 0.5)
    write_bench(tmp_path, frequency, pins_from_modes(active, pad))
    assert np.allclose(scattering_from(tmp_path, "differential"), active, rtol=1e-6, atol=1e-6)
    assert np.allclose(scattering_from(tmp_path, "common"), pad, atol=1e-6)


def test_conditionally_stable_two_port_reads_its_stability_circles(tmp_path):
    print("transistor-like S in both modes")
    frequency = grid()
    s = active_s(frequency)
    write_bench(tmp_path, frequency, pins_from_modes(s, s))
    figures = figures_from(tmp_path)
    load = stability_circle_distance(s[0], "load")
    source = stability_circle_distance(s[0], "source")
    assert load < 1 and source < 1
    for mode in ("differential", "common"):
        assert figures[f"mu_{mode}"] == pytest.approx(load, rel=1e-6)
        assert figures[f"mu_prime_{mode}"] == pytest.approx(source, rel=1e-6)


@pytest.mark.parametrize("terminations", [(20.0, 20.0, 80.0, 80.0), (80.0, 30.0, 20.0, 60.0)])
def test_terminations_do_not_move_the_figures(tmp_path, terminations):
    print(f"bench terminations of {terminations} Ohm")
    frequency = grid()
    pins = pins_from_modes(active_s(frequency, (1e9, 0.4)), active_s(frequency, (100e6, 0.5)))
    matched = tmp_path / "matched"
    unmatched = tmp_path / "unmatched"
    matched.mkdir()
    unmatched.mkdir()
    write_bench(matched, frequency, pins)
    write_bench(unmatched, frequency, pins, terminations=terminations)
    expected = figures_from(matched)
    for name, value in figures_from(unmatched).items():
        assert value == pytest.approx(expected[name], rel=1e-6), name


def test_stability_circle_agrees_with_a_search_of_the_load_plane():
    print("nearest unstable load on a polar grid")
    s = active_s(grid(points=2))[0]
    searched = nearest_unstable_load(s)
    assert searched == pytest.approx(stability_circle_distance(s, "load"), abs=1e-3)
    assert searched == pytest.approx(stability.stability_factors(s[None])[0][0], abs=1e-3)


@pytest.mark.parametrize("low_height, high_height", [(0.6, 0.3), (0.3, 0.6)])
def test_lowest_mu_in_either_half_of_the_sweep(tmp_path, low_height, high_height):
    print(f"S21 bumps of {low_height} at 300 MHz and {high_height} at 3 GHz")
    frequency = grid()
    s = active_s(frequency, (300e6, low_height), (3e9, high_height))
    write_bench(tmp_path, frequency, pins_from_modes(s, s))
    figures = figures_from(tmp_path)
    for side, name in (("load", "mu"), ("source", "mu_prime")):
        expected = stability_circle_distance(s, side)
        index = int(np.argmin(expected))
        peak_hz = 300e6 if low_height > high_height else 3e9
        assert abs(np.log10(frequency[index] / peak_hz)) < 0.02
        assert figures[f"{name}_differential"] == pytest.approx(expected[index], rel=1e-6)
        assert figures[f"{name}_differential_ghz"] == pytest.approx(frequency[index] / 1e9, rel=1e-6)


@pytest.mark.parametrize("unstable_mode", ["differential", "common"])
def test_modes_are_kept_apart(tmp_path, unstable_mode):
    print(f"transistor-like S in {unstable_mode} mode, a matched pad in the other")
    frequency = grid()
    active = active_s(frequency)
    pad = matched_pad_s(frequency, 0.5)
    pins = pins_from_modes(active, pad) if unstable_mode == "differential" else pins_from_modes(pad, active)
    write_bench(tmp_path, frequency, pins)
    figures = figures_from(tmp_path)
    other = "common" if unstable_mode == "differential" else "differential"
    assert figures[f"mu_{unstable_mode}"] == pytest.approx(stability_circle_distance(active[0], "load"), rel=1e-6)
    assert figures[f"mu_prime_{unstable_mode}"] == pytest.approx(stability_circle_distance(active[0], "source"), rel=1e-6)
    assert figures[f"mu_{other}"] == pytest.approx(4.0, rel=1e-6)
    assert figures[f"mu_prime_{other}"] == pytest.approx(4.0, rel=1e-6)


def test_swapped_ports_exchange_mu_and_mu_prime(tmp_path):
    print("the same network with input and output pins swapped")
    frequency = grid()
    s = active_s(frequency, (300e6, 0.6), (3e9, 0.3))
    pins = pins_from_modes(s, s)
    straight = tmp_path / "straight"
    swapped = tmp_path / "swapped"
    straight.mkdir()
    swapped.mkdir()
    write_bench(straight, frequency, pins)
    write_bench(swapped, frequency, swap_ports(pins))
    forward = figures_from(straight)
    backward = figures_from(swapped)
    assert forward["mu_differential"] != pytest.approx(forward["mu_prime_differential"], rel=1e-3)
    for mode in ("differential", "common"):
        for suffix in ("", "_ghz"):
            assert backward[f"mu_{mode}{suffix}"] == pytest.approx(forward[f"mu_prime_{mode}{suffix}"], rel=1e-6)
            assert backward[f"mu_prime_{mode}{suffix}"] == pytest.approx(forward[f"mu_{mode}{suffix}"], rel=1e-6)


@pytest.mark.parametrize("name", list(DRIVES))
def test_missing_drive_fails(tmp_path, name):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)))
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(MeasureError, match=f"{name}.txt is missing"):
        figures_from(tmp_path)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda line: line.replace(line.split()[3], "1.2.3"), "not a number"),
        (lambda line: " ".join(line.split()[:-1]), "fields, header has"),
        (lambda line: line.replace(line.split()[2], "nan"), "NaN or infinity"),
    ],
)
def test_garbled_line_fails(tmp_path, edit, message):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)))
    path = tmp_path / "common_output.txt"
    lines = path.read_text().splitlines()
    lines[40] = edit(lines[40])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        figures_from(tmp_path)


def test_missing_current_column_fails(tmp_path):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)))
    path = tmp_path / "differential_output.txt"
    table = np.loadtxt(path, skiprows=1)
    write_wrdata(path, "frequency", table[:, 0], {f"v({pin})": table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, pin in enumerate(PINS)})
    with pytest.raises(MeasureError, match=r"no column i\(vprobe_inp\)"):
        figures_from(tmp_path)


@pytest.mark.parametrize("scale, points", [(1.001, 140), (1.0, 139)])
def test_grids_that_differ_between_drives_fail(tmp_path, scale, points):
    frequency = grid()
    pins = pins_from_modes(active_s(frequency), active_s(frequency))
    write_bench(tmp_path, frequency, pins)
    other = tmp_path / "other"
    other.mkdir()
    shifted = grid(points=points) * scale
    write_bench(other, shifted, pins_from_modes(active_s(shifted), active_s(shifted)))
    shutil.copy(other / "differential_output.txt", tmp_path / "differential_output.txt")
    with pytest.raises(MeasureError, match="frequency grids of the two drives differ"):
        figures_from(tmp_path)


@pytest.mark.parametrize(
    "frequency, message",
    [
        (np.logspace(7, np.log10(20e9), 140), "does not cover"),
        (np.logspace(np.log10(20e6), np.log10(30e9), 140), "does not cover"),
        (np.logspace(7, np.log10(30e9), 70), "wider than 1/40 decade"),
    ],
)
def test_sweep_short_or_coarse_fails(tmp_path, frequency, message):
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)))
    with pytest.raises(MeasureError, match=message):
        figures_from(tmp_path)


def test_one_drive_written_twice_fails(tmp_path):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)))
    shutil.copy(tmp_path / "common_input.txt", tmp_path / "common_output.txt")
    with pytest.raises(MeasureError, match="no independent incident waves"):
        figures_from(tmp_path)


def run_script(directory, *arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure", "stability", *arguments],
        cwd=ROOT,
        env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(directory)},
        capture_output=True,
        text=True,
        timeout=120,
    )


def write_servo_point(directory):
    columns = {"vg": [0.82], "vg_mirror": [0.88], "sa": [1.487], "sb": [1.4870], "vdd": [1.8]}
    write_wrdata(Path(directory) / "servo_op.txt", "v(supply)", [1.8], columns)


def test_script_prints_every_figure(tmp_path):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), matched_pad_s(frequency, 0.5)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), result.stdout
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    names = {f"{name}_{mode}{suffix}" for name in ("mu", "mu_prime") for mode in ("differential", "common") for suffix in ("", "_ghz")}
    assert set(figures) == names
    assert figures["mu_common"] == pytest.approx(4.0, rel=1e-5)


def test_script_with_servo_prints_the_servo_point(tmp_path):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)))
    write_servo_point(tmp_path)
    result = run_script(tmp_path, "--servo")
    assert result.returncode == 0, result.stderr
    assert "vg_v = 0.82" in result.stdout
    assert "mu_differential = " in result.stdout


def test_script_with_servo_fails_without_the_servo_point(tmp_path):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)))
    result = run_script(tmp_path, "--servo")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "servo_op.txt is missing" in result.stderr


@pytest.mark.parametrize("log", ["op_fallback.log", "op_no_solution.log"])
@pytest.mark.parametrize("arguments", [[], ["--servo"]])
def test_script_fails_after_a_failed_operating_point(tmp_path, log, arguments):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)), log=log)
    write_servo_point(tmp_path)
    result = run_script(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "operating point not trustworthy" in result.stderr


def test_script_fails_without_a_run_log(tmp_path):
    frequency = grid()
    write_bench(tmp_path, frequency, pins_from_modes(active_s(frequency), active_s(frequency)), log=None)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr
