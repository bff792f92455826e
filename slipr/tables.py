# ------------------------------------------------------------------------------
# slipr/tables.py  Characterised tables, reading and interpolation
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TableError(ValueError):
    """A table file or table that is missing, garbled or not finite."""


def load(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"table file missing: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"table file {path} is not JSON: {error}") from error
    for key in ("cell", "corner", "arcs", "capacitance"):
        if key not in data:
            raise TableError(f"table file {path} has no {key}")
    for arc_key, arc in data["arcs"].items():
        for kind in TABLE_KINDS:
            table(arc, kind, where=f"{path} {arc_key}")
    return data


def table(arc, kind, where=""):
    """Index arrays and values of one table kind of an arc, checked."""
    if kind not in arc:
        raise TableError(f"{where}: no {kind} table")
    try:
        index_1 = np.asarray(arc["index_1"], dtype=float)
        index_2 = np.asarray(arc["index_2"], dtype=float)
        values = np.asarray(arc[kind], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{where}: {kind} can't be read as a table: {error}") from error
    if values.shape != (index_1.size, index_2.size):
        raise TableError(f"{where}: {kind} shape {values.shape} does not match its indices")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(index_1)) and np.all(np.isfinite(index_2))):
        raise TableError(f"{where}: {kind} holds a non-finite value")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise TableError(f"{where}: {kind} indices are not increasing")
    return index_1, index_2, values


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value at (x, y), as a Liberty table reads between points.

    Outside the grid the nearest two points of each axis are extended,
    which is how OpenSTA extrapolates.
    """
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if index_1.size < 2 or index_2.size < 2:
        raise TableError("interpolation needs two points on each axis")
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, index_1.size - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, index_2.size - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float(
        values[i, j] * (1 - u) * (1 - v)
        + values[i + 1, j] * u * (1 - v)
        + values[i, j + 1] * (1 - u) * v
        + values[i + 1, j + 1] * u * v
    )
