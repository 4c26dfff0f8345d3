# make check-patterns: the netlister against the kit's extraction, and the finger order read back.

import dataclasses
from pathlib import Path

import pytest

from spurtile import build, kitlvs, netlist
from spurtile.checks import patterns, readback
from spurtile.pattern import Device, MosArray

HERE = Path(__file__).parent
regression = build.load(str(HERE / "cases" / "arrays.py"))
EXTRACTED = HERE / "fixtures" / "extracted"


def sides(name):
    array = regression.ARRAYS[name]()
    ours = patterns.parse(netlist.text(array, "cdl"))[name]
    theirs = patterns.parse((EXTRACTED / f"{name}.cir").read_text())[name]
    return array, ours, theirs


def moved(devices, first, second):
    """The devices with the positions of the fingers `first` and `second` (lists of indices) exchanged."""
    devices = list(devices)
    places = [devices[index].position for index in first + second]
    for index, position in zip(second + first, places):
        devices[index] = dataclasses.replace(devices[index], position=position)
    return devices


# counting

def test_dabbad_by_hand():
    # DABBAD: two dummies of one finger and four units of two, 10 fingers of 0.3 x 0.13 um; merged,
    # A and B are 4 fingers each (1.2 um) and the two edge dummies on VSS, VSS and S are 2 (0.6 um)
    array, ours, theirs = sides("minimum_nmos")
    assert len(ours) == 6 and len(theirs) == 10
    assert patterns.per_finger(ours) == {("sg13_lv_nmos", 0.3, 0.13): 10}
    assert patterns.merged(ours) == {("sg13_lv_nmos", 0.13, 1.2, 4): 2, ("sg13_lv_nmos", 0.13, 0.6, 2): 1}
    outcome = patterns.judge(array, ours, theirs)
    assert outcome.counts == {"fingers": 10, "merged": 3, "aside": 0, "aside_extracted": 0}
    assert outcome.rows == ["DABBAD"] and not outcome.problems


@pytest.mark.parametrize("name", ["minimum_nmos", "two_row_nmos", "two_row_rppd", "narrow_cmim"])
def test_fixtures_match(name):
    outcome = patterns.judge(*sides(name))
    assert not outcome.problems, outcome.line()


def test_dummies_on_one_net_are_set_aside():
    # narrow_cmim has two dummy plates with both terminals on GUARD, which the deck drops
    outcome = patterns.judge(*sides("narrow_cmim"))
    assert outcome.counts["aside"] == 2 and outcome.counts["aside_extracted"] == 0
    assert outcome.rows == ["BB", "BAB", "AB"]


@pytest.mark.parametrize("change", ["fewer", "more"])
def test_extraction_one_finger_off_fails(change):
    array, ours, theirs = sides("minimum_nmos")
    theirs = theirs[1:] if change == "fewer" else theirs + [dataclasses.replace(theirs[0], position=(9.0, -3.29))]
    outcome = patterns.judge(array, ours, theirs)
    expected = 9 if change == "fewer" else 11
    assert any(f"the netlister has 10 of sg13_lv_nmos 0.3 x 0.13 um where the extraction has {expected}" in line
               for line in outcome.problems)


@pytest.mark.parametrize("change", ["fewer", "more"])
def test_netlist_one_device_off_fails(change):
    array, ours, theirs = sides("two_row_rppd")
    ours = ours[1:] if change == "fewer" else ours + [ours[0]]
    outcome = patterns.judge(array, ours, theirs)
    assert any(line.startswith("per finger: the netlister has") for line in outcome.problems)


def test_unequal_width_fails_after_merging_only_where_it_differs():
    array, ours, theirs = sides("minimum_nmos")
    wider = [dataclasses.replace(device, width=0.305) if device.nets[1] == "GA" else device for device in theirs]
    outcome = patterns.judge(array, ours, wider)
    assert any("0.305 x 0.13 um" in line for line in outcome.problems)
    assert any(line.startswith("merged:") for line in outcome.problems)


# readback

def fingers_of_row(devices, y):
    return sorted((index for index, device in enumerate(devices) if device.position[1] == y),
                  key=lambda index: devices[index].position[0])


@pytest.mark.parametrize("units, reads", [((1, 2), "DBABAD"), ((3, 4), "DABABD")])
def test_two_units_swapped_fail_in_either_order(units, reads):
    array, ours, theirs = sides("minimum_nmos")
    row = fingers_of_row(theirs, theirs[0].position[1])
    # finger 0 is the left dummy; unit k holds fingers 2k - 1 and 2k
    first, second = [[row[2 * unit - 1], row[2 * unit]] for unit in units]
    outcome = patterns.judge(array, ours, moved(theirs, first, second))
    assert outcome.rows == [reads]
    assert f"row 0 reads {reads} where the pattern gives DABBAD" in outcome.problems


def test_swapped_rows_fail():
    array, ours, theirs = sides("two_row_nmos")
    rows = sorted({device.position[1] for device in theirs}, reverse=True)
    swapped = [dataclasses.replace(device, position=(device.position[0], rows[1] if device.position[1] == rows[0]
                                                     else rows[0])) for device in theirs]
    outcome = patterns.judge(array, ours, swapped)
    assert outcome.rows == ["DBAABD", "DABBAD"]
    assert len([line for line in outcome.problems if "reads" in line]) == 2


def test_rows_are_read_from_the_top_in_either_order():
    _, _, theirs = sides("two_row_nmos")
    forward = readback.rows_of(theirs)
    backward = readback.rows_of(list(reversed(theirs)))
    assert [device.name for row in forward for device in row] == [device.name for row in backward for device in row]
    assert forward[0][0].position[1] > forward[1][0].position[1]


def test_resistor_segments_swapped_fail():
    # two_row_rppd reads DRRSD over DSDRD; the S of the top row and the R below it change places
    array, ours, theirs = sides("two_row_rppd")
    top, bottom = sorted({device.position[1] for device in theirs}, reverse=True)
    top_row, bottom_row = fingers_of_row(theirs, top), fingers_of_row(theirs, bottom)
    outcome = patterns.judge(array, ours, moved(theirs, [top_row[3]], [bottom_row[3]]))
    assert outcome.rows == ["DRRRD", "DSDSD"]
    assert len([line for line in outcome.problems if "reads" in line]) == 2


def test_plates_swapped_fail():
    array, ours, theirs = sides("narrow_cmim")
    middle = sorted({device.position[1] for device in theirs}, reverse=True)[1]
    row = fingers_of_row(theirs, middle)
    outcome = patterns.judge(array, ours, moved(theirs, [row[0]], [row[1]]))
    assert "row 1 reads ABB where the pattern gives BAB" in outcome.problems


def test_finger_on_a_wrong_net_reads_unknown():
    array, ours, theirs = sides("minimum_nmos")
    index = fingers_of_row(theirs, theirs[0].position[1])[3]
    drain, gate, source, body = theirs[index].nets
    theirs = list(theirs)
    theirs[index] = dataclasses.replace(theirs[index], nets=(drain, "GA", source, body))
    outcome = patterns.judge(array, ours, theirs)
    assert outcome.rows == ["DA?BbAD"]
    assert "row 0 reads DA?BbAD where the pattern gives DABBAD" in outcome.problems
    assert any(line.startswith("merged:") for line in outcome.problems)


def test_letters_sharing_every_net_are_read_as_one():
    array = MosArray(name="twins", polarity="nmos", width=1.0, length=1.0, pattern=["DABD"],
                     devices={"A": Device("MA", "N", "G", "S"), "B": Device("MB", "N", "G", "S")})
    keys, read_as, notes = readback.stand_ins(array)
    assert read_as["B"] == "A" and notes == ["A, B read as A, since they share every net"]


def test_units_written_as_the_pattern():
    assert readback.units(list("DAABBBBAAD")) == "DABBAD"
    assert readback.units(list("DAAAD")) == "DAaD"


# unreadable inputs

def test_garbled_line_fails():
    with pytest.raises(patterns.PatternCheckError, match="line 2"):
        patterns.parse(".subckt cell A B\nM1 A B\n.ends\n")


def test_parameter_without_value_fails():
    with pytest.raises(patterns.PatternCheckError, match="no value"):
        patterns.parse(".subckt cell A B\nM1 A B A A sg13_lv_nmos w=1u l\n.ends\n")


def test_garbled_number_fails():
    with pytest.raises(patterns.PatternCheckError, match="line 2: cannot read the number"):
        patterns.parse(".subckt cell A B\nM1 A B A A sg13_lv_nmos w=1x l=1u\n.ends\n")


def test_device_without_width_fails():
    with pytest.raises(patterns.PatternCheckError, match="no W"):
        patterns.parse(".subckt cell A B\nM1 A B A A sg13_lv_nmos l=1u\n.ends\n")


def test_empty_extraction_names_the_missing_circuit(tmp_path, monkeypatch):
    array = regression.minimum_nmos()

    def empty(gds, topcell, folder, netlist=None, options=()):
        path = Path(folder) / "patterns_extracted.cir"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        return kitlvs.Result(False, path, "")
    monkeypatch.setattr(kitlvs, "run", empty)
    outcome, = patterns.run([array], tmp_path)
    assert outcome.problems == ["the extraction has no circuit minimum_nmos"]


def test_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        patterns.main([str(tmp_path / "none.py"), "--out", str(tmp_path)])


def test_garbled_gds_fails_in_the_deck(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(kitlvs.DeckError):
        kitlvs.run(gds, "garbled", tmp_path / "run", options=("--no_simplify", "--spice_comments"))


# the kit's deck on three small patterns, one of each kind

def test_deck_on_one_pattern_of_each_kind(tmp_path):
    arrays = [regression.minimum_nmos(), regression.minimum_rppd(), regression.minimum_cmim()]
    outcomes = patterns.run(arrays, tmp_path)
    assert [outcome.problems for outcome in outcomes] == [[], [], []]
    assert [outcome.rows for outcome in outcomes] == [["DABBAD"], ["RSRS"], ["CCC"]]


def test_continuation_without_a_line_fails():
    with pytest.raises(patterns.PatternCheckError, match="line 1: a continuation with no line before it"):
        patterns.parse("+ w=1u\n.subckt cell A\n.ends\n")
