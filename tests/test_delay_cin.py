# ===========================================================================
# test_delay_cin.py  Delay and input capacitance benches on stand-ins
# ===========================================================================

import math

import pytest

from miramp import scan
from stand_in import run

LEVELS = {"030": 0.30, "055": 0.55, "080": 0.80}
ROWS = [f"{direction}_{level}" for direction in ("rise", "fall") for level in LEVELS]
STARTS = (10e-3, 62.5e-3, 0.5)
OVERDRIVE = 250e-6
LN2 = math.log(2)


# ---------------------------------------------------------------------------
# Delay
# ---------------------------------------------------------------------------

def start(row, trip, nominal):
    """Start distance after clipping INM to 0.3 V to 0.8 V, but to no less than 10 mV."""
    direction, level = row.split("_")
    inm = LEVELS[level] - trip
    room = 0.8 - inm if direction == "rise" else inm - 0.3
    return max(10e-3, min(nominal, room))


def edge(distance):
    """Time into the 1 ns edge at which the difference crosses the trip point, in ns."""
    return distance / (distance + OVERDRIVE)


def test_delay_is_the_rc_after_an_offset_trip(tmp_path):
    figures, _ = run(tmp_path, "delay", "stub_delay_rc.spice",
                     stub_offset="-0.7m", stub_resistance="50k", stub_floor=0)
    rc = 50e3 * 1e-12 * 1e9 * LN2
    for row in ROWS:
        past = OVERDRIVE if row.startswith("rise") else -OVERDRIVE
        expected = max(edge(start(row, -0.7e-3, nominal)) for nominal in STARTS) + rc
        assert figures[f"tpd_{row}"] == pytest.approx(expected, rel=0.02)
        assert figures[f"trip_{row}"] == pytest.approx(-0.7, abs=0.002)
        assert figures[f"end_{row}"] == pytest.approx((-0.7e-3 + past) * 1e3, abs=0.002)
        assert figures[f"buffer_{row}"] == pytest.approx(rc, rel=0.02)
        assert 0 < figures[f"recovery_{row}"] < 1.1
        parts = sum(figures[f"{part}_{row}"] for part in ("recovery", "decision", "buffer"))
        assert parts == pytest.approx(figures[f"tpd_{row}"], rel=1e-4)


# stand-ins: RC of 4 kohm per 10 mV of start, or of 100 kohm times 10 mV over the start

@pytest.mark.parametrize("stub, resistance", [
    ("stub_delay_far.spice", lambda distance: 4e3 * distance / 10e-3),
    ("stub_delay_near.spice", lambda distance: 100e3 * 10e-3 / distance),
])
def test_delay_takes_the_longest_start(tmp_path, stub, resistance):
    figures, _ = run(tmp_path, "delay", stub, stub_offset="0.5m")
    for row in ROWS:
        cases = []
        for nominal in STARTS:
            distance = start(row, 0.5e-3, nominal)
            cases.append((edge(distance) + resistance(distance) * 1e-3 * LN2, distance))
        delay, distance = max(cases)
        # The ideal decision switches at a time step of the edge, up to 0.2 ns off.
        assert figures[f"tpd_{row}"] == pytest.approx(delay, rel=0.02, abs=0.2)
        assert figures[f"start_{row}"] == pytest.approx(distance * 1e3, abs=0.01)
    far = "far" in stub
    assert figures["start_rise_030"] == (500 if far else 10)
    assert figures["start_fall_080"] == pytest.approx(499.5 if far else 10)


# stand-in: RC of 50 ns after the edge, OUT inverted for 2 ns from the glitch

@pytest.mark.parametrize("glitch, expected", [
    ("30n", 1 + 50e3 * 1e-3 * LN2),
    ("100n", 100 + 2.05 - 20),
])
def test_delay_takes_the_last_crossing(tmp_path, glitch, expected):
    figures, _ = run(tmp_path, "delay", "stub_delay_glitch.spice", stub_glitch=glitch)
    for row in ROWS:
        assert figures[f"tpd_{row}"] == pytest.approx(expected, rel=0.01)


def test_delay_takes_the_trip_of_its_direction(tmp_path):
    figures, _ = run(tmp_path, "delay", "stub_delay_latch.spice", stub_hysteresis="0.4m")
    for row in ROWS:
        past = 0.25 if row.startswith("rise") else -0.25
        assert figures[f"trip_{row}"] * past > 0.15 * 0.25
        assert figures[f"end_{row}"] == pytest.approx(figures[f"trip_{row}"] + past, abs=0.002)
        assert figures[f"tpd_{row}"] == pytest.approx(1 + 50e3 * 1e-3 * LN2, rel=0.02)


@pytest.mark.xfail(strict=True, reason="the operating point at the trip point of a latch "
                   "lands on one of its states, so the decision stage's value there is a "
                   "rail, which the rise does not cross and the fall reaches only at the "
                   "end of the edge")
def test_delay_splits_a_latch(tmp_path):
    figures, _ = run(tmp_path, "delay", "stub_delay_latch.spice", stub_hysteresis="0.4m")
    for row in ROWS:
        assert figures[f"recovery_{row}"] == pytest.approx(figures[f"decision_{row}"] + 1,
                                                           abs=0.2)


def test_delay_without_a_stage_crossing_prints_no_split(tmp_path):
    figures, log = run(tmp_path, "delay", "stub_delay_flat.spice")
    for row in ROWS:
        assert f"tpd_{row}" in figures and f"recovery_{row}" not in figures
        assert f"delay: {row} has no split" in log


def test_delay_without_a_crossing_leaves_its_rows_empty(tmp_path):
    figures, log = run(tmp_path, "delay", "stub_delay_slow.spice")
    for row in ROWS:
        assert (f"tpd_{row}" in figures) == (not row.endswith("080"))
    assert "rise at 0.8 V from 10 mV does not cross" in log
    assert "fall at 0.8 V from 499.6 mV does not cross" in log


# stand-in: delay of 1 ns plus 714 kohm or 727 kohm times 1 pF times ln 2

@pytest.mark.parametrize("resistance, crosses", [("714k", True), ("727k", False)])
def test_delay_window_ends_500_ns_after_the_edge(tmp_path, resistance, crosses):
    figures, log = run(tmp_path, "delay", "stub_delay_rc.spice",
                       stub_offset="-0.7m", stub_resistance=resistance, stub_floor=0)
    for row in ROWS:
        assert (f"tpd_{row}" in figures) == crosses
    if crosses:
        assert figures["tpd_rise_055"] == pytest.approx(714e3 * 1e-3 * LN2 + 1, rel=0.01)
    else:
        assert "does not cross half the supply by 520 ns" in log


@pytest.mark.parametrize("floor, settled", [(0.09, True), (0.11, False)])
def test_delay_needs_out_within_10_percent_of_its_rail(tmp_path, floor, settled):
    figures, log = run(tmp_path, "delay", "stub_delay_rc.spice",
                       stub_offset="-0.7m", stub_resistance="50k", stub_floor=floor)
    for row in ROWS:
        assert (f"tpd_{row}" in figures) == settled
    assert ("not settled" in log) != settled


@pytest.mark.parametrize("offset, found", [("31.9m", True), ("32.1m", False)])
def test_delay_trip_search_reaches_32_mV(tmp_path, offset, found):
    figures, log = run(tmp_path, "delay", "stub_delay_rc.spice",
                       stub_offset=offset, stub_resistance="50k", stub_floor=0)
    for row in ROWS:
        assert (f"tpd_{row}" in figures) == found
    if found:
        assert figures["trip_rise_055"] == pytest.approx(31.9, abs=0.002)
    else:
        assert "has no single trip within +/-32 mV" in log and "has no trip point" in log


def test_delay_without_a_downward_trip_in_the_fine_window(tmp_path):
    figures, log = run(tmp_path, "delay", "stub_delay_latch.spice", stub_hysteresis="1.2013m")
    for row in ROWS:
        assert (f"tpd_{row}" in figures) == row.startswith("rise")
    assert "level 0.55 has no single downward trip within 1 mV" in log
    assert "fall at 0.55 V has no trip point" in log


# stand-in: OUT high from the rise to the fall of input difference and above the return

BANDS = {
    "dip":  ("0.3013m", "0.4513m", "0.5513m", "no single upward trip within 1 mV"),
    "high": ("-1", "1", "2", "no single trip within +/-32 mV"),
    "low":  ("1", "2", "3", "no single trip within +/-32 mV"),
}


@pytest.mark.parametrize("band", BANDS)
@pytest.mark.parametrize("name, prefix, refusal", [
    ("delay", "tpd_", "rise at 0.55 V has no trip point"),
    ("cin", "cin_", "cin: no figures"),
])
def test_bench_without_one_trip_prints_no_figure(tmp_path, band, name, prefix, refusal):
    rise, fall, back, message = BANDS[band]
    figures, log = run(tmp_path, name, "stub_band.spice",
                       stub_rise=rise, stub_fall=fall, stub_return=back)
    assert not any(figure.startswith(prefix) for figure in figures)
    assert message in log and refusal in log


# stand-in: trip at +0.4 mV in DC, OUT held at one rail in every transient

@pytest.mark.parametrize("rail", [0, 1])
def test_delay_with_out_held_at_a_rail_prints_no_figure(tmp_path, rail):
    figures, log = run(tmp_path, "delay", "stub_force.spice", stub_rail=rail)
    assert not any(name.startswith("tpd_") for name in figures)
    stuck = "rise" if rail else "fall"
    assert f"{stuck} at 0.55 V from 10 mV not settled, OUT at {rail * 1.2:g} V" in log
    for direction in ("rise", "fall"):
        assert f"{direction} at 0.55 V from 10 mV does not cross half the supply" in log


def test_delay_bench_fails_without_the_stage_nets(tmp_path):
    with pytest.raises(scan.ScanError, match="xdut.preamp_p"):
        run(tmp_path, "delay", "stub_latch.spice",
            stub_offset=0, stub_hysteresis=0, stub_slope=0)


# ---------------------------------------------------------------------------
# Input capacitance
# ---------------------------------------------------------------------------

def test_cin_of_a_fixed_capacitor(tmp_path):
    figures, _ = run(tmp_path, "cin", "stub_cin_fixed.spice", stub_offset="0.7m")
    for name in ("cin_max", "cin_low", "cin_high", "cin_trip"):
        assert figures[name] == pytest.approx(30, rel=0.01)


# stand-in: 20 fF in one state and 40 fF in the other, 10 fF per volt of INM

@pytest.mark.parametrize("low, high, slope", [(20, 40, 10), (40, 20, -10)])
def test_cin_takes_the_larger_state(tmp_path, low, high, slope):
    figures, _ = run(tmp_path, "cin", "stub_cin_state.spice",
                     stub_low=f"{low}f", stub_high=f"{high}f", stub_slope=f"{slope}f")
    # slope toward the larger end, 0.25 V from 0.55 V
    assert figures["cin_max"] == pytest.approx(max(low, high) + 2.5, rel=0.01)
    assert figures["cin_low"] == pytest.approx(low + 2.5, rel=0.01)
    assert figures["cin_high"] == pytest.approx(high + 2.5, rel=0.01)
    assert figures["cin_trip"] == pytest.approx((low + high) / 2 + 2.5, abs=2)
    assert figures["cin_max_ramp"] == pytest.approx(0.80 if slope > 0 else 0.30)
    assert (figures["cin_max_state"] > 0) == (high > low)
    assert abs(figures["cin_max_state"]) in (2, 10, 62.5)


# stand-in: 30 fF and a pulse of 10 fF times 1 LSB, lasting 0.2 ns

@pytest.mark.parametrize("pulse, expected", [
    ("4.7n", 30), ("5.1n", 40), ("24.7n", 40), ("25.1n", 30),
])
def test_cin_counts_charge_from_the_edge_to_20_ns_after(tmp_path, pulse, expected):
    figures, _ = run(tmp_path, "cin", "stub_cin_pulse.spice", stub_pulse=pulse)
    assert figures["cin_max"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("offset, found", [("31.9m", True), ("32.1m", False)])
def test_cin_trip_search_reaches_32_mV(tmp_path, offset, found):
    figures, log = run(tmp_path, "cin", "stub_cin_fixed.spice", stub_offset=offset)
    assert ("cin_max" in figures) == found
    if not found:
        assert "no single trip within +/-32 mV" in log and "no figures" in log


@pytest.mark.parametrize("rail, state", [(1, "low"), (0, "high")])
def test_cin_with_out_held_at_a_rail_prints_no_figure(tmp_path, rail, state):
    figures, log = run(tmp_path, "cin", "stub_force.spice", stub_rail=rail)
    assert not any(name.startswith("cin_") for name in figures)
    assert f"cin: no figures, OUT was never {state} before the step" in log


@pytest.mark.parametrize("capacitance, printed", [("0.09f", False), ("0.11f", True)])
def test_cin_needs_charge_on_the_input(tmp_path, capacitance, printed):
    figures, log = run(tmp_path, "cin", "stub_cin_state.spice",
                       stub_low=capacitance, stub_high=capacitance, stub_slope=0)
    assert ("cin_max" in figures) == printed
    assert ("draws less than 0.1 fF" in log) != printed


@pytest.mark.xfail(strict=True, reason="the trip state sits 244 uV above the upward trip "
                   "and the step moves the difference down, so with more than 244 uV of "
                   "hysteresis the step stays above the downward trip and OUT holds")
def test_cin_trip_state_switches_a_latch_with_hysteresis(tmp_path):
    figures, _ = run(tmp_path, "cin", "stub_cin_latch.spice", stub_hysteresis="0.3m")
    assert figures["cin_trip"] == pytest.approx(30, abs=2)
