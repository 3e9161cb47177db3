# ===========================================================================
# test_benches.py   Comparator benches on stand-in cells
# ===========================================================================

import math
import re

import pytest

from miramp import scan
from miramp.sizing import sweep
from miramp.sizing.comparator import Sizing
from stand_in import bench, broken, run

BENCHES = ("noise", "supply", "offset", "delay", "cin")

BOLTZMANN = 1.380649e-23


# stand-in: 1 uA plus 4 uA per volt of input difference

@pytest.mark.parametrize("stub, expected", [
    ("stub_supply_far.spice", lambda far, near: far),
    ("stub_supply_balance.spice", lambda far, near: near),
])
def test_supply_takes_the_larger_state(tmp_path, stub, expected):
    figures, _ = run(tmp_path, "supply", stub)
    sign, base = (1, 1) if "far" in stub else (-1, 5)
    near = base + sign * 4 * 250e-6
    # the far input lies 0.5 V away at the ends of the range, 0.25 V at 0.55 V
    for level, distance in (("030", 0.5), ("055", 0.25), ("080", 0.5)):
        far = base + sign * 4 * distance
        for state in ("low", "high"):
            assert figures[f"idd_{level}_{state}"] == pytest.approx(expected(far, near), rel=1e-3)


def test_supply_prints_the_bias_share(tmp_path):
    figures, _ = run(tmp_path, "supply", "stub_supply_far.spice")
    total = 3.1 + Sizing().tail_current * 1e6
    assert figures["idd_bias"] == pytest.approx(total, rel=1e-3)
    assert figures["idd_bias_column"] == pytest.approx(total / 64, rel=1e-3)


def test_supply_ramp_mean_lies_between_its_states(tmp_path):
    figures, _ = run(tmp_path, "supply", "stub_supply_far.spice")
    # difference |0.55 - ramp| averaged over the staircase, near 0.125 V
    assert figures["idd_ramp"] == pytest.approx(1 + 4 * 0.125, rel=0.02)


def test_supply_without_settled_output_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, "supply", "stub_supply_stuck.spice")
    assert not any(name.startswith("idd_0") for name in figures)
    assert "no trip point" in log and "no idd_030_low without every trip point" in log
    assert "not settled" not in log


def test_supply_finds_an_offset_trip_point(tmp_path):
    figures, _ = run(tmp_path, "supply", "stub_supply_offset.spice")
    for level in ("030", "055", "080"):
        assert figures[f"trip_{level}"] == pytest.approx(1.0, abs=2e-5)
        # 250 uV past a trip at +1 mV: 0.75 mV and 1.25 mV of difference
        assert figures[f"near_low_{level}"] == pytest.approx(1 + 4 * 0.75e-3, rel=1e-4)
        assert figures[f"near_high_{level}"] == pytest.approx(1 + 4 * 1.25e-3, rel=1e-4)


def test_supply_trip_out_of_the_bracket_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, "supply", "stub_supply_outside.spice")
    assert not any(name.startswith("idd_0") for name in figures)
    assert "no trip point" in log


# stand-in: OUT swings from stub_bottom to stub_top of the supply, trip at stub_offset

def supply_trip(tmp_path, offset="0.3m", bottom=0, top=1):
    return run(tmp_path, "supply", "stub_supply_trip.spice",
               stub_offset=offset, stub_bottom=bottom, stub_top=top)


@pytest.mark.parametrize("offset", [3.95e-3, -3.95e-3])
def test_supply_trip_just_inside_the_bracket(tmp_path, offset):
    figures, _ = supply_trip(tmp_path, offset=repr(offset))
    for level in ("030", "055", "080"):
        assert figures[f"trip_{level}"] == pytest.approx(offset * 1e3, abs=2e-5)
        below, above = abs(offset - 250e-6), abs(offset + 250e-6)
        assert figures[f"near_low_{level}"] == pytest.approx(1 + 4 * below, rel=1e-4)
        assert figures[f"near_high_{level}"] == pytest.approx(1 + 4 * above, rel=1e-4)
        assert f"idd_{level}_low" in figures and f"idd_{level}_high" in figures


@pytest.mark.parametrize("offset", [4.05e-3, -4.05e-3])
def test_supply_trip_just_past_the_bracket(tmp_path, offset):
    figures, log = supply_trip(tmp_path, offset=repr(offset))
    assert not any(name.startswith("idd_0") for name in figures)
    assert "no trip point between -4 mV and +4 mV" in log


@pytest.mark.parametrize("bottom, top, low, high", [
    (0.09, 0.91, True, True), (0.11, 1, False, True), (0, 0.89, True, False),
])
def test_supply_prints_only_its_settled_states(tmp_path, bottom, top, low, high):
    figures, log = supply_trip(tmp_path, bottom=bottom, top=top)
    for level in ("030", "055", "080"):
        assert (f"idd_{level}_low" in figures) == low
        assert (f"idd_{level}_high" in figures) == high
        assert (f"supply: idd_{level}_low not settled" in log) != low
        assert (f"supply: idd_{level}_high not settled" in log) != high


# stand-in: an amplifier of stub_gain behind one resistor

def test_noise_matches_one_resistor(tmp_path):
    figures, _ = run(tmp_path, "noise", "stub_noise.spice", stub_gain=1e5)
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * (10e6 - 1)) * 1e6
    for level in ("030", "055", "080"):
        assert figures[f"vn_{level}"] == pytest.approx(expected, rel=0.02)
        assert figures[f"gain_{level}"] == pytest.approx(1e5, rel=1e-3)


# The bound is half the supply over 250 uV: 2400 at 1.2 V and 2640 at 1.32 V.

@pytest.mark.parametrize("vdd, gain, printed", [
    (1.2, 2376, False), (1.2, 2424, True), (1.32, 2614, False), (1.32, 2666, True),
    (1.2, -1e5, False),
])
def test_noise_needs_gain_at_the_trip_point(tmp_path, vdd, gain, printed):
    figures, log = run(tmp_path, "noise", "stub_noise.spice", vdd=vdd, stub_gain=gain)
    for level in ("030", "055", "080"):
        assert (f"vn_{level}" in figures) == printed
        assert (f"noise: no vn_{level}, gain" in log) != printed


def test_noise_of_a_stuck_output_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, "noise", "stub_supply_stuck.spice")
    assert not any(name.startswith("vn_") for name in figures)
    assert "noise: no vn_055, gain 0 from INP to OUT at 1 Hz is below 2400" in log


@pytest.mark.parametrize("name", BENCHES)
def test_bench_fails_on_a_broken_cell(tmp_path, name):
    with pytest.raises((sweep.SweepError, scan.ScanError)):
        run(tmp_path / "run", name, broken(tmp_path))


@pytest.mark.parametrize("name", BENCHES + ("tail",))
def test_bench_reference_current_is_the_sizing_tail(name):
    found = re.search(r"^\.param\s+iref\s*=\s*(\S+)u\s*$", bench(name), re.M)
    assert found, f"{name}.sp has no .param iref"
    assert float(found.group(1)) * 1e-6 == pytest.approx(Sizing().tail_current)
