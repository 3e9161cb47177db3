# ===========================================================================
# test_tables.py    Device tables: reading and lookup
# ===========================================================================

import math
import os
import shutil

import pytest

from miramp.sizing import tables
from miramp.sizing.tables import DeviceTables, TableError


@pytest.fixture(scope="module")
def kit_tables():
    return DeviceTables()


def copy_tables(tmp_path):
    for name in ("mos.csv", "output.csv"):
        shutil.copy(os.path.join(tables.TABLES, name), tmp_path / name)
    return tmp_path


def rewrite(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


def field(index, text):
    """A change that puts text in one field of a row."""
    def change(line):
        fields = line.rstrip("\n").split(",")
        fields[index] = text
        return ",".join(fields) + "\n"
    return change


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    copy_tables(tmp_path)
    (tmp_path / "output.csv").unlink()
    with pytest.raises(TableError, match="missing"):
        DeviceTables(str(tmp_path))


def test_garbled_number_fails(tmp_path):
    copy_tables(tmp_path)
    rewrite(tmp_path / "mos.csv", 10, field(7, "1.2e-0z"))
    with pytest.raises(TableError, match=r"mos.csv:11: id_per_um '1.2e-0z' is not a number"):
        DeviceTables(str(tmp_path))


def test_short_row_fails(tmp_path):
    copy_tables(tmp_path)
    rewrite(tmp_path / "output.csv", 5, lambda line: ",".join(line.split(",")[:4]) + "\n")
    with pytest.raises(TableError, match="fields"):
        DeviceTables(str(tmp_path))


def test_table_without_generator_line_fails(tmp_path):
    copy_tables(tmp_path)
    rewrite(tmp_path / "mos.csv", 0, lambda line: "# some table\n")
    with pytest.raises(TableError, match="does not name"):
        DeviceTables(str(tmp_path))


def test_foreign_header_fails(tmp_path):
    copy_tables(tmp_path)
    rewrite(tmp_path / "mos.csv", 1, lambda line: line.replace("gm_id", "gmid"))
    with pytest.raises(TableError, match="header"):
        DeviceTables(str(tmp_path))


def test_unknown_corner_fails(tmp_path):
    copy_tables(tmp_path)
    rewrite(tmp_path / "mos.csv", 2, field(1, "warm"))
    with pytest.raises(TableError, match="unknown kind or corner"):
        DeviceTables(str(tmp_path))


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def test_density_outside_table_fails(kit_tables):
    with pytest.raises(TableError, match="outside the table"):
        kit_tables.point("nmos", "tt", 1.0, 1.0, 1.0)
    with pytest.raises(TableError, match="outside the table"):
        kit_tables.point("nmos", "tt", 1.0, 1.0, 1e-15)


def test_unknown_length_fails(kit_tables):
    with pytest.raises(TableError, match="L = 3"):
        kit_tables.point("nmos", "tt", 3.0, 1.0, 1e-7)


def test_point_returns_the_current_it_was_asked(kit_tables):
    point = kit_tables.point("nmos", "tt", 1.0, 10.0, 0.5e-6)
    back = kit_tables.drain_current("nmos", "tt", 1.0, 10.0, point.vgs, 0.4)
    assert back == pytest.approx(0.5e-6, rel=0.05)


def test_weak_inversion_slope_near_textbook(kit_tables):
    point = kit_tables.point("nmos", "tt", 4.0, 40.0, 20e-9)
    assert 1.1 < point.inversion_slope < 1.6


def test_nmos_white_noise_near_shot_noise_in_weak_inversion(kit_tables):
    point = kit_tables.point("nmos", "ff_hot", 1.0, 10.0, 1.13e-6, 0.2)
    assert 0.7 < point.noise_ratio < 1.4


def test_body_bias_raises_threshold(kit_tables):
    low = kit_tables.vgs("nmos", "tt", 1.0, 10.0, 0.5e-6, 0.0)
    high = kit_tables.vgs("nmos", "tt", 1.0, 10.0, 0.5e-6, 0.5)
    assert high > low + 0.02


def test_output_current_grows_with_drain_voltage(kit_tables):
    low = kit_tables.drain_current("nmos", "ss_cold", 8.0, 40.0, 0.3, 0.04)
    high = kit_tables.drain_current("nmos", "ss_cold", 8.0, 40.0, 0.3, 0.5)
    assert 0.3 < low / high < 1.0


def test_flicker_is_split_from_white(kit_tables):
    point = kit_tables.point("pmos", "tt", 2.0, 2.0, 0.2e-6)
    assert point.flicker > 0 and point.white > 0
    at_1m = point.white + point.flicker / 1e6
    assert not math.isnan(at_1m)
