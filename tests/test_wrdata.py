import re
from pathlib import Path

import numpy as np
import pytest

import wrdata

CASES = Path(__file__).resolve().parent / "cases"


class ReadError(Exception):
    pass


def read(name, names=(), least_rows=2):
    return wrdata.read(CASES / name, list(names), ReadError, least_rows)


# GOOD FILES

def test_columns_are_read_by_name_in_lower_case():
    columns = read("wrdata_single_scale.txt", ["v(a)", "I(VDD)"])
    assert list(columns) == ["time", "v(a)", "i(vdd)"]
    assert columns["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    assert columns["v(a)"].tolist() == [1.0, 3.0, 5.0, 7.0, 9.0]
    assert columns["i(vdd)"].tolist() == [-2e-3, -4e-3, -6e-3, -8e-3, -1e-2]


def test_repeated_time_columns_without_single_scale_are_dropped():
    columns = read("wrdata_repeated_scale.txt", ["v(a)", "v(b)"])
    assert list(columns) == ["time", "v(a)", "v(b)"]
    assert columns["v(a)"].tolist() == [1.0, 2.0, 3.0]
    assert columns["v(b)"].tolist() == [5.0, 6.0, 7.0]


def test_an_ac_file_has_frequency_for_its_scale():
    columns = read("wrdata_frequency_scale.txt", ["frequency", "z_real", "z_imag"])
    assert columns["z_imag"].tolist() == [-2e6, -2e3, -1e2]


@pytest.mark.parametrize("least_rows, fails", [(5, False), (6, True)])
def test_least_rows(least_rows, fails):
    if fails:
        with pytest.raises(ReadError, match="fewer than 6 rows"):
            read("wrdata_single_scale.txt", least_rows=least_rows)
    else:
        assert len(read("wrdata_single_scale.txt", least_rows=least_rows)["time"]) == 5


# BAD FILES

@pytest.mark.parametrize("name, message", [
    ("absent.txt", "cannot read"),
    ("wrdata_empty.txt", "set wr_vecnames"),
    ("lockmeter_no_header.txt", "set wr_vecnames"),
    ("wrdata_header_only.txt", "fewer than 2 rows"),
    ("wrdata_one_row.txt", "fewer than 2 rows"),
    ("lockmeter_garbled.txt", "lockmeter_garbled.txt:4: not a number in '2.0e-11 1.2 0.62 0.58 0.0 abc 0.0 1.2'"),
    ("lockmeter_short_row.txt", "lockmeter_short_row.txt:3: 7 values where the header names 8"),
    ("wrdata_narrow_rows.txt", "3 values a row where the header names 4"),
    ("wrdata_not_a_number.txt", "not finite in data row 2"),
    ("wrdata_infinite.txt", "not finite in data row 3"),
    ("wrdata_repeated_scale_differs.txt", "column 3 repeats time"),
    ("wrdata_time_repeats.txt", "time does not rise"),
    ("wrdata_time_falls.txt", "time does not rise"),
])
def test_a_bad_file_fails_with_its_reason(name, message):
    with pytest.raises(ReadError, match=re.escape(message)):
        read(name)


def test_a_missing_column_is_named():
    with pytest.raises(ReadError, match=r"no column v\(c\), i\(x\)"):
        read("wrdata_single_scale.txt", ["v(a)", "v(c)", "i(x)"])


# WAVEFORMS

@pytest.mark.parametrize("rising, level, expected", [(True, 0.5, [1.25, 5.25]), (False, 1.5, [3.25])])
def test_crossings_are_interpolated_in_each_direction(rising, level, expected):
    time = np.arange(8.0)
    value = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0, 2.0, 2.0])
    assert wrdata.crossings(time, value, level, rising).tolist() == expected


@pytest.mark.parametrize("start, stop, expected", [(0.5, 2.5, 6.0), (0.2, 0.8, 0.6)])
def test_integral_interpolates_both_ends(start, stop, expected):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert wrdata.integral(time, 2 * time, start, stop) == pytest.approx(expected, rel=1e-12)
