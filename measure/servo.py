# Servo operating point check

from pathlib import Path

from measure.common import MeasureError, finite, note
from measure.files import read_wrdata
from measure.runlog import check_log

GATE_RANGE_V = 0.3
NULL_LIMIT_V = 1e-3


def figures(vg, vg_mirror, sa, sb):
    vg = finite("vg", vg)
    vg_mirror = finite("vg_mirror", vg_mirror)
    null_error = finite("sb", sb) - finite("sa", sa)

    if not vg_mirror - GATE_RANGE_V <= vg <= vg_mirror:
        raise MeasureError(
            f"vg {vg:.4f} V outside {vg_mirror - GATE_RANGE_V:.4f} to {vg_mirror:.4f} V "
            f"(vg_mirror - {GATE_RANGE_V:g} V to vg_mirror)"
        )
    if abs(null_error) > NULL_LIMIT_V:
        raise MeasureError(f"servo null error sb - sa is {1e3 * null_error:.3f} mV, over 1 mV")
    return {"vg_v": vg, "null_error_mv": 1e3 * null_error}


def check(directory):
    """Check the servo's operating point in a run folder and return its figures.

    servo_op.txt holds one row written by wrdata after op, with wr_singlescale and
    wr_vecnames. Its first column is whatever vector ngspice takes as the operating
    point's scale and is ignored.
    """
    directory = Path(directory)
    check_log(directory)
    table = read_wrdata(directory / "servo_op.txt", real_names=("vg", "vg_mirror", "sa", "sb"))
    if len(table) != 1:
        raise MeasureError(f"servo_op.txt: {len(table)} rows, expected one")
    note("servo_op.txt: operating point read, run.log clean")
    return figures(*(table[name][0] for name in ("vg", "vg_mirror", "sa", "sb")))
