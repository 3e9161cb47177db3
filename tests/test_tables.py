# ===========================================================================
# test_tables.py    Device tables: reading and lookup
# ===========================================================================

import math
import os
import shutil

import pytest

from miramp.sizing import tables
from miramp.sizing.tables import DeviceTables, ResistorTable, TableError, TriodeTable

SMALL = os.path.join(os.path.dirname(__file__), "cases", "tables_small")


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


# ---------------------------------------------------------------------------
# Triode and rppd tables: broken inputs
# ---------------------------------------------------------------------------

def copy_new_tables(tmp_path):
    for name in ("triode.csv", "rppd.csv", "rppd_mismatch.csv"):
        shutil.copy(os.path.join(tables.TABLES, name), tmp_path / name)
    return tmp_path


BROKEN = [
    ("missing",     None, None,                                         "missing"),
    ("first line",  0,    lambda line: "# some table\n",                "does not name"),
    ("header",      1,    lambda line: line.replace(",r_ohm", ",r"),    "header"),
    ("garbled",     2,    field(-1, "4.5e3x"),                          "is not a number"),
    ("infinite",    2,    field(-1, "inf"),                             "is inf"),
    ("not a number", 2,   field(-1, "nan"),                             "is nan"),
]


@pytest.mark.parametrize("name", ["triode.csv", "rppd.csv", "rppd_mismatch.csv"])
@pytest.mark.parametrize("case, number, change, match", BROKEN, ids=[c[0] for c in BROKEN])
def test_broken_new_table_fails(tmp_path, name, case, number, change, match):
    copy_new_tables(tmp_path)
    if change is None:
        (tmp_path / name).unlink()
    elif name == "rppd_mismatch.csv" and case == "header":
        rewrite(tmp_path / name, 1, lambda line: line.replace("sigma_percent", "sigma"))
    else:
        rewrite(tmp_path / name, number, change)
    reader = TriodeTable if name == "triode.csv" else ResistorTable
    with pytest.raises(TableError, match=match):
        reader(str(tmp_path))


@pytest.mark.parametrize("index, word, match", [
    (0, "nfet", "unknown kind, corner or bulk"),
    (1, "warm", "unknown kind, corner or bulk"),
    (2, "well", "unknown kind, corner or bulk"),
    (2, "top",  "nmos has no bulk 'top'"),
])
def test_unknown_triode_label_fails(tmp_path, index, word, match):
    copy_new_tables(tmp_path)
    rewrite(tmp_path / "triode.csv", 2, field(index, word))
    with pytest.raises(TableError, match=match):
        TriodeTable(str(tmp_path))


def test_unknown_resistor_corner_fails(tmp_path):
    copy_new_tables(tmp_path)
    rewrite(tmp_path / "rppd.csv", 2, field(0, "warm"))
    with pytest.raises(TableError, match="unknown corner"):
        ResistorTable(str(tmp_path))


def test_missing_size_of_a_family_fails(tmp_path):
    copy_new_tables(tmp_path)
    path = tmp_path / "triode.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines
                            if not line.startswith("nmos,tt,ground,0.5,4,")))
    with pytest.raises(TableError, match="lacks sizes"):
        TriodeTable(str(tmp_path))


def test_repeated_source_voltage_fails(tmp_path):
    copy_new_tables(tmp_path)
    path = tmp_path / "triode.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:3] + lines[2:]))
    with pytest.raises(TableError, match="repeats"):
        TriodeTable(str(tmp_path))


# ---------------------------------------------------------------------------
# Triode lookup
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small_triode():
    return TriodeTable(SMALL)


@pytest.fixture(scope="module")
def kit_triode():
    return TriodeTable()


def test_grid_point_is_the_table_entry(small_triode, kit_triode):
    assert small_triode.resistance("pmos", "tt", 2, 4, 0.35, "source") == pytest.approx(500)
    row = next(line.split(",") for line in open(os.path.join(tables.TABLES, "triode.csv"))
               if line.startswith("pmos,ss_cold,top,0.3,4,0.55,"))
    found = kit_triode.resistance("pmos", "ss_cold", 0.3, 4, 0.55, "top")
    assert found == pytest.approx(float(row[-2]))
    gate = kit_triode.gate_current("pmos", "ss_cold", 0.3, 4, 0.55, "top")
    assert gate == pytest.approx(float(row[-1]) * 4 * 0.3)


@pytest.mark.parametrize("source, width", [(0.95, 4), (0.5, 40)])
def test_gate_current_off_the_table_fails(kit_triode, source, width):
    with pytest.raises(TableError):
        kit_triode.gate_current("nmos", "tt", 0.5, width, source)


def test_negative_gate_current_in_a_table_fails(tmp_path):
    text = open(os.path.join(SMALL, "triode.csv")).read().splitlines()
    text[2] = text[2].rsplit(",", 1)[0] + ",-1e-12"
    for name in os.listdir(SMALL):
        if name != "triode.csv":
            (tmp_path / name).write_text(open(os.path.join(SMALL, name)).read())
    (tmp_path / "triode.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(TableError, match="gate current"):
        TriodeTable(str(tmp_path))


# NMOS rises and PMOS falls with the source voltage, and the small table
# holds R W / L rising with W and L for the NMOS and falling for the PMOS.
@pytest.mark.parametrize("kind, bulk, low, high", [("nmos", "ground", 1000, 2000),
                                                   ("pmos", "source", 3000, 1000)])
def test_source_voltage_is_linear(small_triode, kind, bulk, low, high):
    found = small_triode.resistance(kind, "tt", 1, 1, 0.325, bulk)
    assert found == pytest.approx((low + high) / 2)
    quarter = small_triode.resistance(kind, "tt", 1, 1, 0.3125, bulk)
    assert quarter == pytest.approx(0.75 * low + 0.25 * high)


@pytest.mark.parametrize("kind, bulk, narrow, wide", [("nmos", "ground", 1000, 1600),
                                                      ("pmos", "source", 3000, 1000)])
def test_width_is_a_power_law(small_triode, kind, bulk, narrow, wide):
    found = small_triode.resistance(kind, "tt", 1, 2, 0.3, bulk)
    assert found == pytest.approx(math.sqrt(narrow * wide) / 2)


@pytest.mark.parametrize("kind, bulk, short, long", [("nmos", "ground", 1000, 1200),
                                                     ("pmos", "source", 3000, 2000)])
def test_length_is_a_power_law(small_triode, kind, bulk, short, long):
    length = math.sqrt(2)
    found = small_triode.resistance(kind, "tt", length, 1, 0.3, bulk)
    assert found == pytest.approx(math.sqrt(short * long) * length)


def test_size_and_source_together(small_triode):
    # R W / L at 0.325 V: 1500, 2000 (L = 1) and 1600, 1400 (L = 2) at W = 1, 4
    length, width = math.sqrt(2), 2
    square = (1500 * 2000 * 1600 * 1400) ** 0.25
    found = small_triode.resistance("nmos", "tt", length, width, 0.325)
    assert found == pytest.approx(square * length / width)


@pytest.mark.parametrize("source", [0.2, 0.9])
def test_source_voltage_at_the_limits_passes(kit_triode, source):
    assert kit_triode.resistance("nmos", "tt", 1, 1, source) > 0


@pytest.mark.parametrize("arguments, match", [
    (("nmos", "tt", 1, 1, 0.199),              "source 0.199 V outside"),
    (("nmos", "tt", 1, 1, 0.901),              "source 0.901 V outside"),
    (("nmos", "tt", 0.129, 1, 0.5),            "length 0.129 um outside"),
    (("nmos", "tt", 2.01, 1, 0.5),             "length 2.01 um outside"),
    (("pmos", "tt", 1, 0.99, 0.5, "source"),   "width 0.99 um outside"),
    (("pmos", "tt", 1, 16.1, 0.5, "source"),   "width 16.1 um outside"),
    (("nfet", "tt", 1, 1, 0.5),                "unknown kind or corner"),
    (("nmos", "warm", 1, 1, 0.5),              "unknown kind or corner"),
    (("pmos", "tt", 1, 1, 0.5),                "pmos needs its bulk"),
    (("pmos", "tt", 1, 1, 0.5, "well"),        "pmos bulk 'well'"),
    (("nmos", "tt", 1, 1, 0.5, "source"),      "nmos bulk 'source'"),
])
def test_lookup_outside_the_table_fails(kit_triode, arguments, match):
    with pytest.raises(TableError, match=match):
        kit_triode.resistance(*arguments)


def test_size_at_the_grid_ends_passes(kit_triode):
    assert kit_triode.resistance("pmos", "ff_hot", 0.13, 16, 0.5, "supply") > 0
    assert kit_triode.resistance("pmos", "ff_hot", 2, 1, 0.5, "supply") > 0


# ---------------------------------------------------------------------------
# rppd fits
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_resistors():
    return ResistorTable()


def test_exact_rows_give_their_own_fit():
    small = ResistorTable(SMALL)
    assert small.sheet("tt") == pytest.approx(250)
    assert small.head("tt") == pytest.approx(60)
    assert small.sheet("ff_hot") == pytest.approx(230)
    assert small.head("ff_hot") == pytest.approx(50)
    assert small.residual["tt"] == pytest.approx(0, abs=1e-9)
    assert small.resistance("tt", 3, 2) == pytest.approx((250 * 2 + 60) / 3)
    assert small.area_coefficient == pytest.approx(2)
    assert small.mismatch(2, 2) == pytest.approx(1)
    assert small.mismatch_residual == pytest.approx(0, abs=1e-9)


# One row off by 10 %, first in one case and last in the other, so that the
# largest residual is found wherever it sits.
@pytest.mark.parametrize("number", [2, 4])
def test_mismatch_residual_is_the_worst_row(tmp_path, number):
    for name in ("triode.csv", "rppd.csv", "rppd_mismatch.csv"):
        shutil.copy(os.path.join(SMALL, name), tmp_path / name)
    path = tmp_path / "rppd_mismatch.csv"
    sigma = float(path.read_text().splitlines()[number].split(",")[-1])
    rewrite(path, number, field(-1, f"{1.1 * sigma:g}"))
    found = ResistorTable(str(tmp_path))

    # A = sum(1 / r) / sum(1 / r^2) with r the sigma ratio of each row to the law
    ratios = [1.0, 1.0, 1.0]
    ratios[number - 2] = 1.1
    coefficient = 2 * sum(1 / r for r in ratios) / sum(1 / r ** 2 for r in ratios)
    assert found.area_coefficient == pytest.approx(coefficient)
    worst = max(abs(coefficient / 2 / r - 1) for r in ratios)
    assert found.mismatch_residual == pytest.approx(100 * worst)


def test_resistor_corner_without_rows_fails():
    with pytest.raises(TableError, match="no rppd rows at corner 'ss_cold'"):
        ResistorTable(SMALL).sheet("ss_cold")


@pytest.mark.parametrize("width, length, match", [
    (0.49, 1, "width 0.49 um outside"), (40.1, 1, "width 40.1 um outside"),
    (1, 0.49, "length 0.49 um outside"), (1, 8.1, "length 8.1 um outside"),
])
def test_resistor_outside_the_table_fails(kit_resistors, width, length, match):
    with pytest.raises(TableError, match=match):
        kit_resistors.resistance("tt", width, length)
    with pytest.raises(TableError, match=match):
        kit_resistors.mismatch(width, length)


def test_resistor_at_the_table_ends_passes(kit_resistors):
    assert kit_resistors.resistance("tt", 0.5, 8) > kit_resistors.resistance("tt", 40, 0.5)
    assert kit_resistors.mismatch(0.5, 0.5) > kit_resistors.mismatch(40, 8)


# ---------------------------------------------------------------------------
# Hand check against the kit
# ---------------------------------------------------------------------------
# The corner libraries set 260, 286 and 234 ohm/sq at 27 C, and the model
# moves them with tc1 = 170 ppm/K and tc2 = 0.4 ppm/K^2. The end resistance
# is rzspec = 35 ohm um at each contacted end, with tc1rc = -950 ppm/K.

def at_temperature(value, corner, first, second=0.0):
    rise = tables.TEMPERATURE[corner] - 27
    return value * (1 + first * rise + second * rise ** 2)


@pytest.mark.parametrize("corner, nominal", [("tt", 260), ("ss_cold", 286), ("ff_hot", 234)])
def test_sheet_resistance_near_the_kit(kit_resistors, corner, nominal):
    expected = at_temperature(nominal, corner, 170e-6, 0.4e-6)
    assert kit_resistors.sheet(corner) == pytest.approx(expected, rel=0.02)


@pytest.mark.xfail(strict=True, reason="the kit gives 35 ohm um at each end and "
                   "contacts both, so the head of both ends is near 70 ohm um")
def test_head_near_35_ohm_um(kit_resistors):
    assert kit_resistors.head("tt") == pytest.approx(35, rel=0.20)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_head_near_both_kit_ends(kit_resistors, corner):
    expected = at_temperature(2 * 35, corner, -950e-6)
    assert kit_resistors.head(corner) == pytest.approx(expected, rel=0.20)


def test_nmos_triode_near_the_architecture(kit_triode):
    assert kit_triode.resistance("nmos", "tt", 1, 1, 0.30) == pytest.approx(4.6e3, rel=0.10)


def test_pmos_triode_near_the_architecture(kit_triode):
    found = kit_triode.resistance("pmos", "tt", 1, 1, 0.80, "source")
    assert found == pytest.approx(22e3, rel=0.10)
