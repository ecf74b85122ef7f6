import pathlib

import numpy as np
import pytest

from krel.spicedata import read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# NGSPICE LAYOUT

def test_real_vectors_share_the_axis():
    axis, (source, output) = read_wrdata(CASES / "wrdata_tran_two.txt", 2)
    assert axis.tolist() == [0.0, 1e-10, 2e-10, 4e-10]
    assert source[1] == pytest.approx(6.28318489e-04)
    assert output[1] == pytest.approx(3.94920484e-07)


def test_complex_vectors_keep_their_phase():
    axis, (source, output) = read_wrdata(CASES / "wrdata_ac_two.txt", 2, complex_values=True)
    assert axis.tolist() == pytest.approx([1e3, 3.16227766e3, 1e4])
    assert source == pytest.approx([1, 1, 1])
    assert output[2] == pytest.approx(9.99900205e-01 - 9.98926766e-03j)
    assert output[2].imag < 0


def test_single_complex_vector():
    axis, (output,) = read_wrdata(CASES / "wrdata_ac_one.txt", 1, complex_values=True)
    assert axis.size == 3
    assert np.iscomplexobj(output)


# WRONG LAYOUT OR COUNT

@pytest.mark.parametrize("name, count, complex_values", [
    ("wrdata_ac_two.txt", 2, False),
    ("wrdata_ac_two.txt", 1, True),
    ("wrdata_tran_two.txt", 1, False),
    ("wrdata_tran_two.txt", 3, False),
])
def test_wrong_column_count_fails(name, count, complex_values):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(CASES / name, count, complex_values)


@pytest.mark.parametrize("count", [0, -1, 1.5, None])
def test_bad_count_fails(count):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_ac_one.txt", count)


# GARBLED FILES

@pytest.mark.parametrize("name, message", [
    ("garbled_short_row.txt", "columns"),
    ("garbled_text_field.txt", "non-numeric"),
    ("garbled_axes_differ.txt", "axis"),
    ("garbled_empty.txt", "empty"),
    ("no_such_file.txt", "missing"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, 2)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 1.0e+00  2.0e+00 \n 2.0e+00  nan \n")
    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(path, 1)
