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


# ---------------------------------------------------------------------------
# Triode and rppd tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, columns, count", [
    ("triode.csv", sweep.TRIODE_COLUMNS,
     sum(len(bulks) for bulks in sweep.BULKS.values()) * len(sweep.CORNERS)
     * len(sweep.TRIODE_LENGTHS) * len(sweep.WIDTHS) * len(sweep.TRIODE_SOURCE)),
    ("rppd.csv", sweep.RPPD_COLUMNS,
     len(sweep.CORNERS) * len(sweep.RPPD_WIDTHS) * len(sweep.RPPD_LENGTHS)),
    ("rppd_mismatch.csv", sweep.MISMATCH_COLUMNS, len(sweep.MISMATCH_SIZES)),
])
def test_new_tables_are_whole_and_numeric(name, columns, count):
    first, rows = table(name)
    assert first.strip() == sweep.BANNER
    assert len(rows) == count and tuple(rows[0]) == columns
    words = [column for column in ("kind", "corner", "bulk") if column in columns]
    for row in rows:
        assert None not in row and None not in row.values()
        assert all(math.isfinite(float(row[column])) for column in columns[len(words):])
    if name == "rppd_mismatch.csv":
        assert {float(row["instances"]) for row in rows} == {sweep.MISMATCH_INSTANCES}


def test_selection_of_tables():
    assert sweep.selection("triode,rppd") == ("triode", "rppd")
    assert sweep.selection("rppd, rppd") == ("rppd",)
    for text in ("triode,wide", ""):
        with pytest.raises(sweep.argparse.ArgumentTypeError, match="unknown table"):
            sweep.selection(text)
    with pytest.raises(SystemExit):
        sweep.main(["--tables", "mos,resistor"])
    with pytest.raises(SystemExit):
        sweep.main(["--tables", "triode", "--parallel", "0"])


def test_jobs_of_the_chosen_tables_only():
    listed = sweep.jobs(("triode", "rppd"))
    assert {job.table for job in listed} == {"triode", "rppd", "rppd_mismatch"}
    assert sum(job.table == "triode" for job in listed) == 216
    mismatch = [job for job in listed if job.table == "rppd_mismatch"]
    assert len(mismatch) == 1 and mismatch[0].seed == sweep.MISMATCH_SEED
    assert len(mismatch[0].sizes) == len(sweep.MISMATCH_SIZES) * sweep.MISMATCH_INSTANCES
    assert {job.table for job in sweep.jobs()} == {"mos", "output", "triode", "rppd",
                                                   "rppd_mismatch"}


def triode_log(job, currents, leak=2e-10, bulk=None, gate_current=-3e-12):
    """Lines as the deck echoes them, with the same leakage at both ends."""
    lines = []
    for index, (source, current) in enumerate(zip(job.sources, currents), 1):
        gate = sweep.SUPPLY[job.corner] if job.kind == "nmos" else 0.0
        well = job.bulk_voltage(source) if bulk is None else bulk
        lines.append(f"triode op{index} {-(current + leak):.6e} {current - leak:.6e} "
                     f"{source + sweep.TRIODE_ACROSS:.6g} {source:.6g} {gate:g} {well:.6g} "
                     f"{gate_current:.6e}")
    return "\n".join(lines)


TRIODE_JOB = sweep.TriodeJob("pmos", "ss_cold", "top", 1, 1, (0.3, 0.325))


def test_triode_rows_cancel_shared_leakage():
    found = sweep.triode_rows(TRIODE_JOB, triode_log(TRIODE_JOB, (1e-7, 2.5e-8)))
    assert [row[:6] for row in found] == [("pmos", "ss_cold", "top", 1, 1, 0.3),
                                          ("pmos", "ss_cold", "top", 1, 1, 0.325)]
    assert found[0][6] == pytest.approx(5e3)
    assert found[1][6] == pytest.approx(20e3)


@pytest.mark.parametrize("gate_current", [-3e-12, 3e-12])
def test_triode_rows_give_gate_current_per_um2_as_a_magnitude(gate_current):
    job = sweep.TriodeJob("nmos", "tt", "ground", 0.5, 4, (0.3, 0.325))
    found = sweep.triode_rows(job, triode_log(job, (1e-7, 2.5e-8), gate_current=gate_current))
    assert [row[7] for row in found] == pytest.approx([1.5e-12, 1.5e-12])


def test_triode_deck_sets_the_bulk_of_its_kind():
    text = sweep.triode_deck(TRIODE_JOB)
    assert "vg g 0 dc 0\n" in text
    assert "alter vd dc = 0.3005\nalter vb dc = 0.3625\nop" in text
    nmos = sweep.triode_deck(sweep.TriodeJob("nmos", "ff_hot", "ground", 0.13, 16, (0.2,)))
    assert "vg g 0 dc 1.32\n" in nmos and "alter vb dc = 0\n" in nmos
    assert "sg13_lv_nmos w=16u l=0.13u ng=1" in nmos


@pytest.mark.parametrize("log, match", [
    (triode_log(TRIODE_JOB, (1e-7, 2.5e-8), bulk=0.3), "bulk at 0.3 V"),
    (triode_log(TRIODE_JOB, (1e-7, -2.5e-8)), "channel current"),
    (triode_log(TRIODE_JOB, (1e-7, 0.0), leak=0), "channel current"),
    (triode_log(TRIODE_JOB, (1e-7,)), "1 operating points, expected 2"),
    (triode_log(TRIODE_JOB, (1e-7, 2.5e-8)).replace("op2", "op1"), "an analysis failed"),
    (triode_log(TRIODE_JOB, (1e-7, 2.5e-8)) + "\nError: no such vector i(vd)", "reports"),
])
def test_broken_triode_log_fails(log, match):
    with pytest.raises(sweep.SweepError, match=match):
        sweep.triode_rows(TRIODE_JOB, log)


RESISTOR_JOB = sweep.ResistorJob("rppd", "tt", "res_typ", ((1, 2), (2, 4)))


def resistor_log(voltages, plot="op1", order=None):
    order = range(len(voltages)) if order is None else order
    return "\n".join(f"resistor {plot} {index} {voltages[index]:.6g}" for index in order)


def test_resistor_rows_from_the_test_current():
    current = sweep.resistor_current(1, 2)
    assert current == pytest.approx(sweep.RPPD_ACROSS / 520, rel=1e-5)
    found = sweep.resistor_rows(RESISTOR_JOB, resistor_log([current * 584, current * 552]))
    assert [row[:3] for row in found] == [("tt", 1, 2), ("tt", 2, 4)]
    assert [row[3] for row in found] == pytest.approx([584, 552], rel=1e-5)


def mismatch_log(job, ohms):
    currents = [sweep.resistor_current(*size) for size in job.sizes]
    return resistor_log([current * ohm for current, ohm in zip(currents, ohms)])


def test_mismatch_rows_give_mean_and_sample_sigma():
    job = sweep.ResistorJob("rppd_mismatch", "tt", sweep.MISMATCH_LIBRARY,
                            ((1, 2), (1, 2), (1, 2), (4, 8), (4, 8)), 3)
    found = sweep.resistor_rows(job, mismatch_log(job, [580, 590, 600, 540, 530]))
    assert [row[:3] for row in found] == [(1, 2, 3), (4, 8, 2)]
    assert found[0][3] == pytest.approx(590, rel=1e-5)
    assert found[0][4] == pytest.approx(100 * 10 / 590, rel=1e-4)
    assert found[1][4] == pytest.approx(100 * math.sqrt(50) / 535, rel=1e-4)


def test_single_instance_gives_no_sigma():
    job = sweep.ResistorJob("rppd_mismatch", "tt", sweep.MISMATCH_LIBRARY,
                            ((1, 2), (1, 2), (4, 8)), 3)
    with pytest.raises(sweep.SweepError, match="4 x 8 um: one instance gives no sigma"):
        sweep.resistor_rows(job, mismatch_log(job, [580, 590, 540]))


@pytest.mark.parametrize("log, match", [
    (resistor_log([1e-3, 1e-3], order=(1, 0)), "out of order or missing"),
    (resistor_log([1e-3]), "out of order or missing"),
    (resistor_log([1e-3, 1e-3], plot="const"), "one op plot"),
    (resistor_log([1e-3]) + "\nresistor op2 1 0.001", "one op plot"),
    (resistor_log([1e-3, -1e-3]), "instance 1 at"),
    (resistor_log([1e-3, 1e-3]).replace("0.001", "0.00x", 1), "not a number"),
])
def test_broken_resistor_log_fails(log, match):
    with pytest.raises(sweep.SweepError, match=match):
        sweep.resistor_rows(RESISTOR_JOB, log)


def test_sweep_writes_the_chosen_tables_only(tmp_path, monkeypatch):
    out = tmp_path / "tables"
    out.mkdir()
    (out / "mos.csv").write_text("kept\n")
    job = sweep.TriodeJob("nmos", "tt", "ground", 1, 1, (0.3, 0.325))
    monkeypatch.setattr(sweep, "spiceinit", lambda: "unused")
    monkeypatch.setattr(sweep, "jobs", lambda tables: [job])
    monkeypatch.setattr(sweep, "run_deck", lambda text, folder, init: triode_log(
        job, (1e-7, 5e-8)))
    written = sweep.sweep(str(out), str(tmp_path / "run"), ("triode",), 1)
    assert list(written.values()) == [2]
    assert sorted(os.listdir(out)) == ["mos.csv", "triode.csv"]
    assert (out / "mos.csv").read_text() == "kept\n"


# ---------------------------------------------------------------------------
# Mismatch seed
# ---------------------------------------------------------------------------
# The kit's gauss() follows `.options seed`. In single runs of ngspice-45, setseed
# in the control section and `set rndseed` in .spiceinit or in the control
# section gave new values on every run, because gauss() is evaluated while the
# deck is read.

def seeded(folder, seed):
    job = sweep.ResistorJob("rppd_mismatch", "tt", sweep.MISMATCH_LIBRARY,
                            ((1, 2),) * 5, seed)
    text = sweep.run_deck(sweep.resistor_deck(job), str(folder), sweep.spiceinit())
    return sweep.resistor_voltages(job, text)


def test_same_seed_same_instances_and_other_seed_others(tmp_path):
    first = seeded(tmp_path / "first", 1)
    assert len(set(first)) == 5
    assert seeded(tmp_path / "again", 1) == first
    other = seeded(tmp_path / "other", 2)
    assert all(a != b for a, b in zip(first, other))
