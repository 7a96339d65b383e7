"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import numpy as np


def read(path, names, min_rows=2):
    """Columns of a wrdata file by vector name; every name must be present."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if len(lines) < 1 + min_rows:
        raise ValueError(f"{path} holds fewer than {min_rows} rows")
    header = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} has a line that is not numbers") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds nan or inf")
    columns = {}
    for name in names:
        if name not in header:
            raise ValueError(f"{path} has no column {name}")
        columns[name] = rows[:, header.index(name)]
    return columns


def complex_column(columns, name):
    return columns[name + "_re"] + 1j * columns[name + "_im"]
