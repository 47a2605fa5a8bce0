#==================================================================================================
# table.py  reading wrdata tables
#==================================================================================================
import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement could not be made (missing, garbled or too short input)."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file holding len(names) vectors over one scale.

    wrdata writes, for each vector, a column of the scale and a column of the values, so a row has
    2 * len(names) numbers. Returns (scale, {name: values}). Any non-numeric field, a row of the
    wrong width, a non-finite number or a scale that differs between vectors is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{lineno}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            row = [float(f) for f in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{lineno}: not a number ({exc})") from exc
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{lineno}: non-finite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    scale = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], scale):
            raise MeasureError(f"{path}: the scale of {names[k]} differs from that of {names[0]}")
    return scale, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def emit(name, value):
    """Print one figure as signoff reads it: 'name = number'."""
    if not math.isfinite(value):
        raise MeasureError(f"{name}: non-finite figure {value}")
    print(f"{name} = {value:.6g}")
