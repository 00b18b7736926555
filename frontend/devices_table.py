# ------------------------------------------------------------------
# devices_table.py   hv MOS table of studies/gmid.py
# ------------------------------------------------------------------
"""Measured hv MOS figures against current density.

Rows hold one W = 10 um device at |Vds| = 1 V. Densities are in uA/um,
gm_id and gds_id in 1/V, cgg_ff_um2 in fF per um^2 of gate, svf_100hz
is the gate-referred flicker density at 100 Hz times W*L in V^2/Hz um^2
and af its slope exponent.
"""

import functools
import math
from pathlib import Path

TABLE   = Path(__file__).resolve().parent.parent / "studies" / "hv_devices.csv"
NAMES   = ("model", "corner")
NUMBERS = ("l_um", "id_ua_per_um", "vgs_v", "gm_id", "gds_id", "cgg_ff_um2", "svf_100hz", "af")
VALUES  = NUMBERS[2:]


def load(path=None):
    """Rows of the table at PATH, the study's own table if none, as dicts."""
    path = Path(path) if path is not None else TABLE
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header line")

    header = [name.strip() for name in lines[0][1].split(",")]
    missing = [name for name in NAMES + NUMBERS if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")

    rows, keys = [], set()
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, the header has {len(header)}")
        record = dict(zip(header, fields))
        row = {name: record[name] for name in NAMES}
        for name in NUMBERS:
            try:
                row[name] = float(record[name])
            except ValueError:
                raise ValueError(f"{path} line {number}: {name} '{record[name]}' is not a number") from None
            if not math.isfinite(row[name]):
                raise ValueError(f"{path} line {number}: {name} '{record[name]}' is not finite")

        key = (row["model"], row["corner"], row["l_um"], row["id_ua_per_um"])
        if key in keys:
            raise ValueError(f"{path} line {number}: a second row for {key}")
        keys.add(key)
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


@functools.cache
def _study_rows():
    return load()


def _choose(rows, name, value, where):
    known = sorted({row[name] for row in rows})
    found = [row for row in rows if row[name] == value]
    if not found:
        listed = ", ".join(f"{item:g}" if isinstance(item, float) else item for item in known)
        raise ValueError(f"{name} {value!r} is not in the table{where} ({listed})")
    return found


def lookup(model, corner, l_um, id_ua_per_um, column, rows=None):
    """COLUMN at a density, log-linear between the table's points.

    Model, corner and length must match a table entry exactly. ROWS
    default to the study's own table.
    """
    if column not in VALUES:
        raise ValueError(f"column {column!r} is not in the table ({', '.join(VALUES)})")
    rows = _study_rows() if rows is None else rows
    rows = _choose(rows, "model", model, "")
    rows = _choose(rows, "corner", corner, f" for {model}")
    rows = _choose(rows, "l_um", l_um, f" for {model} at {corner}")

    points = sorted((row["id_ua_per_um"], row[column]) for row in rows)
    low, high = points[0][0], points[-1][0]
    if not low <= id_ua_per_um <= high:
        raise ValueError(f"id_ua_per_um {id_ua_per_um!r} is outside the table's range {low:g} to {high:g} "
                         f"for {model} L={l_um:g} um at {corner}")

    for (density, value), (next_density, next_value) in zip(points, points[1:]):
        if id_ua_per_um == density:
            return value
        if id_ua_per_um < next_density:
            step = math.log(id_ua_per_um / density) / math.log(next_density / density)
            return value + step * (next_value - value)
    return points[-1][1]
