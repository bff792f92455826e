# ------------------------------------------------------------------------------
# slipr/grids.py  Points added to the kit's index grids
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

FILE = Path(__file__).with_name("grids.toml")
AXES = ("index_1", "index_2")
KEYS = ("cell", "arc", "axis", "value", "shown_by")


class GridError(ValueError):
    """An added grid point that can't be read or placed."""


def points(path=FILE):
    """Every added point of the grid file, checked."""
    path = Path(path)
    if not path.exists():
        raise GridError(f"grid file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"grid file {path} is not TOML: {error}") from error
    unknown = set(data) - {"added"}
    if unknown:
        raise GridError(f"grid file {path} has unknown tables {sorted(unknown)}")
    out, seen = [], set()
    for number, entry in enumerate(data.get("added", []), 1):
        where = f"{path} added point {number}"
        if set(entry) != set(KEYS):
            raise GridError(f"{where} needs exactly the keys {', '.join(KEYS)}")
        if entry["axis"] not in AXES:
            raise GridError(f"{where}: axis {entry['axis']!r} is none of {AXES}")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise GridError(f"{where}: value {value!r} is not a positive number")
        if not str(entry["shown_by"]).strip():
            raise GridError(f"{where}: names no run that showed its need")
        key = (entry["cell"], entry["arc"], entry["axis"], float(value))
        if key in seen:
            raise GridError(f"{where}: repeats {key}")
        seen.add(key)
        out.append(dict(entry, value=float(value)))
    return out


def added(cell, arc_key, axis="index_1", path=FILE):
    """Added values of one axis of one cell's arc, ascending."""
    return sorted(p["value"] for p in points(path)
                  if p["cell"] == cell and p["arc"] == arc_key and p["axis"] == axis)


def merge(kit_points, extra, where):
    """The kit's index with added values, ascending."""
    held = [float(v) for v in kit_points]
    for value in extra:
        if any(math.isclose(value, h, rel_tol=1e-9) for h in held):
            raise GridError(f"{where}: added value {value:g} is already a kit point")
    return sorted(held + [float(v) for v in extra])


def unplaced(planned, path=FILE):
    """Added points whose cell and arc no plan holds."""
    return [p for p in points(path) if (p["cell"], p["arc"]) not in planned]
