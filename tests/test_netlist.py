import re

import pytest

from spurtile import netlist
from spurtile.pattern import Device, MosArray

PAIR = {"A": Device("M1", "N1", "INN", "TAIL"), "B": Device("M2", "N2", "INP", "TAIL")}


def pair(pattern=("DABBAD",), **changes):
    return MosArray(name="pair", polarity="nmos", width=2.0, length=1.0, pattern=list(pattern), devices=PAIR,
                    **changes)


def test_one_instance_per_drawn_unit():
    lines = [line for line in netlist.subcircuit(pair()).splitlines() if line.startswith("X")]
    assert len(lines) == 6
    assert sum(" ng=1" in line for line in lines) == 2
    assert sum(" ng=2" in line for line in lines) == 4


def test_dummies_sit_on_the_rail_and_the_neighbour_source():
    dummies = [line.split() for line in netlist.subcircuit(pair()).splitlines() if line.startswith("XDUMMY")]
    assert [line[1:5] for line in dummies] == [["TAIL", "VSS", "VSS", "VSS"]] * 2
    assert all(line[5] == "sg13_lv_nmos" and "w=2u" in line for line in dummies)


def test_unit_has_two_fingers_around_its_drain():
    first = next(line.split() for line in netlist.subcircuit(pair()).splitlines() if line.startswith("XM1_1"))
    assert first[1:6] == ["N1", "INN", "TAIL", "VSS", "sg13_lv_nmos"]
    assert first[6:] == ["w=4u", "l=1u", "ng=2"]


def test_two_rows_repeat_instances():
    text = netlist.subcircuit(pair(["DABBAD", "DBAABD"]))
    assert len(re.findall(r"^XM1_\d+ ", text, re.M)) == 4
    assert len(re.findall(r"^XM2_\d+ ", text, re.M)) == 4


def test_no_multiplier_anywhere():
    for flavour in ("spice", "cdl"):
        assert not re.search(r"\bm\s*=", netlist.subcircuit(pair(), flavour), re.I)


def test_cdl_uses_device_lines():
    lines = netlist.subcircuit(pair(), "cdl").splitlines()[1:-1]
    assert lines and all(line.startswith("M") for line in lines)


def test_unknown_flavour_fails():
    with pytest.raises(ValueError):
        netlist.subcircuit(pair(), "verilog")


def test_pmos_body_is_the_well():
    array = MosArray(name="load", polarity="pmos", width=2.0, length=1.0, pattern=["DAD"],
                     devices={"A": Device("M3", "N1", "N1", "VDD")}, well="VDD")
    lines = [line.split() for line in netlist.subcircuit(array).splitlines() if line.startswith("X")]
    assert all(line[4] == "VDD" and line[5] == "sg13_lv_pmos" for line in lines)


def test_ports_default_to_device_nets():
    assert pair().ports == ["INN", "N1", "TAIL", "INP", "N2", "VSS"]
