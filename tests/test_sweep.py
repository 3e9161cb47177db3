# ===========================================================================
# test_sweep.py     Device tables against a resistor-loaded bench
# ===========================================================================

import csv
import math
import os

import pytest

from miramp.sizing import sweep

TABLES = os.path.join(os.path.dirname(sweep.__file__), "tables")
LOAD = 100e3


def table(name):
    with open(os.path.join(TABLES, name), newline="") as handle:
        first = handle.readline()
        return first, list(csv.DictReader(handle))


def entry(kind, corner, length, vsb, vgs):
    _, rows = table("mos.csv")
    for row in rows:
        if (row["kind"], row["corner"]) == (kind, corner) and float(row["length_um"]) == length \
                and float(row["width_um"]) == sweep.WIDTH_UM \
                and float(row["vsb"]) == vsb and abs(float(row["vgs"]) - vgs) < 1e-6:
            return {name: float(value) for name, value in row.items()
                    if name not in ("kind", "corner")}
    raise AssertionError(f"no mos.csv row for {kind} {corner} L={length} vgs={vgs}")


# ---------------------------------------------------------------------------
# Resistor-loaded bench
# ---------------------------------------------------------------------------

BENCH_LINES = {
    "load": ("drain", "supply", "gds", "vgs"),
    "spectrum": ("frequency", "density"),
}


def bench(vgs, supply):
    return "\n".join([
        "* nmos with a noiseless drain resistor",
        ".lib cornerMOSlv.lib mos_ff",
        ".temp 85",
        "",
        f"vg g 0 dc {vgs:g} ac 1",
        f"vs supply 0 dc {supply:.9g}",
        f"rl supply d {LOAD:g} noisy=0",
        f"xm d g 0 0 sg13_lv_nmos w={sweep.WIDTH_UM}u l=1u ng=1",
        "",
        ".control",
        "op",
        "echo \"load $curplot $&v(d) $&v(supply) $&@n.xm.nsg13_lv_nmos[gds] "
        "$&@n.xm.nsg13_lv_nmos[vgs]\"",
        "noise v(d) vg lin 2 1meg 2meg",
        "setplot previous",
        "let density = onoise_spectrum[0]^2",
        "let at = frequency[0]",
        "echo \"spectrum $curplot $&at $&density\"",
        ".endc",
        ".end",
        "",
    ])


def run_bench(folder, vgs, supply):
    text = sweep.run_deck(bench(vgs, supply), str(folder), sweep.spiceinit(), "bench")
    records = {tag: values for tag, _, values in sweep.parse_log(text, BENCH_LINES)}
    assert set(records) == set(BENCH_LINES), text
    return records


# At ff_hot, 0.25 V already sits in moderate inversion; 0.15 V is weak.
@pytest.mark.parametrize("vgs", [0.15, 0.25])
def test_noise_and_current_match_resistor_bench(tmp_path, vgs):
    row = entry("nmos", "ff_hot", 1, 0, vgs)
    vds = row["vds"]

    # drain trimmed to vds
    supply = vds + LOAD * row["id_per_um"] * sweep.WIDTH_UM
    for attempt in range(6):
        records = run_bench(tmp_path / f"run{attempt}", vgs, supply)
        error = vds - records["load"]["drain"]
        if abs(error) < 1e-6:
            break
        supply += error * (1 + LOAD * records["load"]["gds"])
    assert abs(error) < 1e-6

    # current and noise
    load = records["load"]
    assert load["vgs"] == pytest.approx(vgs)
    current = (load["supply"] - load["drain"]) / LOAD
    assert current / sweep.WIDTH_UM == pytest.approx(row["id_per_um"], rel=0.02)

    spectrum = records["spectrum"]
    assert spectrum["frequency"] == pytest.approx(1e6)
    ro = 1 / load["gds"]
    parallel = LOAD * ro / (LOAD + ro)
    ratio = spectrum["density"] / parallel ** 2 / (2 * sweep.CHARGE * current)
    assert ratio == pytest.approx(row["noise_1m"], rel=0.10)


# ---------------------------------------------------------------------------
# Table form and parser
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, columns", [("mos.csv", sweep.MOS_COLUMNS),
                                           ("output.csv", sweep.OUTPUT_COLUMNS)])
def test_tables_are_whole_and_numeric(name, columns):
    first, rows = table(name)
    assert first.strip() == sweep.BANNER
    assert rows and tuple(rows[0]) == columns
    for row in rows:
        assert row["kind"] in sweep.DEVICES and row["corner"] in sweep.CORNERS
        assert None not in row and None not in row.values()
        assert all(math.isfinite(float(row[column])) for column in columns[2:])


def test_garbled_line_raises():
    good = "bias op3 -4.7e-06 8.1e-05 3.0e-06 1.9e-14 0.3 0.4 0"
    assert sweep.parse_log(good)[0][2]["gm"] == pytest.approx(8.1e-05)
    for garbled in ("bias op4 -4.7e-06 8.1e-05 3.0e-06 0.3 0.4 0",
                    "bias op4 -4.7e-06 8.1e-05 3.0e-06 1.9e-14 0.3 0.4 nan",
                    "noise noise5 1000 1E+06 *** 2.9e-25",
                    "Error: &onoise_spectrum[3]: no such variable."):
        with pytest.raises(sweep.SweepError):
            sweep.parse_log(good + "\n" + garbled)


# ---------------------------------------------------------------------------
# Fresh plots
# ---------------------------------------------------------------------------
# Each echoed line names the plot that was current. A failed analysis leaves
# the one before current, so a plot named twice, or one of another kind (the
# const plot before the first op), means a line holds stale values.

BIAS = "bias {} -4.7e-06 8.1e-05 3.0e-06 1.9e-14 {} 0.4 0"


def records(plots):
    return sweep.parse_log("\n".join(BIAS.format(plot, 0.3) for plot in plots))


def test_fresh_plots_pass():
    sweep.check_plots(records(["op1", "op2", "op3"]), "bias", "op")


@pytest.mark.parametrize("plots", [["op1", "op2", "op2"], ["op2", "op1", "op2"]])
def test_plot_named_twice_fails(plots):
    with pytest.raises(sweep.SweepError, match="an analysis failed"):
        sweep.check_plots(records(plots), "bias", "op")


@pytest.mark.parametrize("plots", [["const", "op1"], ["op1", "dc1"]])
def test_plot_of_another_kind_fails(plots):
    with pytest.raises(sweep.SweepError, match="fresh op plots"):
        sweep.check_plots(records(plots), "bias", "op")


def test_each_tag_is_held_to_its_own_plots():
    text = "\n".join([BIAS.format("op1", 0.3),
                      "noise noise1 1000 1E+06 3.1e-25 2.9e-25",
                      BIAS.format("op2", 0.3),
                      "noise noise1 1000 1E+06 3.1e-25 2.9e-25"])
    found = sweep.parse_log(text)
    sweep.check_plots(found, "bias", "op")
    with pytest.raises(sweep.SweepError, match="'noise' lines"):
        sweep.check_plots(found, "noise", "noise")


# A tag without lines passes check_plots, which only holds freshness, since
# the output table has no noise lines; the count is held by points().
def test_missing_line_fails_the_points():
    job = sweep.Job("output", "nmos", "tt", 1, 1, 0, (0.3, 0.35), (0.4,))
    log = "\n".join(BIAS.format(f"op{index}", gate) for index, gate in
                    enumerate(job.vgs, 1))
    assert len(sweep.points(job, log)) == 2
    with pytest.raises(sweep.SweepError, match="1 operating points, expected 2"):
        sweep.points(job, BIAS.format("op1", 0.3))


def test_stale_line_fails_the_points():
    job = sweep.Job("output", "nmos", "tt", 1, 1, 0, (0.3, 0.35), (0.4,))
    with pytest.raises(sweep.SweepError, match="an analysis failed"):
        sweep.points(job, BIAS.format("op1", 0.3) + "\n" + BIAS.format("op1", 0.35))


# ---------------------------------------------------------------------------
# One thread a run
# ---------------------------------------------------------------------------

def test_run_holds_ngspice_to_one_thread(tmp_path):
    deck = ("* threads\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho threads = $num_threads\n"
            ".endc\n.end\n")
    log = sweep.run_deck(deck, str(tmp_path), sweep.spiceinit(), "threads")
    assert "threads = 1" in log.splitlines()
