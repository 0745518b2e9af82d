# ----------------------------------------------------------------------------
# table.py  reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import pathlib

import numpy as np


class MeasureError(Exception):
    pass


def read(path, columns, least_rows=2):
    """Columns of a table written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty table")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    width = len(header)
    try:
        data = np.array([[float(word) for word in row] for row in rows if len(row) == width], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if len(data) != len(rows):
        raise MeasureError(f"{path}: a row has other than {width} values")
    if len(data) < least_rows:
        raise MeasureError(f"{path}: {len(data)} rows, at least {least_rows} needed")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in columns}


def show(name, value):
    print(f"{name} = {value:.6g}")
