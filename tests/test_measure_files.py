# Deck output reader tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.common import MeasureError  # noqa: E402
from measure.files import read_values, read_wrdata, write_wrdata  # noqa: E402

AC_SAMPLE = """\
 frequency       vout            vout            iin             iin
 8.60000000e+08  9.31970276e-01 -2.51796904e-01  1.36059448e-03  5.03593807e-03
 9.00000000e+08  9.00000000e-01 -2.00000000e-01  1.00000000e-03  5.00000000e-03
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_the_layout_that_wrdata_writes(tmp_path):
    table = read_wrdata(write(tmp_path, AC_SAMPLE), complex_names=("vout", "iin"), scale="frequency")
    assert table.scale_name == "frequency"
    assert table.scale.tolist() == [860e6, 900e6]
    assert table["vout"][0] == pytest.approx(0.931970276 - 0.251796904j)
    assert table["iin"][1] == pytest.approx(1e-3 + 5e-3j)


def test_round_trip_keeps_real_and_complex(tmp_path):
    path = tmp_path / "round.txt"
    time = np.linspace(0, 1e-9, 7)
    write_wrdata(path, "time", time, {"outp": np.sin(time * 1e9), "vin": (1 + 2j) * time * 1e9})
    table = read_wrdata(path, real_names=("outp",), complex_names=("vin",), scale="time", min_rows=7)
    assert np.allclose(table.scale, time, rtol=1e-8, atol=0)
    assert np.allclose(table["outp"], np.sin(time * 1e9), rtol=1e-8, atol=1e-12)
    assert np.allclose(table["vin"], (1 + 2j) * time * 1e9, rtol=1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", real_names=("vout",))


def test_empty_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path, "\n \n"), real_names=("vout",))


def test_header_without_rows_fails(tmp_path):
    with pytest.raises(MeasureError, match="0 rows"):
        read_wrdata(write(tmp_path, " time outp\n"), real_names=("outp",))


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column vemf"):
        read_wrdata(write(tmp_path, AC_SAMPLE), complex_names=("vout", "vemf"))


def test_garbled_row_fails(tmp_path):
    garbled = AC_SAMPLE.replace("9.00000000e-01", "9.0000#000e-01")
    with pytest.raises(MeasureError, match="line 3: not a number"):
        read_wrdata(write(tmp_path, garbled), complex_names=("vout", "iin"))


def test_ragged_row_fails(tmp_path):
    ragged = AC_SAMPLE.rstrip("\n")[: -len(" 5.00000000e-03")] + "\n"
    with pytest.raises(MeasureError, match="line 3: 4 fields"):
        read_wrdata(write(tmp_path, ragged), complex_names=("vout", "iin"))


def test_nan_row_fails(tmp_path):
    with pytest.raises(MeasureError, match="NaN"):
        read_wrdata(write(tmp_path, " time outp\n 0 1\n 1e-9 nan\n"), real_names=("outp",))


def test_too_few_rows_fails(tmp_path):
    with pytest.raises(MeasureError, match="2 rows, at least 3"):
        read_wrdata(write(tmp_path, AC_SAMPLE), complex_names=("vout",), min_rows=3)


def test_scale_going_backwards_fails(tmp_path):
    text = " time outp\n 0 1\n 2e-9 1\n 1e-9 1\n"
    with pytest.raises(MeasureError, match="line 4: time goes backwards"):
        read_wrdata(write(tmp_path, text), real_names=("outp",))


def test_wrong_scale_name_fails(tmp_path):
    with pytest.raises(MeasureError, match="expected time"):
        read_wrdata(write(tmp_path, AC_SAMPLE), complex_names=("vout",), scale="time")


def test_real_vector_where_complex_expected_fails(tmp_path):
    text = " frequency vout\n 9e8 1\n"
    with pytest.raises(MeasureError, match="expected complex"):
        read_wrdata(write(tmp_path, text), complex_names=("vout",))


def test_complex_vector_where_real_expected_fails(tmp_path):
    with pytest.raises(MeasureError, match="expected real"):
        read_wrdata(write(tmp_path, AC_SAMPLE), real_names=("vout",))


def test_values_accept_both_row_forms(tmp_path):
    path = write(tmp_path, "lo -30\nhi = -25\n\nt0 1.2e-06\n", "levels.txt")
    assert read_values(path, required=("lo", "hi", "t0")) == {"lo": -30.0, "hi": -25.0, "t0": 1.2e-6}


@pytest.mark.parametrize(
    "text, reason",
    [
        ("lo -30\n", "missing hi"),
        ("lo -30\nhi -25\nhi -20\n", "given twice"),
        ("lo -30\nhi minus25\n", "not a number"),
        ("lo -30\nhi -25 dBm\n", "expected 'name value'"),
        ("lo -30\nhi nan\n", "hi is nan"),
        ("lo -30\nhi -25\nmid -27\n", "unexpected mid"),
    ],
)
def test_bad_values_fail(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        read_values(write(tmp_path, text, "levels.txt"), required=("lo", "hi"))
