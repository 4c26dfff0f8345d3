"""Resistor and capacitor arrays, the block netlister, and the op-amp's pattern generators."""

from pathlib import Path

import pytest

from blocks.opamp import cells
from spurtile import build, netlist
from spurtile.block import Block, BlockError, Instance
from spurtile.passive import Capacitor, PassiveArray, Resistor
from spurtile.pattern import Device, MosArray, PatternError


def resistor(pattern=("DRRRD",), devices=None, **changes):
    settings = {"name": "res", "kind": "rppd", "width": 1.0, "length": 4.0, "pattern": list(pattern),
                "devices": devices or {"R": Resistor("RC", plus="A", minus="B")}}
    settings.update(changes)
    return PassiveArray(**settings)


def lines(item, start):
    return [line.split() for line in netlist.text(item).splitlines() if line.startswith(start)]


def test_segments_run_in_series_in_reading_order():
    segments = lines(resistor(), "XRC_")
    assert [line[1:4] for line in segments] == [["A", "RC_1", "VSS"], ["RC_1", "RC_2", "VSS"], ["RC_2", "B", "VSS"]]
    assert all(line[4:] == ["rppd", "w=1u", "l=4u", "b=0"] for line in segments)


def test_series_string_crosses_rows():
    segments = lines(resistor(["DRRD", "DRRD"]), "XRC_")
    assert [line[1:3] for line in segments] == [["A", "RC_1"], ["RC_1", "RC_2"], ["RC_2", "RC_3"], ["RC_3", "B"]]


def test_single_segment_joins_both_ends():
    assert [line[1:3] for line in lines(resistor(["DRD"]), "XRC_")] == [["A", "B"]]


def test_two_resistors_interleaved_keep_their_own_strings():
    array = resistor(["DRSRSD"], {"R": Resistor("RA", "A", "B"), "S": Resistor("RB", "C", "D")})
    assert [line[1:3] for line in lines(array, "XRA_")] == [["A", "RA_1"], ["RA_1", "B"]]
    assert [line[1:3] for line in lines(array, "XRB_")] == [["C", "RB_1"], ["RB_1", "D"]]


def test_resistor_dummies_sit_on_the_dummy_net():
    array = resistor(dummy="GUARD", body="SUB")
    assert [line[1:4] for line in lines(array, "XDUMMY")] == [["GUARD", "GUARD", "SUB"]] * 2
    assert array.ports == ["A", "B", "GUARD", "SUB"]


def test_plates_are_in_parallel_with_dummies_on_their_net():
    array = PassiveArray(name="cap", kind="cap_cmim", width=8.0, length=6.0, pattern=["DCCD", "DCCD"],
                         devices={"C": Capacitor("CC", top="T", bottom="B")}, dummy="VSS")
    plates = lines(array, "XCC_")
    assert len(plates) == 4 and all(line[1:] == ["T", "B", "cap_cmim", "w=8u", "l=6u"] for line in plates)
    assert [line[1:3] for line in lines(array, "XDUMMY")] == [["VSS", "VSS"]] * 4


def test_cdl_names_resistors_and_capacitors_by_element():
    text = netlist.text(resistor(), "cdl")
    assert "\nRRC_1 A RC_1 VSS rppd" in text
    with pytest.raises(ValueError):
        netlist.text(resistor(), "verilog")


@pytest.mark.parametrize("changes, message", [
    ({"pattern": ["DXRD"]}, "no device"),
    ({"pattern": ["DDD"]}, "not used"),
    ({"width": 0.45}, "below"),
    ({"length": 4.002}, "grid"),
    ({"pattern": ["DRRD", "DRD"]}, "differ in length"),
    ({"kind": "rhigh"}, "neither"),
    ({"kit": "nokit"}, "not on this machine"),
    ({"devices": {"R": Capacitor("CC", "A", "B")}}, "not a resistor"),
    ({"devices": {"r": Resistor("RC", "A", "B")}}, "one capital"),
    ({"devices": {"R": Resistor("RC", "A", "")}}, "lacks a net"),
])
def test_bad_descriptions_are_refused(changes, message):
    with pytest.raises(PatternError, match=message):
        resistor(**changes)


def mos(name="pair"):
    return MosArray(name=name, polarity="nmos", width=2.0, length=1.0, pattern=["DABBAD"],
                    devices={"A": Device("M1", "N1", "INN", "TAIL"), "B": Device("M2", "N2", "INP", "TAIL")},
                    ports=["INN", "INP", "N1", "N2", "TAIL", "VSS"])


def pair_nets(**override):
    nets = {port: port for port in ["INN", "INP", "N1", "N2", "TAIL", "VSS"]}
    nets.update(override)
    return nets


def test_block_writes_each_cell_once_then_its_instances():
    block = Block("top", ["INN", "INP", "A", "B", "VSS"], [
        Instance("P1", mos(), pair_nets()), Instance("P2", mos(), pair_nets(N1="A", N2="B")),
        Instance("R", resistor(), {"A": "N1", "B": "N2", "VSS": "VSS"})])
    text = netlist.text(block)
    assert text.count(".subckt pair ") == 1 and text.count(".subckt res ") == 1
    assert "XP2 INN INP A B TAIL VSS pair\n" in text
    assert "XR N1 N2 VSS res\n" in text
    assert text.rstrip().endswith(".ends top")


def test_block_refuses_open_or_unknown_ports():
    with pytest.raises(BlockError, match="open"):
        Block("top", ["VSS"], [Instance("P1", mos(), {"INN": "INN", "VSS": "VSS"})])
    with pytest.raises(BlockError, match="not ports"):
        Block("top", ["VSS"], [Instance("P1", mos(), pair_nets(GATE="G"))])


def test_block_refuses_twice_named_instances_and_cells():
    with pytest.raises(BlockError, match="used twice"):
        Block("top", ["VSS"], [Instance("P", mos(), pair_nets()), Instance("P", mos(), pair_nets())])
    other = MosArray(name="pair", polarity="nmos", width=3.0, length=1.0, pattern=["DABBAD"],
                     devices=mos().devices, ports=mos().ports)
    with pytest.raises(BlockError, match="two different cells"):
        Block("top", ["VSS"], [Instance("P", mos(), pair_nets()), Instance("Q", other, pair_nets())])


def test_block_refuses_a_port_that_reaches_nothing():
    with pytest.raises(BlockError, match="reaches no instance"):
        Block("top", ["VSS", "SPARE"], [Instance("P", mos(), pair_nets())])


@pytest.mark.parametrize("counts", [{"B": 4, "C": 14}, {"B": 6, "C": 12}, {"B": 2, "C": 2}, {"B": 8, "C": 2}])
def test_mirror_row_is_symmetric_and_counts_every_unit(counts):
    row = cells.mirror_row("A", counts)
    assert row == row[::-1]
    assert row[0] == row[-1] == "D" and row[len(row) // 2] == "A"
    assert all(row.count(letter) == count for letter, count in counts.items())


def test_mirror_row_refuses_odd_counts():
    with pytest.raises(ValueError, match="even"):
        cells.mirror_row("A", {"B": 3, "C": 12})


def test_spread_keeps_letters_apart():
    # six C and two B: each B sits among the Cs, never both at one end
    sequence = cells.spread({"B": 2, "C": 6})
    assert sorted(sequence) == sorted("BBCCCCCC")
    assert sequence.index("B") >= 1 and sequence.rindex("B") <= 6 and "BB" not in sequence


@pytest.mark.parametrize("units, rows", [(2, ["DABBAD"]), (4, ["DABBAD", "DBAABD"]),
                                         (6, ["DABBAD", "DBAABD", "DABBAD"])])
def test_centroid_rows(units, rows):
    assert cells.centroid_rows(units) == rows


@pytest.mark.parametrize("units", [0, 3])
def test_centroid_rows_refuse_odd_counts(units):
    with pytest.raises(ValueError):
        cells.centroid_rows(units)


def test_opamp_description_from_the_committed_sizing():
    block = cells.opamp()
    text = netlist.text(block)
    sizing = cells.read_sizing()
    assert text.count("rppd") == sizing["rc"]["segments"] + 2
    assert text.count("cap_cmim") == sizing["cc"]["plates"]
    assert block.ports == ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
    assert " m=" not in text


# plates and segments at the limits

def test_plate_below_mim_area_is_refused():
    regression = build.load(str(Path(__file__).parent / "cases" / "arrays.py"))
    with pytest.raises(PatternError, match="MIM.f"):
        regression.REFUSED["square_minimum_cmim"]()


def test_plate_just_over_mim_area_is_taken():
    array = PassiveArray(name="cap", kind="cap_cmim", width=1.14, length=1.145, pattern=["C"],
                         devices={"C": Capacitor("C1", top="T", bottom="B")})
    assert array.ports == ["T", "B"]


def test_resistor_ports_keep_the_body_without_dummies():
    assert resistor(["RR"]).ports == ["A", "B", "VSS"]


@pytest.mark.parametrize("counts", [{"B": 6, "C": 12}, {"B": 2, "C": 2}, {"B": 8, "C": 2}])
def test_folded_rows_stack_mirror_partners(counts):
    first, second = cells.folded_rows("A", counts)
    assert len(first) == len(second) and first[-1] == "A" and second[-1] == "D"
    assert first[:-1] == second[:-1]
    assert all((first + second).count(letter) == count for letter, count in counts.items())
