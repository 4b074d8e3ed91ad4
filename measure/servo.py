# Servo operating point check

from pathlib import Path

from measure.common import MeasureError, finite, note
from measure.files import read_wrdata
from measure.runlog import check_log

GATE_RANGE_V = 0.3
NULL_LIMIT_V = 1e-3

# Least drop across RA and RB. About 0.27 V at the null at typical, so 50 mV means
# that the replica sums carry under a fifth of their null current.
REPLICA_DROP_V = 0.05


def replica_drop(vdd, sa, sb):
    """Smaller drop across the replica loads, raising MeasureError when the sums are starved."""
    drop = min(vdd - sa, vdd - sb)
    if drop < REPLICA_DROP_V:
        raise MeasureError(
            f"replica sums starved: vdd - sa is {1e3 * (vdd - sa):.1f} mV and vdd - sb is "
            f"{1e3 * (vdd - sb):.1f} mV, the smaller under {1e3 * REPLICA_DROP_V:g} mV"
        )
    return drop


def figures(vg, vg_mirror, sa, sb, vdd):
    vg = finite("vg", vg)
    vg_mirror = finite("vg_mirror", vg_mirror)
    sa = finite("sa", sa)
    sb = finite("sb", sb)
    null_error = sb - sa
    drop = replica_drop(finite("vdd", vdd), sa, sb)

    if not vg_mirror - GATE_RANGE_V <= vg <= vg_mirror:
        raise MeasureError(
            f"vg {vg:.4f} V outside {vg_mirror - GATE_RANGE_V:.4f} to {vg_mirror:.4f} V "
            f"(vg_mirror - {GATE_RANGE_V:g} V to vg_mirror)"
        )
    if abs(null_error) > NULL_LIMIT_V:
        raise MeasureError(f"servo null error sb - sa is {1e3 * null_error:.3f} mV, over 1 mV")
    return {"vg_v": vg, "null_error_mv": 1e3 * null_error, "replica_drop_mv": 1e3 * drop}


def check(directory):
    """Check the servo's operating point in a run folder and return its figures.

    servo_op.txt holds one row written by wrdata after op, with wr_singlescale and
    wr_vecnames. Its first column is whatever vector ngspice takes as the operating
    point's scale and is ignored.
    """
    directory = Path(directory)
    check_log(directory)
    note("servo_op.txt: run.log clean")
    return read_point(directory)


def read_point(directory):
    """The servo figures of servo_op.txt, for a caller that has checked the log itself."""
    names = ("vg", "vg_mirror", "sa", "sb", "vdd")
    table = read_wrdata(Path(directory) / "servo_op.txt", real_names=names)
    if len(table) != 1:
        raise MeasureError(f"servo_op.txt: {len(table)} rows, expected one")
    note("servo_op.txt: operating point read")
    return figures(*(table[name][0] for name in names))
