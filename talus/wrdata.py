import os
from pathlib import Path

import numpy as np


def run_dir():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("SIGNOFF_DIR is not set") from None


def read(path, vectors, complex_values=False):
    """Return the scale and each vector; wrdata writes the scale before every vector."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    width = 3 if complex_values else 2
    if data.shape[0] < 2 or data.shape[1] != width * vectors:
        raise ValueError(f"{path}: expected {vectors} vectors, found {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a finite number")
    scale = data[:, 0]
    columns = []
    for index in range(vectors):
        base = width * index
        if not np.array_equal(data[:, base], scale):
            raise ValueError(f"{path}: scales differ between vectors")
        if complex_values:
            columns.append(data[:, base + 1] + 1j * data[:, base + 2])
        else:
            columns.append(data[:, base + 1])
    return scale, columns


def read_table(path, columns):
    """Rows of numbers that a deck echoed to a file."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a finite number")
    return data.T
