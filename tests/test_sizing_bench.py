# ===========================================================================
# test_sizing_bench.py  Sizing model against ngspice runs
# ===========================================================================

import dataclasses
import re
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from miramp import scan
from miramp.sizing import sweep
from miramp.sizing.comparator import CORNERS, LEVELS, Comparator, Sizing
from miramp.sizing.tables import TEMPERATURE

def deck(corner, sizing):
    s = sizing
    gate = Comparator(sizing).cascode_gate(corner)
    cascode = (f"sg13_lv_nmos w={s.preamp_cascode_width}u l={s.preamp_cascode_length}u "
               f"ng={s.preamp_cascode_fingers}")
    return f"""pair, tail and cascodes at the chosen sizes
.lib cornerMOSlv.lib {sweep.CORNERS[corner][0]}
.temp {TEMPERATURE[corner]}
vdd vdd 0 {CORNERS[corner]}
vbc vbc 0 {gate:.4f}
iref vdd bias {s.tail_current}
xdiode bias bias 0 0 sg13_lv_nmos w={s.tail_width}u l={s.tail_length}u ng=1
xtail tail bias 0 0 sg13_lv_nmos w={s.tail_width}u l={s.tail_length}u ng=1
xleft left gate tail 0 sg13_lv_nmos w={s.input_width}u l={s.input_length}u ng={s.input_fingers}
xright right gate tail 0 sg13_lv_nmos w={s.input_width}u l={s.input_length}u ng={s.input_fingers}
xcascode_left outer_left vbc left 0 {cascode}
xcascode_right outer_right vbc right 0 {cascode}
vleft vdd outer_left 0.4
vright vdd outer_right 0.4
vgate gate 0 0.30
.control
op
print i(vleft)
alter vgate dc 0.80
op
print i(vleft)
.endc
.end
"""


def side_currents(text):
    found = [float(value) for value in re.findall(r"^i\(vleft\)\s*=\s*(\S+)", text, re.M)]
    if len(found) != 2:
        raise AssertionError(f"expected two side currents, found {found}")
    return found


def simulated(tmp_path, corner, sizing):
    return side_currents(sweep.run_deck(deck(corner, sizing), str(tmp_path),
                                        sweep.spiceinit()))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_side_current_matches_ngspice(tmp_path, corner):
    sizing = Sizing()
    low, high = simulated(tmp_path, corner, sizing)
    model = Comparator(sizing)
    assert model.tail(corner, 0.30)[0] == pytest.approx(low, rel=0.05)
    assert model.tail(corner, 0.80)[0] == pytest.approx(high, rel=0.05)


# The deck has the cascodes at the model's VBC, so the pair drains sit where
# the column's do. The tail at 0.30 V on ff_hot runs with 0.17 V across it,
# between the output table's drain points at 0.1 V and 0.2 V, where the
# table's log-linear interpolation reads its current 4 % to 6 % below
# ngspice (3.00 uA against 3.12 uA at the ngspice node with the 3.2 uA
# reference), while at 0.2 V and above it is within 2 %. The model's tail
# ratio at ff_hot is therefore about 0.027 low at every tail current: with
# the 3.1 uA tail of the earlier circuit and the drains at VDD - 0.4 V it read
# 0.019 low and passed; with the 3.2 uA tail now in use it does not. Both
# ff_hot cases are listed misses.
EARLIER = dataclasses.replace(Sizing(), tail_current=2.4e-6)
PREVIOUS = dataclasses.replace(Sizing(), tail_current=3.3e-6)


@pytest.mark.parametrize("corner, sizing", [
    ("tt", Sizing()), ("ss_cold", Sizing()),
    pytest.param("ff_hot", Sizing(), marks=pytest.mark.xfail(
        strict=True, reason="listed miss: tail ratio 0.8635 against ngspice 0.8908 at "
                            "ff_hot, 3.2 uA tail; the output table has no drain point "
                            "between 0.1 V and 0.2 V")),
    pytest.param("ff_hot", PREVIOUS, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: tail ratio 0.8619 against ngspice 0.8905 at "
                            "ff_hot, 3.3 uA tail")),
    ("tt", EARLIER),
])
def test_tail_ratio_matches_ngspice(tmp_path, corner, sizing):
    low, high = simulated(tmp_path, corner, sizing)
    assert Comparator(sizing).tail_ratio(corner) == pytest.approx(low / high, abs=0.02)


def test_garbled_bench_output_fails():
    with pytest.raises(AssertionError, match="two side currents"):
        side_currents("i(vleft) = 1.0e-6\nerror\n")


def bias_deck(corner):
    table = scan.corners()
    mos, res, temperature, vdd = table[corner]
    return f"""bias cell replicas
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.temp {temperature}
.param vdd = {vdd}
{scan.cells(Sizing())}
Vbias  vddb   0 {{vdd}}
Iref   vddb   iref {Sizing().tail_current!r}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
.control
op
let gate_vbc = v(vbc)
let gate_vbh = v(vbh)
echo "vbc = $&gate_vbc"
echo "vbh = $&gate_vbh"
.endc
.end
"""


def bias_voltages(text):
    found = scan.figures(text)
    if sorted(found) != ["vbc", "vbh"]:
        raise AssertionError(f"expected VBC and VBH, found {sorted(found)}")
    return found


# VBC and VBH set the pair drains and the hold level, and the model solves
# both replicas of the bias cell from the device tables.
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_bias_replicas_match_ngspice(tmp_path, corner):
    found = bias_voltages(scan.checked(sweep.run_deck(bias_deck(corner), str(tmp_path),
                                                      sweep.spiceinit()), "bias cell"))
    model = Comparator(Sizing())
    assert model.cascode_gate(corner) == pytest.approx(found["vbc"], abs=0.015)
    assert model.hold_gate(corner)[0] == pytest.approx(found["vbh"], abs=0.015)


def test_garbled_bias_output_fails():
    with pytest.raises(AssertionError, match="expected VBC and VBH"):
        bias_voltages("vbc = 0.99\nvbh\n")


# ---------------------------------------------------------------------------
# Model against the comparator schematic
# ---------------------------------------------------------------------------
# The model reads the noise 8 % to 12 % below the schematic; its figures
# must lie within 20 % of a run of the same bench, so that a factor of 2 or
# a lost sense shows as a miss.

def schematic(tmp_path, bench, corner):
    table = scan.corners()
    _, found = scan.run_one((str(tmp_path / bench), bench, Sizing(), corner, table))
    return found


# At 0.55 V and 0.80 V on ss_cold the model read 20 % and 25 % low on the
# earlier circuit with the long inverter, and these were listed misses. With
# the gain stage in its place both lie within 20 %, and they are run as
# ordinary cases.
@pytest.mark.parametrize("corner, level", [
    ("tt", 0.30), ("ff_hot", 0.80), ("ss_cold", 0.55), ("ss_cold", 0.80),
])
def test_noise_model_within_20_percent_of_schematic(tmp_path, corner, level):
    found = schematic(tmp_path, "noise", corner)
    model = Comparator(Sizing()).evaluate(corner, level).noise * 1e6
    assert model == pytest.approx(found[f"vn_{round(level * 100):03d}"], rel=0.20)


def test_current_model_within_20_percent_of_schematic(tmp_path):
    found = schematic(tmp_path, "supply", "ff_hot")
    point = Comparator(Sizing()).evaluate("ff_hot", 0.80)
    assert point.current * 1e6 == pytest.approx(found["idd_080_low"], rel=0.20)


# The input capacitance is held at ss_cold, whose largest figure is the
# largest of all corners. The model evaluates the balanced state, so it is
# held against the bench's trip states, which lie within 2 % of the largest
# figure there (35.4 fF against 35.9 fF with the bias-line bypass).
def test_input_capacitance_model_within_25_percent_of_schematic(tmp_path):
    found = schematic(tmp_path, "cin", "ss_cold")
    model = max(Comparator(Sizing()).evaluate("ss_cold", level).input_capacitance
                for level in LEVELS)
    assert found["cin_trip"] == pytest.approx(found["cin_max"], rel=0.05)
    assert model * 1e15 == pytest.approx(found["cin_trip"], rel=0.25)


# ---------------------------------------------------------------------------
# Delay and offset of the model against the schematic
# ---------------------------------------------------------------------------
# The delay and its split are held at one point, the rise at 0.55 V on tt,
# where no start drops the tail current. At 0.30 V
# the 0.5 V start also drops the tail current with the ramp, which the model
# leaves out. The offset sigma is held at 0.30 V on tt against 40 mismatch
# samples (seeds 1 to 40) of the scan's offset deck, which loads the
# low-voltage MOS mismatch section only, with the standard deviation taken
# over N (sign-off and CACE divide by N - 1).

@pytest.fixture(scope="module")
def delay_tt(tmp_path_factory):
    return schematic(tmp_path_factory.mktemp("delay"), "delay", "tt")


def test_delay_model_within_25_percent_of_schematic(delay_tt):
    point = Comparator(Sizing()).evaluate("tt", 0.55)
    assert point.delay * 1e9 == pytest.approx(delay_tt["tpd_rise_055"], rel=0.25)


@pytest.mark.parametrize("part, figure", [
    ("recovery", "recovery_rise_055"), ("decision", "decision_rise_055"),
    ("output", "buffer_rise_055"),
])
def test_delay_split_within_25_percent_of_schematic(delay_tt, part, figure):
    point = Comparator(Sizing()).evaluate("tt", 0.55)
    assert getattr(point, part) * 1e9 == pytest.approx(delay_tt[figure], rel=0.25)


def offset_samples(tmp_path, corner, count):
    table = scan.corners()

    def one(seed):
        text = scan.deck("offset", Sizing(), corner, table, seed=seed)
        log = scan.checked(sweep.run_deck(text, str(tmp_path / f"seed_{seed}"),
                                          sweep.spiceinit(), "offset"), f"seed {seed}")
        return scan.figures("\n".join(line for line in log.splitlines()
                                      if re.match(r"^\w+ = \S+$", line)))

    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(one, range(1, count + 1)))


def test_offset_model_within_25_percent_of_40_samples(tmp_path):
    samples = offset_samples(tmp_path, "tt", 40)
    sigma = statistics.pstdev([sample["vos_030"] for sample in samples])
    model = Comparator(Sizing()).evaluate("tt", 0.30).offset * 1e3
    assert model == pytest.approx(sigma, rel=0.25)


# ---------------------------------------------------------------------------
# Systematic offset of the model against the schematic
# ---------------------------------------------------------------------------
# The nominal offset comes from the gain stage's gate sitting one stage VSG
# below VDD while the balanced buffer output sits one load VSG below it, less
# what the self-biased tail's gate current moves the buffer output. The
# cascodes raise the preamplifier's gain, which the model took without them,
# so it read 0.060 mV at 0.80 V on tt against 0.0375 mV; with the pair's
# drain conductance divided by the cascode's gain and the holds' conductance
# added it reads 0.047 mV. On ff_hot the gate current nearly closes the gap
# and the model does not resolve the residue: it reads 0.027 mV at 0.80 V
# against 0.0125 mV, a listed miss.

@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ff_hot", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: systematic offset 0.027 mV against 0.0125 mV at "
                            "0.80 V on ff_hot, where the gate current nearly cancels the "
                            "stage gap")),
])
def test_systematic_offset_model_within_30_percent_of_schematic(tmp_path, corner):
    found = schematic(tmp_path, "offset", corner)
    model = Comparator(Sizing()).evaluate(corner, 0.80).systematic * 1e3
    assert model == pytest.approx(found["vos_080"], rel=0.30)


def gate_deck(corner, sizing):
    s = sizing
    return f"""self-biased buffer tail, gate current
.lib cornerMOSlv.lib {sweep.CORNERS[corner][0]}
.temp {TEMPERATURE[corner]}
vg g 0 1.0
vd d 0 0.15
xtail d g 0 0 sg13_lv_nmos w={s.buffer_tail_width}u l={s.buffer_tail_length}u ng=1
.control
foreach gate 0.8 1.0
  alter vg dc = $gate
  op
  echo "gate $gate $&@n.xtail.nsg13_lv_nmos[ige]"
end
.endc
.end
"""


def gate_currents(text):
    found = {float(gate): float(current) for gate, current in
             re.findall(r"^gate (\S+) (\S+)\s*$", text, re.M)}
    if sorted(found) != [0.8, 1.0]:
        raise AssertionError(f"expected gate currents at 0.8 V and 1.0 V, found {found}")
    return found


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_gate_current_matches_ngspice(tmp_path, corner):
    sizing = Sizing()
    text = sweep.run_deck(gate_deck(corner, sizing), str(tmp_path), sweep.spiceinit())
    model = Comparator(sizing)
    for gate, current in gate_currents(scan.checked(text, "gate current")).items():
        assert model.gate_current(corner, gate, sizing.buffer_tail_width,
                                  sizing.buffer_tail_length) == pytest.approx(current, rel=0.10)


def test_garbled_gate_current_output_fails():
    with pytest.raises(AssertionError, match="expected gate currents"):
        gate_currents("gate 0.8 1.9e-10\ngate 1.0\n")
