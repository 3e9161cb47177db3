# ===========================================================================
# test_primitive_benches.py  Pair, mirror and tail benches on stand-ins
# ===========================================================================

import re

import pytest

import stand_in
from miramp import scan
from miramp.cells import CELLS

FIGURE = re.compile(r"^\w+\s*=\s*\S+\s*$", re.M)


# ---------------------------------------------------------------------------
# Pair offset
# ---------------------------------------------------------------------------
# The sweep runs over +/-2 mV in 0.05 mV steps, and the crossing is
# interpolated between two steps. On the stand-in's tanh the interpolation
# is good to well under 1 nV, so 0.1 uV holds any figure, the 0.46 uV of the
# extracted pair included.

def run_pair(tmp_path, offset, stub="stub_pair.spice"):
    return stand_in.run(tmp_path, "pair", stub, stub_offset=repr(offset))


# 0.05 mV lies on a point of the sweep, and the last two in its first and
# last steps.
@pytest.mark.parametrize("offset", [1.2013e-3, -0.7013e-3, 0.46e-6, 0.0, 0.05e-3,
                                    -1.9713e-3, 1.9713e-3])
def test_pair_reads_a_set_offset(tmp_path, offset):
    figures, _ = run_pair(tmp_path, offset)
    assert figures["vos"] == pytest.approx(offset * 1e3, abs=1e-4)


@pytest.mark.parametrize("offset", [0.3013e-3, -0.3013e-3])
def test_pair_with_drains_swapped_reads_the_same_offset(tmp_path, offset):
    figures, _ = run_pair(tmp_path, offset, "stub_pair_swapped.spice")
    assert figures["vos"] == pytest.approx(offset * 1e3, abs=1e-4)


@pytest.mark.parametrize("offset", [2.0213e-3, -2.0213e-3])
def test_pair_past_the_sweep_prints_no_figure(tmp_path, offset):
    figures, log = run_pair(tmp_path, offset)
    assert "vos" not in figures
    assert "pair: drain currents do not cross within +/-2 mV; no figure" in log


def test_pair_without_gain_prints_no_figure(tmp_path):
    figures, log = run_pair(tmp_path, 0.0, "stub_pair_flat.spice")
    assert "vos" not in figures
    assert "do not cross" in log


def test_pair_crossing_twice_prints_no_figure(tmp_path):
    figures, log = run_pair(tmp_path, 1.0013e-3, "stub_pair_fold.spice")
    assert "vos" not in figures
    assert "cross 2 times" in log


# ---------------------------------------------------------------------------
# Mirror ratio error
# ---------------------------------------------------------------------------

def bench_ratio():
    found = re.findall(r"^\.param\s+ratio\s*=\s*(\S+)\s*$", stand_in.bench("mirror"), re.M)
    assert len(found) == 1, "mirror.sp needs exactly one .param ratio"
    return float(found[0])


def test_mirror_ratio_is_that_of_the_signed_off_cell():
    ratios = CELLS["current_mirror"][1]["ratios"]
    assert len(ratios) == 1, "mirror.sp measures one output"
    assert bench_ratio() == ratios[0]


def run_mirror(tmp_path, monkeypatch, ratio=2, stub="stub_mirror.spice", **params):
    """The bench with its ratio set to that of the stand-in; a .param given by
    stand_in.run would be overridden by the bench's own, which comes later."""
    text = stand_in.bench("mirror")
    changed, count = re.subn(r"^\.param\s+ratio\s*=\s*\S+\s*$", f".param ratio = {ratio}",
                             text, flags=re.M)
    assert count == 1
    monkeypatch.setattr(stand_in, "bench", lambda name: changed)
    return stand_in.run(tmp_path, "mirror", stub, **params)


@pytest.mark.parametrize("error", [0.012, -0.012])
def test_mirror_reads_the_error_of_a_ratio_2_mirror(tmp_path, monkeypatch, error):
    figures, _ = run_mirror(tmp_path, monkeypatch, stub_ratio=2, stub_error=error,
                            stub_follow=1)
    assert figures["error"] == pytest.approx(error * 100, abs=1e-4)


def test_mirror_read_against_the_wrong_ratio_shows_it(tmp_path, monkeypatch):
    figures, _ = run_mirror(tmp_path, monkeypatch, ratio=1, stub_ratio=2, stub_error=0.0,
                            stub_follow=1)
    assert figures["error"] == pytest.approx(100, abs=1e-3)


@pytest.mark.parametrize("follow, found", [(0.51, True), (0.49, False), (0.0, False)])
def test_mirror_output_must_follow_its_input(tmp_path, monkeypatch, follow, found):
    figures, log = run_mirror(tmp_path, monkeypatch, stub_ratio=2, stub_error=0.0,
                              stub_follow=follow)
    assert ("error" in figures) == found
    if found:
        assert figures["error"] == pytest.approx(0.0, abs=1e-4)
    else:
        assert "of the drawn ratio times the input step; no figure" in log


def test_mirror_with_open_output_prints_no_figure(tmp_path, monkeypatch):
    figures, log = run_mirror(tmp_path, monkeypatch, stub="stub_mirror_open.spice")
    assert "error" not in figures
    assert "mirror: output moves 0 of the drawn ratio" in log


# ---------------------------------------------------------------------------
# Tail currents
# ---------------------------------------------------------------------------
# The stand-in's currents at INP = 0.30 V and 0.80 V, in uA (see its header).

def side(level):
    return (0.5 + 1.0 * level) + (0.3 + 0.5 * level)


def test_tail_reads_each_current_by_name(tmp_path):
    figures, _ = stand_in.run(tmp_path, "tail", "stub_tail.spice", stub_side=1)
    assert figures["side_030"] == pytest.approx(side(0.30), rel=1e-4)
    assert figures["side_080"] == pytest.approx(side(0.80), rel=1e-4)
    assert figures["tail_ratio"] == pytest.approx(side(0.30) / side(0.80), rel=1e-4)
    assert figures["diode_030"] == pytest.approx(0.2 + 0.1 * 0.30, rel=1e-4)
    assert figures["bleed_030"] == pytest.approx(0.9 + 0.2 * 0.30, rel=1e-4)


def test_tail_with_a_missing_device_fails_and_prints_nothing(tmp_path):
    with pytest.raises(scan.ScanError, match="xbleed_p"):
        stand_in.run(tmp_path, "tail", "stub_tail_missing.spice", stub_side=1)
    log = (tmp_path / "tail.log").read_text()
    assert not FIGURE.findall(log)
    assert "tail: a device current was not read or a side carries none; no figures" in log


def test_tail_without_side_current_prints_no_figure(tmp_path):
    figures, log = stand_in.run(tmp_path, "tail", "stub_tail.spice", stub_side=0)
    assert figures == {}
    assert "a side carries none" in log
