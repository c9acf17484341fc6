"""Reads a table that ngspice wrote with wrdata, wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


def read_table(path, columns, min_points=20):
    """Columns by name as arrays, from a file whose first line names them.

    Every name in columns must be present, and the first of them must increase
    from row to row. A short, ragged, non-numeric or non-finite table is an error.
    """
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < min_points:
        raise ValueError(f"{path}: {len(rows)} points, at least {min_points} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    table = {name: data[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(table[columns[0]]) <= 0):
        raise ValueError(f"{path}: {columns[0]} not increasing")
    return table
