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
    assert "no trip point" in log and "not settled" in log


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


def test_noise_matches_one_resistor(tmp_path):
    figures, _ = run(tmp_path, "noise", "stub_noise.spice")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * (10e6 - 1)) * 1e6
    for level in ("030", "055", "080"):
        assert figures[f"vn_{level}"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("name", BENCHES)
def test_bench_fails_on_a_broken_cell(tmp_path, name):
    with pytest.raises((sweep.SweepError, scan.ScanError)):
        run(tmp_path / "run", name, broken(tmp_path))


@pytest.mark.parametrize("name", BENCHES + ("tail",))
def test_bench_reference_current_is_the_sizing_tail(name):
    found = re.search(r"^\.param\s+iref\s*=\s*(\S+)u\s*$", bench(name), re.M)
    assert found, f"{name}.sp has no .param iref"
    assert float(found.group(1)) * 1e-6 == pytest.approx(Sizing().tail_current)
