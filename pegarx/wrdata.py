"""Reading ngspice wrdata files."""

import numpy as np


class DataError(ValueError):
    """A data file that is missing, short or garbled."""


def read(path, names, complex_values=False, rows=None):
    """Return the scale and a dict of vectors written by `wrdata path names...`."""
    width = 3 if complex_values else 2
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"{path}: {error}") from error
    if table.shape[1] != width * len(names):
        raise DataError(f"{path}: {table.shape[1]} columns, expected {width * len(names)} "
                        f"for {len(names)} vectors")
    if rows is not None and table.shape[0] != rows:
        raise DataError(f"{path}: {table.shape[0]} rows, expected {rows}")
    if table.shape[0] < 2:
        raise DataError(f"{path}: fewer than two rows")
    scale = table[:, 0]
    vectors = {}
    for index, name in enumerate(names):
        column = table[:, index * width:(index + 1) * width]
        if not np.array_equal(column[:, 0], scale):
            raise DataError(f"{path}: vector {name} has its own scale")
        vectors[name] = column[:, 1] + 1j * column[:, 2] if complex_values else column[:, 1]
    if not np.all(np.diff(scale) > 0):
        raise DataError(f"{path}: scale is not increasing")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: holds a value that is not finite")
    return scale, vectors
