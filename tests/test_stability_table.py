# Stability table tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "stability_table.py"
CORNERS = ("tt", "ss_hot")
INDUCTANCES = (0.0, 1e-9)
BENCHES = ("stability_gain", "stability_linear")


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60
    )


def figures(mu, mu_prime, common_shift=0.5):
    """Figures of one run, the common mode's factors common_shift above the differential's."""
    words = ["vg_v=0.82"]
    for excitation, shift in (("differential", 0.0), ("common", common_shift)):
        words += [
            f"mu_{excitation}={mu + shift}",
            f"mu_{excitation}_ghz=30",
            f"mu_prime_{excitation}={mu_prime + shift}",
            f"mu_prime_{excitation}_ghz=0.01",
        ]
    return ", ".join(words)


def write_log(path, values, extra=()):
    """values: {(bench, corner, inductance): (mu, mu_prime) or the words of a failed run}."""
    lines = ["Not a sign-off. Schematic of coil, buffer, bias, mode_switch, servo_ladder and 1 more"]
    for (bench, corner, inductance), value in values.items():
        words = value if isinstance(value, str) else figures(*value)
        lines.append(f"{bench} {corner} supply_inductance={inductance!r}: {words}")
    path.write_text("\n".join(lines + list(extra)) + "\n")


def sweep(factor):
    """(mu, mu') of every run from factor(bench index, corner index, inductance in nH)."""
    return {
        (bench, corner, inductance): factor(b, c, inductance * 1e9)
        for b, bench in enumerate(BENCHES)
        for c, corner in enumerate(CORNERS)
        for inductance in INDUCTANCES
    }


def table(*paths):
    return run("--corners", ",".join(CORNERS), "--inductances", ",".join(f"{value:g}" for value in INDUCTANCES), *paths)


def test_a_line_a_case_with_its_figures(tmp_path):
    print("two corners, two modes, two inductances")
    values = sweep(lambda b, c, nh: (2.0 + b + 0.1 * c + 0.01 * nh, 1.5 + b + 0.1 * c - 0.01 * nh))
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "corner mode excitation supply_nh mu mu_ghz mu_prime mu_prime_ghz"
    assert "tt gain differential 0 2 30 1.5 0.01" in lines
    assert "ss_hot linearity common 1 3.61 30 3.09 0.01" in lines
    assert len([line for line in lines if line.split()[0] in CORNERS]) == 16
    assert "mu and mu_prime above 1 in every case that ran" in lines


@pytest.mark.parametrize("order", [(1.2, 1.4), (1.4, 1.2)])
def test_lowest_over_the_cases_in_either_order(tmp_path, order):
    print(f"mu at tt and ss_hot of {order}")
    values = sweep(lambda b, c, nh: (order[c] + b + nh, 3.0 - c - 0.5 * nh + 0.1 * b))
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode == 0, result.stderr
    corner = "tt" if order[0] < order[1] else "ss_hot"
    assert f"lowest mu {min(order):g} at 30 GHz in {corner} gain differential 0 nH, over 16 of 16 cases" in result.stdout
    assert "lowest mu_prime 1.5 at 0.01 GHz in ss_hot gain differential 1 nH, over 16 of 16 cases" in result.stdout


@pytest.mark.parametrize("factors", [(0.8, 2.0), (2.0, 0.8)])
def test_factor_below_one_is_named(tmp_path, factors):
    print(f"mu and mu_prime of {factors} in one case")
    values = sweep(lambda b, c, nh: (2.0, 2.0))
    values[("stability_linear", "ss_hot", 1e-9)] = factors
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode == 0, result.stderr
    assert "mu or mu_prime at or below 1 in 1 of 16 cases: ss_hot linearity differential 1" in result.stdout


def test_runs_split_over_two_logs(tmp_path):
    values = sweep(lambda b, c, nh: (2.0, 2.0))
    write_log(tmp_path / "gain.txt", {key: value for key, value in values.items() if key[0] == "stability_gain"})
    write_log(tmp_path / "linear.txt", {key: value for key, value in values.items() if key[0] == "stability_linear"})
    result = table(tmp_path / "gain.txt", tmp_path / "linear.txt")
    assert result.returncode == 0, result.stderr
    assert "over 16 of 16 cases" in result.stdout


def test_failed_run_is_recorded_and_fails(tmp_path):
    values = sweep(lambda b, c, nh: (2.0, 2.0))
    values[("stability_linear", "ss_hot", 0.0)] = "the post of bench stability_linear exited with 1: operating point not trustworthy"
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert "ss_hot linearity differential 0 failed: the post of bench stability_linear exited with 1: operating point not trustworthy" in lines
    assert "ss_hot linearity common 0 failed: the post of bench stability_linear exited with 1: operating point not trustworthy" in lines
    assert "over 14 of 16 cases" in result.stdout
    assert "2 of 16 cases gave no figures" in result.stderr


def test_missing_run_fails(tmp_path):
    values = sweep(lambda b, c, nh: (2.0, 2.0))
    del values[("stability_gain", "tt", 1e-9)]
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode == 1
    assert "tt gain differential 1 failed: no run in the log" in result.stdout.splitlines()


@pytest.mark.parametrize(
    "words, fault",
    [
        ("mu_differential=2, mu_differential_ghz=30", "printed no mu_prime_differential"),
        (figures(2.0, 2.0).replace("mu_prime_common=2.5", "mu_prime_common=abc"), "printed a figure that is not a number"),
        (figures(2.0, 2.0).replace("mu_common=2.5", "mu_common=nan"), "printed a figure that is not finite"),
    ],
)
def test_garbled_figures_fail(tmp_path, words, fault):
    values = sweep(lambda b, c, nh: (2.0, 2.0))
    values[("stability_gain", "tt", 0.0)] = words
    write_log(tmp_path / "log.txt", values)
    result = table(tmp_path / "log.txt")
    assert result.returncode == 1
    assert fault in result.stdout


def test_run_given_twice_fails(tmp_path):
    values = sweep(lambda b, c, nh: (2.0, 2.0))
    write_log(tmp_path / "log.txt", values, extra=[f"stability_gain tt supply_inductance=0.0: {figures(2.0, 2.0)}"])
    result = table(tmp_path / "log.txt")
    assert result.returncode != 0
    assert "appears twice" in result.stderr


def test_missing_log_fails(tmp_path):
    result = table(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "absent.txt is missing" in result.stderr
