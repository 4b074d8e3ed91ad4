# Model command plumbing

import pytest

from model import bench
from model.common import ModelError


def test_top_level_drops_leaf_includes():
    text = bench.top_level()
    assert ".subckt cisna " in text and ".subckt cisna_open " in text
    assert ".include" not in text.lower()


def test_two_tone_deck_takes_the_mode_pin(tmp_path):
    folder = bench.two_tone_folder(tmp_path, "tones", tmp_path / "header.spice", tmp_path / "cells.spice", "gain")
    deck = (folder / "deck.sp").read_text()
    assert "vmode mode_drive 0 {mode_level}" in deck and ".include setup.spice" in deck
    assert ".param mode_level=0" in (folder / "setup.spice").read_text()


def test_two_tone_deck_that_changed_fails(tmp_path, monkeypatch):
    changed = tmp_path / "iip3_linear.sp"
    changed.write_text(bench.TWO_TONE_DECK.read_text().replace("vmode mode_drive 0 {vdd}", "vmode mode_drive 0 1.8"))
    monkeypatch.setattr(bench, "TWO_TONE_DECK", changed)
    with pytest.raises(ModelError, match="one top-level include and one mode source"):
        bench.two_tone_folder(tmp_path, "tones", tmp_path / "h", tmp_path / "c", "gain")


def test_missing_signoff_variable_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_NETLIST is not set"):
        bench.environment()


def test_failed_run_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text("* broken\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\nquit 1\n.endc\n.end\n")
    with pytest.raises(ModelError):
        bench.run(folder)


class Finished:
    def wait(self):
        return 0


def test_fallback_before_the_sweeps_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + bench.SWEEP_MARKER + "\n")
    with pytest.raises(ModelError, match="operating point not trustworthy"):
        bench.finish(tmp_path, Finished())


def test_fallback_within_the_sweeps_passes(tmp_path):
    (tmp_path / "run.log").write_text("op done\n" + bench.SWEEP_MARKER + "\nNote: Transient op started\n")
    bench.finish(tmp_path, Finished())


def test_fallback_in_a_deck_without_sweeps_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(ModelError, match="operating point not trustworthy"):
        bench.finish(tmp_path, Finished())
