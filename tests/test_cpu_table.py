# Processor time table tests

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cpu_table.py"
CASE = Path(__file__).resolve().parent / "cases" / "cpu" / "signoff"
TICKS = os.sysconf("SC_CLK_TCK")

# Seconds of each run in the case folder: ngspice ticks over TICKS, plus the post's printed time
EXPECTED_RUNS = {
    "cisna/spec/model/tt": 300.25,
    "cisna/spec/alpha/ss_hot": 20000 / TICKS + 1.0,
    "cisna/faults/swapped/run/spec/beta/tt": 7000 / TICKS,
    "cisna/spec/beta/tt": (4990 + 10) / TICKS,
    "cisna/spec/alpha/tt": (1234 + 66) / TICKS + 0.5,
}


def run(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), *options], capture_output=True, text=True)


def sections(output):
    """{section title: [rows split into words]} of the printed table."""
    found = {}
    title = None
    for line in output.splitlines():
        if line.startswith("# "):
            title = line[2:].split(",")[0].split(":")[0]
            found[title] = []
        elif title and line.strip():
            found[title].append(line.split())
    return found


def copy_case(tmp_path):
    target = tmp_path / "signoff"
    shutil.copytree(CASE, target)
    return target


def test_runs_are_summed_and_listed_largest_first():
    print("reading the known case folder")
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    table = sections(result.stdout)
    runs = [(words[0], float(words[1])) for words in table["Runs"][1:]]
    assert [name for name, _ in runs] == list(EXPECTED_RUNS)
    for name, seconds in runs:
        assert seconds == pytest.approx(EXPECTED_RUNS[name], abs=0.05)
    totals = {words[0]: float(words[1]) for words in table["Totals"]}
    assert totals["cpu_s"] == pytest.approx(sum(EXPECTED_RUNS.values()), abs=0.05)
    assert totals["cpu_min"] == pytest.approx(sum(EXPECTED_RUNS.values()) / 60, abs=0.05)
    assert totals["runs"] == 5
    assert totals["wall_s"] == 0


def test_benches_add_their_corners_and_sort_by_size():
    print("checking the bench totals, whose order is not the alphabetical one")
    table = sections(run(CASE).stdout)
    benches = [(words[0], int(words[1]), float(words[2])) for words in table["Benches"][1:]]
    alpha = EXPECTED_RUNS["cisna/spec/alpha/ss_hot"] + EXPECTED_RUNS["cisna/spec/alpha/tt"]
    assert benches[0] == ("cisna/spec/model", 1, pytest.approx(300.25, abs=0.05))
    assert benches[1] == ("cisna/spec/alpha", 2, pytest.approx(alpha, abs=0.05))
    assert [name for name, _, _ in benches[2:]] == ["cisna/faults/swapped/run/spec/beta", "cisna/spec/beta"]


def test_smaller_run_first_on_disk_still_sorts_below(tmp_path):
    print("swapping the two alpha corners' sizes")
    folder = copy_case(tmp_path)
    small = folder / "cisna/spec/alpha/ss_hot"
    large = folder / "cisna/spec/alpha/tt"
    small_log, large_log = (small / "run.log").read_text(), (large / "run.log").read_text()
    (small / "run.log").write_text(large_log)
    (large / "run.log").write_text(small_log)
    runs = [words[0] for words in sections(run(folder).stdout)["Runs"][1:]]
    assert runs.index("cisna/spec/alpha/tt") < runs.index("cisna/spec/alpha/ss_hot")


def test_deck_without_a_time_fails(tmp_path):
    print("removing the processor time from one deck's log")
    folder = copy_case(tmp_path)
    log = folder / "cisna/spec/beta/tt/run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "ngspice" not in line) + "\n")
    result = run(folder)
    assert result.returncode != 0
    assert "cisna/spec/beta/tt/run.log" in result.stderr
    assert result.stdout == ""


def test_cut_status_line_fails(tmp_path):
    print("cutting ngspice's status line short")
    folder = copy_case(tmp_path)
    log = folder / "cisna/spec/alpha/tt/run.log"
    lines = log.read_text().splitlines()
    index = lines.index("cpu: ngspice status") + 1
    lines[index] = " ".join(lines[index].split()[:12])
    log.write_text("\n".join(lines) + "\n")
    result = run(folder)
    assert result.returncode != 0
    assert "cut short or garbled" in result.stderr


def test_garbled_script_time_fails(tmp_path):
    print("garbling the post script's printed time")
    folder = copy_case(tmp_path)
    log = folder / "cisna/spec/alpha/ss_hot/post.log"
    log.write_text(log.read_text().replace("cpu: measure 1.00 s", "cpu: measure 1.0O s"))
    result = run(folder)
    assert result.returncode != 0
    assert "garbled processor time" in result.stderr


def test_missing_log_fails(tmp_path):
    print("removing a log whose command was started")
    folder = copy_case(tmp_path)
    (folder / "cisna/spec/model/tt/command.log").unlink()
    result = run(folder)
    assert result.returncode != 0
    assert "command.log is missing" in result.stderr


def test_empty_folder_fails(tmp_path):
    print("reading a folder with no logs")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no tool logs" in result.stderr


def test_file_times_give_the_wall_time(tmp_path):
    print("dating every log 100 s after its creation")
    folder = copy_case(tmp_path)
    later = time.time() + 100.0
    for log in folder.rglob("*.log"):
        os.utime(log, (later, later))
    result = run(folder, "--wall")
    assert result.returncode == 0, result.stderr
    table = sections(result.stdout)
    walls = {words[0]: float(words[2]) for words in table["Runs"][1:]}
    # Each run's logs: alpha's deck and post, the model's command, one deck elsewhere
    assert walls["cisna/spec/alpha/tt"] == pytest.approx(200.0, abs=2.0)
    assert walls["cisna/spec/model/tt"] == pytest.approx(100.0, abs=1.0)
    assert walls["cisna/spec/beta/tt"] == pytest.approx(100.0, abs=1.0)
    assert {words[0]: float(words[1]) for words in table["Totals"]}["cpu_s"] == 0


def test_other_tools_are_timed_from_their_files(tmp_path):
    print("adding a layout tool's log, which holds no processor time")
    folder = copy_case(tmp_path)
    lvs = folder / "lna_core/lvs"
    lvs.mkdir(parents=True)
    (lvs / "netgen.log.cmd").write_text("cd /project/build/signoff/lna_core/lvs && netgen -batch lvs a b\n")
    (lvs / "netgen.log").write_text("Circuits match uniquely.\n")
    later = time.time() + 30.0
    os.utime(lvs / "netgen.log", (later, later))
    result = run(folder)
    assert result.returncode == 0, result.stderr
    walls = {words[0]: float(words[2]) for words in sections(result.stdout)["Runs"][1:]}
    assert walls["lna_core/lvs"] == pytest.approx(30.0, abs=1.0)
