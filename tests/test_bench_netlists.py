# Bench copies of the top level

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    """Element lines of one subcircuit, without comments, blank lines or its header."""
    lines = []
    inside = False
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(" ".join(fields))
    raise AssertionError(f"{path} has no complete subcircuit {name}")


def test_mirror_loop_bench_matches_top_level():
    print("mirror loop bench against cisna_open")
    top = subcircuit("circuits/cisna.spice", "cisna_open")
    bench = subcircuit("benches/mirror_loop.sp", "cisna_mirror_open")
    ota = "xota sb sa ota_out ib_ota en vdd vss servo_ota"
    assert ota in top
    assert "xota sb sa vg ib_ota en mirror follower_gate vdd vss servo_ota_open" in bench
    assert sorted(line for line in top if line != ota) == sorted(line for line in bench if not line.startswith("xota "))


def element_lines(path):
    """Every line of a deck but comments and blank lines, fields joined by one space."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("*"):
            lines.append(" ".join(fields))
    return lines


def test_stability_decks_differ_only_in_mode_and_servo_point():
    print("stability_linear against stability_gain")
    gain = element_lines("benches/stability_gain.sp")
    linear = element_lines("benches/stability_linear.sp")
    assert "vmode mode_drive 0 0" in gain
    assert "vmode mode_drive 0 {vdd}" in linear
    servo = [line for line in linear if line.startswith(".nodeset") or line.startswith("let ") or "servo_op.txt" in line]
    assert len(servo) == 7
    assert [line for line in linear if line not in servo] == [
        "vmode mode_drive 0 {vdd}" if line == "vmode mode_drive 0 0" else line for line in gain
    ]


def test_stability_linear_starts_the_servo_as_the_gain_bench_does():
    print("stability_linear guesses against ac_linear")
    nodeset = [line for line in element_lines("benches/ac_linear.sp") if line.startswith(".nodeset")]
    stability = [line for line in element_lines("benches/stability_linear.sp") if line.startswith(".nodeset")]
    assert len(nodeset) == 1 and len(stability) == 1
    assert set(nodeset[0].split()[1:]) <= set(stability[0].split()[1:])


def test_every_deck_prints_its_processor_time_last():
    print("checking the last lines of each deck's last control section")
    for path in sorted((ROOT / "benches").glob("*.sp")):
        text = path.read_text()
        last = text[text.rindex("\n.control") :]
        lines = [line.strip() for line in last[: last.index("\n.endc")].splitlines() if line.strip()]
        assert lines[-2:] == ["echo cpu: ngspice status", "shell cat /proc/$$/stat"], path.name
