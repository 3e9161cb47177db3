# ===========================================================================
# test_netlist.py   SPICE writer
# ===========================================================================

import pytest

from miramp import netlist
from miramp.netlist import NetlistError, Subcircuit


def test_kit_device_line():
    cell = Subcircuit("top", ["A", "B"])
    cell.device("M1", "sg13_lv_nmos", ("A", "B", "B", "B"), w=2.5, l=1.0, ng=1)
    assert cell.lines == ["XM1 A B B B sg13_lv_nmos w=2.5u l=1u ng=1"]


def test_whole_lengths_are_written_in_um():
    cell = Subcircuit("top", ["A", "B"])
    cell.device("M1", "sg13_lv_nmos", ("A", "B", "B", "B"), w=4, l=4, ng=2)
    assert cell.lines == ["XM1 A B B B sg13_lv_nmos w=4u l=4u ng=2"]


def test_length_not_a_number_fails():
    cell = Subcircuit("top", ["A"])
    with pytest.raises(NetlistError, match="not a number"):
        cell.device("M1", "sg13_lv_nmos", ("A", "A", "A", "A"), w=[1], l=1.0)


def test_multiplier_refused():
    cell = Subcircuit("top", ["A"])
    with pytest.raises(NetlistError, match="m="):
        cell.device("M1", "sg13_lv_nmos", ("A", "A", "A", "A"), w=1.0, l=1.0, m=2)


def test_repeated_instances_are_written_out():
    leaf = Subcircuit("leaf", ["A", "B"])
    leaf.device("M1", "sg13_lv_nmos", ("A", "B", "B", "B"), w=1.0, l=1.0, ng=1)
    top = Subcircuit("top", ["A", "B"])
    top.instance("U1", leaf, ("A", "B"))
    top.instance("U2", leaf, ("A", "B"))
    text = top.text()
    assert text.count(".subckt leaf") == 1
    assert "XU1 A B leaf" in text and "XU2 A B leaf" in text
    netlist.check_no_multiplier(text, {"leaf", "top"})


def test_instance_name_used_twice_fails():
    leaf = Subcircuit("leaf", ["A"])
    top = Subcircuit("top", ["A"])
    top.instance("U1", leaf, ("A",))
    with pytest.raises(NetlistError, match="twice"):
        top.instance("U1", leaf, ("A",))


def test_check_finds_multiplier_on_own_cell():
    text = ".subckt top A\nXU1 A leaf m=2\n.ends top\n"
    with pytest.raises(NetlistError, match="leaf"):
        netlist.check_no_multiplier(text, {"leaf"})


def test_check_ignores_kit_device_multiplier():
    netlist.check_no_multiplier("XM1 a b c d sg13_lv_nmos w=1u l=1u m=2\n", {"leaf"})


def test_wrong_node_count_fails():
    cell = Subcircuit("top", ["A"])
    with pytest.raises(NetlistError, match="nodes"):
        cell.device("M1", "sg13_lv_nmos", ("A", "A", "A"), w=1.0, l=1.0)


def test_unknown_model_fails():
    cell = Subcircuit("top", ["A"])
    with pytest.raises(NetlistError, match="kit device"):
        cell.device("M1", "nokit_nmos", ("A", "A", "A", "A"), w=1.0, l=1.0)


def test_repeated_port_fails():
    with pytest.raises(NetlistError, match="repeated port"):
        Subcircuit("top", ["A", "A"])
