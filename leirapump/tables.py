"""Read the device tables written by scripts/make_tables.py."""
import csv
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "tables"
CORNER_SUPPLY = {"tt": 3.0, "ss_cold": 2.8, "ss_hot": 2.8, "ff_hot": 3.3}


def _rows(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make tables")
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def ron_table(path=TABLES / "ron.csv"):
    """{(device, corner): [(vgs, ron_ohm_um), ...]} sorted by vgs."""
    table = {}
    for row in _rows(path):
        try:
            key = (row["device"], row["corner"])
            point = (float(row["vgs"]), float(row["ron_ohm_um"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"bad row in {path}: {row}") from error
        table.setdefault(key, []).append(point)
    for points in table.values():
        points.sort()
    return table


def interpolate(points, x):
    """Linear interpolation in a sorted list of (x, y); outside the range is an error."""
    if not points[0][0] <= x <= points[-1][0]:
        raise ValueError(f"{x} lies outside the table ({points[0][0]} to {points[-1][0]})")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def ron_per_um(table, device, corner, vgs):
    """On-resistance times width (ohm um) of one device at L = 0.5 um and 50 mV across it."""
    key = (device, corner)
    if key not in table:
        raise KeyError(f"no table for {device} at {corner}")
    return interpolate(table[key], vgs)
