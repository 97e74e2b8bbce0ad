from pathlib import Path

import numpy as np


# READING

def read(path, names, error, least_rows=2):
    """{column: array} of an ngspice wrdata file written with wr_vecnames, names in lower case.

    The first column is the scale (time, or frequency in an AC run), which must rise. Without wr_singlescale every
    vector brings its own copy of the scale, which must repeat the first and is dropped. Raises error
    (an exception class) for a file that cannot be read, a missing header, a line that is not a row of
    numbers under the header, a value that is not finite, fewer than least_rows rows, or a missing
    column of names.
    """
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror or failure}") from None
    header = [name.lower() for name in lines[0].split()] if lines else []
    if not header or any(number(name) for name in header):
        raise error(f"{path}: the first line must name the columns (set wr_vecnames)")

    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) < least_rows:
        raise error(f"{path}: fewer than {least_rows} rows of data")
    try:
        table = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError:
        raise error(bad_line(path, lines, len(header))) from None
    if table.shape[1] != len(header):
        raise error(f"{path}: {table.shape[1]} values a row where the header names {len(header)}")
    finite = np.all(np.isfinite(table), axis=1)
    if not np.all(finite):
        raise error(f"{path}: a value is not finite in data row {np.argmin(finite) + 1}")

    scale = header[0]
    columns = {}
    for index, name in enumerate(header):
        if name == scale and index > 0:
            if not np.array_equal(table[:, index], table[:, 0]):
                raise error(f"{path}: column {index + 1} repeats {scale} with other values")
            continue
        columns[name] = table[:, index]
    if np.any(np.diff(columns[scale]) <= 0):
        raise error(f"{path}: {scale} does not rise")

    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise error(f"{path}: no column {', '.join(missing)}")
    return columns


def number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def bad_line(path, lines, width):
    """Where a file that numpy refused stops being a table of numbers under a header of width names."""
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if fields and len(fields) != width:
            return f"{path}:{line_number}: {len(fields)} values where the header names {width}"
        if not all(number(field) for field in fields):
            return f"{path}:{line_number}: not a number in {line.strip()!r}"
    return f"{path}: not a table of numbers"


# WAVEFORMS

def crossings(time, value, level, rising):
    """Times where value passes level in one direction, linearly interpolated."""
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, both ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))
