"""Readers of the text tables that the benches write."""

import numpy as np


def read_rows(path, fields, header=None):
    """Rows of whitespace-separated numbers, `fields` to a row, as a 2-D array.

    Blank lines and lines starting with '#' are skipped, and so is a first row equal to
    `header` (a tuple of column names). Anything else that isn't a full row of finite
    numbers is an error.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if not rows and header is not None and tuple(words) == tuple(header):
                continue
            if len(words) != fields:
                raise ValueError(f"{path}:{number}: expected {fields} fields, got '{line.strip()}'")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value that is not finite")
    return table


def read_named(path):
    """An ngspice wrdata file written with wr_vecnames: (column names, 2-D array).

    Every row must have one number for each name, and every number must be finite.
    """
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows do not match the header of {len(names)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as problem:
        raise ValueError(f"{path}: unparsed value ({problem})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value that is not finite")
    return names, table
