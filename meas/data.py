import math
from pathlib import Path

import numpy as np


class BenchDataError(Exception):
    pass


def read_columns(path, columns):
    """The numeric table that ngspice's wrdata wrote, with exactly the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchDataError(f"{path}:{number} is not a row of numbers: {line.strip()[:60]!r}") from None
        if len(row) != columns:
            raise BenchDataError(f"{path}:{number} has {len(row)} columns, not {columns}")
        if not all(math.isfinite(value) for value in row):
            raise BenchDataError(f"{path}:{number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise BenchDataError(f"{path} holds fewer than two rows")
    return np.array(rows)


def read_ac(path, vectors, sweeps=1):
    """Frequency and the named complex vectors of an AC wrdata file (frequency, real, imaginary for each).

    A file that several sweeps appended to gives each vector as one row a sweep.
    """
    table = read_columns(path, 3 * len(vectors))
    starts = [0, *(np.nonzero(np.diff(table[:, 0]) < 0)[0] + 1)]
    if len(starts) != sweeps or len(table) % sweeps:
        raise BenchDataError(f"{path} holds {len(starts)} sweeps, not {sweeps} of equal length")
    table = table.reshape(sweeps, len(table) // sweeps, -1)
    frequency = table[0, :, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BenchDataError(f"{path}: the frequencies do not rise")
    for index in range(len(vectors)):
        if not np.allclose(table[:, :, 3 * index], frequency):
            raise BenchDataError(f"{path}: the vectors and sweeps do not share one frequency scale")
    values = {name: table[:, :, 3 * index + 1] + 1j * table[:, :, 3 * index + 2] for index, name in enumerate(vectors)}
    if sweeps == 1:
        values = {name: value[0] for name, value in values.items()}
    return frequency, values


def read_tran(path, vectors):
    """Time and the named real vectors of a transient wrdata file (time, value for each)."""
    table = read_columns(path, 2 * len(vectors))
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchDataError(f"{path}: the times do not rise")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(vectors)}
