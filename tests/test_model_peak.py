# Peak search and window edges

import math

import pytest

from model import peak
from model.common import ModelError

# Product linear in the offset about a cancellation at PEAK mV
PEAK = -53.3
FLOOR = 4.0


def curve_dbm(offset):
    return 20.0 - 10.0 * math.log10((offset - PEAK) ** 2 + FLOOR)


def test_offsets_from_a_range_and_a_list():
    assert peak.offsets_mv("-100:20:2")[:3] == [-100, -98, -96]
    assert peak.offsets_mv("-100:20:2")[-1] == 20 and len(peak.offsets_mv("-100:20:2")) == 61
    assert peak.offsets_mv("-60,-50") == [-60, -50]


@pytest.mark.parametrize("text", ["-100:20", "-100:20:0", "20:-100:2", "a,b", ""])
def test_garbled_offsets_fail(text):
    with pytest.raises(ModelError):
        peak.offsets_mv(text)


def test_parts_cover_every_offset_once():
    offsets = peak.offsets_mv("-100:20:2")
    parts = [peak.share(offsets, part, 4) for part in range(4)]
    assert sorted(sum(parts, [])) == offsets
    assert parts[1][:2] == [-98, -90]
    with pytest.raises(ModelError):
        peak.share(offsets, 4, 4)


def test_vertex_of_a_linear_product():
    points = [(offset, curve_dbm(offset)) for offset in (-60, -50, -40)]
    assert peak.vertex(points) == pytest.approx(PEAK, abs=1e-9)
    assert peak.vertex(list(reversed(points))) == pytest.approx(PEAK, abs=1e-9)


def test_vertex_of_an_asymmetric_bracket():
    points = [(offset, curve_dbm(offset)) for offset in (-90, -50, -44)]
    assert peak.vertex(points) == pytest.approx(PEAK, abs=1e-9)


def test_vertex_without_a_peak_fails():
    with pytest.raises(ModelError, match="do not bracket a peak"):
        peak.vertex([(-60, 1.0), (-50, 0.0), (-40, 1.0)])
    with pytest.raises(ModelError, match="three points"):
        peak.vertex([(-60, 1.0), (-50, 2.0)])


def test_search_lands_on_the_nearest_step():
    calls = []

    def evaluate(offset):
        calls.append(offset)
        return curve_dbm(offset)

    points, vertex, best = peak.search(evaluate, peak.offsets_mv("-90:-10:10"), 2)
    assert vertex == pytest.approx(PEAK, abs=1e-9)
    assert best == -54
    assert sorted(set(calls)) == sorted(calls) and len(calls) == 12
    assert {-56, -54, -52} <= set(points)


def test_search_with_the_peak_at_the_grid_end_fails():
    with pytest.raises(ModelError, match="end of the grid"):
        peak.search(curve_dbm, peak.offsets_mv("-40:0:10"), 2)


def test_crossings_of_a_triangle():
    curve = [(offset, 10.0 - abs(offset + 50) * 0.5) for offset in range(-100, 22, 2)]
    assert peak.crossing(curve, 4.0, "low") == pytest.approx(-62.0)
    assert peak.crossing(curve, 4.0, "high") == pytest.approx(-38.0)


def test_lopsided_curve_keeps_its_sides_apart():
    curve = [(offset, 10.0 - (offset + 50) * (1.5 if offset > -50 else -0.25)) for offset in range(-100, 22, 2)]
    assert peak.crossing(curve, 4.0, "low") == pytest.approx(-74.0)
    assert peak.crossing(curve, 4.0, "high") == pytest.approx(-46.0)


def test_edge_beyond_the_range_is_none():
    curve = [(offset, 10.0 - 0.01 * (offset + 100)) for offset in range(-100, 22, 2)]
    assert peak.crossing(curve, 4.0, "low") is None
    assert peak.crossing(curve, 4.0, "high") is None


@pytest.mark.parametrize("curve, message", [
    ([], "empty"),
    ([(0, 5.0), (-2, 6.0)], "strictly rising"),
    ([(0, 5.0), (0, 6.0)], "strictly rising"),
    ([(0, 5.0), (2, float("nan"))], "not finite"),
    ([(0, 3.0), (2, 3.5)], "below 4"),
])
def test_bad_curves_fail(curve, message):
    with pytest.raises(ModelError, match=message):
        peak.crossing(curve, 4.0, "low")
