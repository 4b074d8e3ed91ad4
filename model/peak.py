# Peak of the IIP3 against the gate bias

import math

from model.common import ModelError


def offsets_mv(text):
    """Offsets from a comma list or from low:high:step, in whole mV."""
    try:
        if ":" in text:
            low, high, step = (int(value) for value in text.split(":"))
            if step <= 0 or high < low:
                raise ValueError
            return list(range(low, high + 1, step))
        return [int(value) for value in text.split(",")]
    except ValueError:
        raise ModelError(f"offsets {text!r} are neither a comma list nor low:high:step in mV") from None


def share(offsets, part, parts):
    """Every parts-th offset from the part-th, so that the runs of one curve split evenly."""
    if not 0 <= part < parts:
        raise ModelError(f"part {part} is outside 0 to {parts - 1}")
    return offsets[part::parts]


def vertex(points):
    """Offset of the peak from three (offset, IIP3 in dBm) points.

    Near the cancellation the third-order product is close to linear in the offset,
    so the reciprocal of the intercept power is a parabola in it, and its vertex is
    the peak.
    """
    if len(points) != 3:
        raise ModelError(f"a vertex needs three points, not {len(points)}")
    (x0, p0), (x1, p1), (x2, p2) = sorted(points)
    y0, y1, y2 = (10 ** (-p / 10) for p in (p0, p1, p2))
    if not x0 < x1 < x2:
        raise ModelError("the three points share an offset")

    # Divided differences of the parabola
    slope_low = (y1 - y0) / (x1 - x0)
    slope_high = (y2 - y1) / (x2 - x1)
    curvature = (slope_high - slope_low) / (x2 - x0)
    if not curvature > 0:
        raise ModelError(f"the points at {x0}, {x1} and {x2} mV do not bracket a peak")
    return (x0 + x1) / 2 - slope_low / (2 * curvature)


def search(evaluate, coarse, step):
    """Best offset of one sample: a coarse grid, then the vertex and its neighbours at step.

    evaluate(offset) gives the IIP3 in dBm at an offset in whole mV. Returns the
    points evaluated, the vertex and the best point among them.
    """
    points = {offset: evaluate(offset) for offset in coarse}
    best = max(points, key=points.get)
    index = coarse.index(best)
    if index in (0, len(coarse) - 1):
        raise ModelError(f"the best coarse offset {best} mV lies at the end of the grid")

    # Refine about the vertex of the best point and its neighbours
    around = [(offset, points[offset]) for offset in coarse[index - 1:index + 2]]
    peak = vertex(around)
    centre = step * round(peak / step)
    for offset in (centre - step, centre, centre + step):
        if offset not in points:
            points[offset] = evaluate(offset)
    best = max(points, key=points.get)
    return points, peak, best


def crossing(curve, level, side):
    """Offset where the curve falls through level on one side of its peak, by linear interpolation.

    curve is a list of (offset, IIP3 in dBm) sorted by offset. Returns None when the
    curve stays above level to the end of its range on that side.
    """
    if not curve:
        raise ModelError("the curve is empty")
    offsets = [point[0] for point in curve]
    if offsets != sorted(offsets) or len(set(offsets)) != len(offsets):
        raise ModelError("the curve's offsets are not strictly rising")
    values = [point[1] for point in curve]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("the curve holds a value that is not finite")
    top = values.index(max(values))
    if values[top] < level:
        raise ModelError(f"the curve peaks at {values[top]:.2f} dBm, below {level:g} dBm")

    step = -1 if side == "low" else 1
    index = top
    while 0 <= index + step < len(curve):
        inner, outer = curve[index], curve[index + step]
        if outer[1] < level:
            fraction = (inner[1] - level) / (inner[1] - outer[1])
            return inner[0] + fraction * (outer[0] - inner[0])
        index += step
    return None
