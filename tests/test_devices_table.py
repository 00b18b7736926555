# ------------------------------------------------------------------
# test_devices_table.py   hv MOS table reader and its figures
# ------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from frontend import devices_table

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# 40/1 um hv NMOS held at 5 uA and Vds = 1 V by a high-gain loop on its gate
OP_DECK = """40/1 um hv NMOS at 5 uA and 1 V
.lib cornerMOShv.lib mos_tt
.temp 27
Iref 0 d 5u
Eloop g 0 d dref 1000
Vref dref 0 1.0
XM1 d g 0 0 sg13_hv_nmos w=40u l=1u ng=1 m=1
.control
op
let vds = v(d)
let gm = @n.xm1.nsg13_hv_nmos[gm]
print vds
print gm
.endc
.end
"""


@pytest.fixture(scope="module")
def rows():
    return devices_table.load()


def _points(rows, model, corner, length):
    found = [row for row in rows if (row["model"], row["corner"], row["l_um"]) == (model, corner, length)]
    return sorted(found, key=lambda row: row["id_ua_per_um"])


def _garbled(tmp_path, change):
    lines = devices_table.TABLE.read_text().splitlines()
    path = tmp_path / "hv_devices.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------
def test_table_point_is_returned_exactly(rows):
    for row in rows:
        for column in devices_table.VALUES:
            value = devices_table.lookup(row["model"], row["corner"], row["l_um"], row["id_ua_per_um"], column)
            assert value == row[column], (row, column)


@pytest.mark.parametrize("column, rising", [("vgs_v", True), ("gm_id", False)])
def test_interpolation_lies_between_points(rows, column, rising):
    low, high = _points(rows, "sg13_hv_nmos", "typical", 1.0)[2:4]
    assert (high[column] > low[column]) == rising
    middle = math.sqrt(low["id_ua_per_um"] * high["id_ua_per_um"])
    value = devices_table.lookup("sg13_hv_nmos", "typical", 1.0, middle, column)
    assert min(low[column], high[column]) < value < max(low[column], high[column])


def test_density_past_either_end_is_refused(rows):
    points = _points(rows, "sg13_hv_pmos", "slow_hot", 2.0)
    for density in (points[0]["id_ua_per_um"] * 0.999, points[-1]["id_ua_per_um"] * 1.001):
        with pytest.raises(ValueError, match=r"id_ua_per_um .* range"):
            devices_table.lookup("sg13_hv_pmos", "slow_hot", 2.0, density, "gm_id")
    for point in (points[0], points[-1]):
        assert devices_table.lookup("sg13_hv_pmos", "slow_hot", 2.0, point["id_ua_per_um"], "af") == point["af"]


@pytest.mark.parametrize("model, corner, length, column, name", [
    ("nokit_nmos",   "typical", 1.0, "gm_id", "model"),
    ("sg13_hv_nmos", "nominal", 1.0, "gm_id", "corner"),
    ("sg13_hv_nmos", "typical", 1.5, "gm_id", "l_um"),
    ("sg13_hv_nmos", "typical", 1.0, "gm",    "column"),
])
def test_unknown_entry_is_refused(model, corner, length, column, name):
    with pytest.raises(ValueError, match=f"^{name} "):
        devices_table.lookup(model, corner, length, 0.1, column)


def test_missing_column_fails(tmp_path):
    def without_gds(lines):
        header = lines[1].split(",")
        position = header.index("gds_id")
        return lines[:1] + [",".join(field for index, field in enumerate(line.split(",")) if index != position)
                            for line in lines[1:]]
    with pytest.raises(ValueError, match="no column gds_id"):
        devices_table.load(_garbled(tmp_path, without_gds))


def test_non_number_fails(tmp_path):
    def garbled(lines):
        fields = lines[5].split(",")
        fields[7] = "3.1x"
        return lines[:5] + [",".join(fields)] + lines[6:]
    with pytest.raises(ValueError, match=r"line 6: cgg_ff_um2 '3.1x' is not a number"):
        devices_table.load(_garbled(tmp_path, garbled))


def test_short_row_fails(tmp_path):
    with pytest.raises(ValueError, match="line 3: 9 fields"):
        devices_table.load(_garbled(tmp_path, lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        devices_table.load(tmp_path / "hv_devices.csv")


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def test_gm_id_in_moderate_inversion():
    assert 15 < devices_table.lookup("sg13_hv_nmos", "typical", 1.0, 0.1, "gm_id") < 30


def test_gm_id_falls_with_density(rows):
    keys = {(row["model"], row["corner"], row["l_um"]) for row in rows}
    for key in keys:
        figures = [row["gm_id"] for row in _points(rows, *key)]
        assert all(high < low for low, high in zip(figures, figures[1:])), (key, figures)


# Above 1 uA/um the PMOS flicker rises faster with density and reaches
# 3.3 times the NMOS figure at L = 2 um and 5 uA/um.
def test_pmos_and_nmos_flicker_alike(rows):
    for length in (0.5, 1.0, 2.0):
        nmos = _points(rows, "sg13_hv_nmos", "typical", length)
        pmos = _points(rows, "sg13_hv_pmos", "typical", length)
        for n, p in zip(nmos, pmos):
            if n["id_ua_per_um"] <= 1.0:
                assert 1 / 3 < p["svf_100hz"] / n["svf_100hz"] < 3, (length, n, p)


# The .op gm was 107.9 uS against the table's 108.2 uS at 0.125 uA/um.
def test_gm_against_separate_op(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert os.environ.get("PDK_ROOT") and kit.is_file(), f"no kit start-up file {kit}"
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    (tmp_path / ".spiceinit").write_text(kit.read_text() + "set num_threads=1\n")
    (tmp_path / "op.sp").write_text(OP_DECK)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert result.returncode == 0 and {"vds", "gm"} <= figures.keys(), result.stdout + result.stderr
    assert abs(figures["vds"] - 1.0) < 1e-3

    table = 5.0 * devices_table.lookup("sg13_hv_nmos", "typical", 1.0, 5.0 / 40.0, "gm_id") * 1e-6
    assert abs(table / figures["gm"] - 1) < 0.05, (table, figures["gm"])
