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


def test_every_deck_prints_its_processor_time_last():
    print("checking the last lines of each deck's last control section")
    for path in sorted((ROOT / "benches").glob("*.sp")):
        text = path.read_text()
        last = text[text.rindex("\n.control") :]
        lines = [line.strip() for line in last[: last.index("\n.endc")].splitlines() if line.strip()]
        assert lines[-2:] == ["echo cpu: ngspice status", "shell cat /proc/$$/stat"], path.name
