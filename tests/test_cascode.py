# ===========================================================================
# test_cascode.py   VBC window and hold share from their sweeps
# ===========================================================================

import os
import re

import pytest

from miramp import cascode, scan
from miramp.sizing import sweep
from miramp.sizing.comparator import Sizing

CASES = os.path.join(os.path.dirname(__file__), "cases")
TOP = 0.52                       # last point of the synthetic sweeps
BALANCED = cascode.State(0.55, 0.55)
STEERED = cascode.State(0.80, 0.30)


def case(name):
    return os.path.join(CASES, f"cascode_{name}.dat")


def ends(name, state=BALANCED):
    item = cascode.window(cascode.read_sweep(case(name), TOP), "tt", state)
    return round(item.low, 6), round(item.high, 6)


# ---------------------------------------------------------------------------
# Window ends
# ---------------------------------------------------------------------------

def test_open_window_and_its_margins():
    item = cascode.window(cascode.read_sweep(case("open"), TOP), "tt", BALANCED)
    assert (item.low, item.high, item.replica) == (0.505, 0.515, 0.51)
    assert item.width == pytest.approx(0.010)
    assert item.below == pytest.approx(0.005) and item.above == pytest.approx(0.005)
    assert item.verdict == "met" and not item.bounded


def test_closed_window_has_a_negative_width():
    item = cascode.window(cascode.read_sweep(case("closed"), TOP), "tt", BALANCED)
    assert (item.low, item.high) == (0.515, 0.505)
    assert item.width == pytest.approx(-0.010)
    assert item.verdict == "closed"


# vds 1 uV above vdss at an end keeps that point, 1 uV below drops it
@pytest.mark.parametrize("name, expected", [
    ("edge_inside", (0.505, 0.515)),
    ("edge_outside", (0.510, 0.510)),
])
def test_saturation_just_past_each_end(name, expected):
    assert ends(name) == expected


def test_replica_outside_an_open_window_is_missed():
    item = cascode.window(cascode.read_sweep(case("open"), TOP), "tt", BALANCED)
    for replica in (0.5049, 0.5151):
        moved = cascode.Window("tt", BALANCED, item.low, item.high, replica, 0.5, TOP)
        assert moved.verdict == "missed"


def test_end_on_the_sweep_limit_is_marked():
    assert cascode.Window("tt", BALANCED, 0.5, 0.51, 0.505, 0.5, TOP).bounded
    assert cascode.Window("tt", BALANCED, 0.505, TOP, 0.51, 0.5, TOP).bounded


# ---------------------------------------------------------------------------
# Sides
# ---------------------------------------------------------------------------

# side m at a quarter of side p counts and closes the window, just below it
# is left out
@pytest.mark.parametrize("name, expected", [
    ("quarter_below", (0.505, 0.515)),
    ("quarter_at", (0.515, 0.505)),
])
def test_quarter_rule(name, expected):
    assert ends(name, STEERED) == expected


@pytest.mark.parametrize("name", ["sides_p_later", "sides_m_later"])
def test_later_pair_and_earlier_cascode_of_either_side(name):
    assert ends(name) == (0.510, 0.510)


def test_sweep_without_side_current_fails(tmp_path):
    lines = open(case("open")).read().splitlines()
    fields = lines[2].split()
    for index, name in enumerate(cascode.COLUMNS):
        if name.endswith("_ids"):
            fields[index] = "0.00000000e+00"
    lines[2] = " ".join(fields)
    path = tmp_path / "dead.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cascode.CascodeError, match="no side current"):
        cascode.window(cascode.read_sweep(str(path), TOP), "tt", BALANCED)


# ---------------------------------------------------------------------------
# Broken sweeps
# ---------------------------------------------------------------------------

def test_missing_sweep_fails():
    with pytest.raises(cascode.CascodeError, match="No such file"):
        cascode.read_sweep(case("none"), TOP)


def test_garbled_sweep_fails():
    with pytest.raises(cascode.CascodeError, match="is not a number"):
        cascode.read_sweep(case("garbled"), TOP)


def test_sweep_without_a_column_fails():
    with pytest.raises(cascode.CascodeError, match="missing cascode_m_vdss"):
        cascode.read_sweep(case("columns"), TOP)


def edited(tmp_path, change):
    lines = open(case("open")).read().splitlines()
    path = tmp_path / "edited.dat"
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


def test_short_row_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines[:3] + [lines[3].rsplit(None, 1)[0]] + lines[4:])
    with pytest.raises(cascode.CascodeError, match="line 4 has 17 values"):
        cascode.read_sweep(path, TOP)


def test_blank_line_inside_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines[:3] + [""] + lines[3:])
    with pytest.raises(cascode.CascodeError, match="line 4 has 0 values"):
        cascode.read_sweep(path, TOP)


def test_sweep_short_of_the_supply_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines[:-1])
    with pytest.raises(cascode.CascodeError, match="4 points, expected 5"):
        cascode.read_sweep(path, TOP)


def test_sweep_off_the_grid_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines[:2] + [lines[2].replace(
        " 5.05000000e-01", " 5.06000000e-01", 1)] + lines[3:])
    with pytest.raises(cascode.CascodeError, match="point 1 at 0.506 V"):
        cascode.read_sweep(path, TOP)


def test_moving_replica_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines[:-1] + [lines[-1].replace(
        " 5.10000000e-01", " 5.12000000e-01", 1)])
    with pytest.raises(cascode.CascodeError, match="bias cell VBC moves by 2.00 mV"):
        cascode.window(cascode.read_sweep(path, TOP), "tt", BALANCED)


# ---------------------------------------------------------------------------
# States and figures
# ---------------------------------------------------------------------------

def test_states_are_balanced_and_steered_to_either_end():
    assert [state.name for state in cascode.states()] == [
        "030_balanced", "030_steered_080", "055_balanced", "055_steered_030",
        "055_steered_080", "080_balanced", "080_steered_030"]


def test_bench_writes_every_state():
    with open(os.path.join(os.path.dirname(__file__), os.pardir, "benches",
                           "cascode.sp")) as handle:
        text = handle.read()
    written = re.findall(r"sweep_\w+\.dat", text)
    assert written == [state.file for state in cascode.states()]


def figures(share_030=0.01, share_055=0.02, share_080=0.03):
    return {"vbc": 0.99, "vbh": 0.6, "hold_share_030": share_030,
            "hold_share_055": share_055, "hold_share_080": share_080}


def test_corner_without_a_hold_share_fails():
    found = figures()
    del found["hold_share_055"]
    with pytest.raises(cascode.CascodeError, match="tt: no figure hold_share_055"):
        cascode.bias_figures(found, "tt")


def test_negative_hold_share_fails():
    with pytest.raises(cascode.CascodeError, match="negative"):
        cascode.bias_figures(figures(share_055=-0.01), "tt")


def window(corner, low, high, replica=0.51):
    return cascode.Window(corner, BALANCED, low, high, replica, 0.5, 1.2)


@pytest.mark.parametrize("first, second, expected", [
    (window("tt", 0.500, 0.60), window("ff_hot", 0.45, 0.515), (5, "ff_hot", "high end")),
    (window("ff_hot", 0.45, 0.515), window("tt", 0.500, 0.60), (5, "ff_hot", "high end")),
    (window("tt", 0.508, 0.60), window("ff_hot", 0.45, 0.515), (2, "tt", "low end")),
    (window("ff_hot", 0.45, 0.515), window("tt", 0.508, 0.60), (2, "tt", "low end")),
])
def test_least_margin_in_either_order(first, second, expected):
    margin, item, end = cascode.least_margin([first, second])
    assert (round(margin * 1e3, 6), item.corner, end) == expected


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_largest_share_in_either_order(order):
    biases = {order[0]: figures(share_055=0.040), order[1]: figures(share_080=0.041)}
    share, corner, level = cascode.largest_share(biases)
    assert (share, corner, level) == (0.041, order[1], 0.80)


def test_equal_least_margins_are_named_together():
    lines, _ = cascode.report([window("tt", 0.50, 0.52), window("ff_hot", 0.505, 0.60),
                               window("ss_cold", 0.45, 0.515)], {"tt": figures()})
    least = [line for line in lines if line.startswith("least margin")]
    assert least == ["least margin: 5.0 mV to the low end at ff_hot, 0.55 V, balanced; "
                     "also ss_cold, 0.55 V, balanced"]


def test_least_of_nothing_fails():
    with pytest.raises(cascode.CascodeError):
        cascode.least_margin([])


# a share of exactly 10 % is within the bound, 1 ppm more is not
@pytest.mark.parametrize("share, status", [(0.10, 0), (0.1000001, 1)])
def test_hold_share_just_past_its_bound(share, status):
    _, found = cascode.report([window("tt", 0.50, 0.60)], {"tt": figures(share_030=share)})
    assert found == status


def test_closed_window_is_never_met():
    lines, status = cascode.report([window("tt", 0.60, 0.50, 0.55)], {"tt": figures()})
    assert status == 1
    assert any(line.endswith("closed") and "-100.0" in line for line in lines)
    assert lines[-1].startswith("windows met: 0 of 1")


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def fake_run(log):
    def run(text, folder, init, name="deck"):
        os.makedirs(folder, exist_ok=True)
        return log
    return run


@pytest.mark.parametrize("log, reason", [
    ("vbc = 0.99\nvbh = 0.6\nhold_share_030 = 0.01\nhold_share_055 = 0.01\n"
     "hold_share_080 = 0.01\n", "No such file"),
    ("vbc = 0.99\nvbh = 0.6\n", "no figure hold_share_030"),
    ("Error: no such vector plus\nvbc = 0.99\n", "no such vector"),
])
def test_broken_run_prints_no_window(tmp_path, monkeypatch, capsys, log, reason):
    monkeypatch.setattr(sweep, "run_deck", fake_run(log))
    assert cascode.main(["--run", str(tmp_path)]) == 2
    out, err = capsys.readouterr()
    assert out == "" and reason in err


def test_stale_sweep_is_not_read(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "sweep_030_balanced.dat").write_text(open(case("open")).read())
    log = ("vbc = 0.99\nvbh = 0.6\nhold_share_030 = 0.01\nhold_share_055 = 0.01\n"
           "hold_share_080 = 0.01\n")
    monkeypatch.setattr(sweep, "run_deck", fake_run(log))
    assert cascode.main(["--run", str(tmp_path)]) == 2
    assert not (folder / "sweep_030_balanced.dat").exists()


# ---------------------------------------------------------------------------
# Against ngspice at tt
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("cascode_tt"))
    _, found, windows = cascode.run_corner((folder, "tt", scan.corners()))
    return found, {item.state.name: item for item in windows}


DEVICES = {
    "pair": ["xpair.xm1_1", "xpair.xm1_2", "xpair.xm2_1", "xpair.xm2_2"],
    "cascode": ["xpreamp_cascode_p", "xpreamp_cascode_m"],
}


def operating_points(folder, settings, body):
    table = scan.corners()
    mos, res, temperature, vdd = table["tt"]
    text = (f"* operating points at tt\n.lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n"
            f".temp {temperature}\n.param vdd = {vdd}\n{scan.cells(Sizing())}\n"
            f"Vdd vdd 0 {vdd}\nVbias vddb 0 {vdd}\nIref vddb iref {Sizing().tail_current!r}\n"
            f"Vrb vrb 0 0.30\nVrt vrt 0 0.80\n{body}\n.control\n{settings}\n.endc\n.end\n")
    log = scan.checked(sweep.run_deck(text, str(folder), sweep.spiceinit(), "op"), "op at tt")
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\S+)\s*=\s*(\S+)$", line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def test_edge_as_a_second_simulation(tmp_path, bench_tt):
    _, windows = bench_tt
    item = windows["055_balanced"]
    points = {"low_inside": item.low + 0.010, "low_outside": item.low - 0.010,
              "high_inside": item.high - 0.010, "high_outside": item.high + 0.010}
    body = ("Vp inp 0 0.55\nVm inm 0 0.55\nVcol vbcol 0 0.9\n"
            "Xbias iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias\n"
            "Xdut inp inm out vbn vbp vbl vbcol vbh vdd 0 comparator")
    settings = []
    for name, vbc in points.items():
        settings += [f"alter vcol dc = {vbc:.6f}", "op"]
        for kind, devices in DEVICES.items():
            for device in devices:
                for value in ("vds", "vdss"):
                    settings.append(f"let {name}_{device.replace('.', '_')}_{value} = "
                                    f"@n.xdut.{device}.nsg13_lv_nmos[{value}]")
                    settings.append(f"print {name}_{device.replace('.', '_')}_{value}")
    found = operating_points(tmp_path, "\n".join(settings), body)

    def saturated(name, kind):
        return all(found[f"{name}_{device.replace('.', '_')}_vdss"]
                   <= found[f"{name}_{device.replace('.', '_')}_vds"]
                   for device in DEVICES[kind])

    assert saturated("low_inside", "pair") and not saturated("low_outside", "pair")
    assert saturated("high_inside", "cascode") and not saturated("high_outside", "cascode")


def test_hold_share_from_a_separate_printout(tmp_path, bench_tt):
    found, _ = bench_tt
    body = ("Vp inp 0 0.30\nVm inm 0 0.30\n"
            "Xbias iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias\n"
            "Xdut inp inm out vbn vbp vbl vbc vbh vdd 0 comparator")
    settings = []
    for level in (0.30, 0.55, 0.80):
        name = f"{round(level * 100):03d}"
        settings += [f"alter vp dc = {level}", f"alter vm dc = {level}", "op",
                     f"let hold_{name} = @n.xdut.xhold_p.nsg13_lv_pmos[ids]",
                     f"let diode_{name} = @n.xdut.xload_p.xmin_1.nsg13_lv_pmos[ids]",
                     f"print hold_{name} diode_{name}"]
    currents = operating_points(tmp_path, "\n".join(settings), body)
    for name in ("030", "055", "080"):
        share = abs(currents[f"hold_{name}"]) / abs(currents[f"diode_{name}"])
        assert found[f"hold_share_{name}"] == pytest.approx(share, rel=0.01)
