import pytest

from spurtile import build
from spurtile.pattern import Device, MosArray, PatternError

PAIR = {"A": Device("M1", "N1", "INN", "TAIL"), "B": Device("M2", "N2", "INP", "TAIL")}


def pair(**changes):
    values = dict(name="pair", polarity="nmos", width=2.0, length=1.0, pattern=["DABBAD"], devices=PAIR)
    values.update(changes)
    return MosArray(**values)


def test_good_pattern_gives_fingers():
    row = pair().rows()[0]
    assert [finger.letter for finger in row] == list("DAABBBBAAD")
    assert [finger.gate for finger in row] == ["VSS"] + ["INN"] * 2 + ["INP"] * 4 + ["INN"] * 2 + ["VSS"]
    assert row[0].left == "VSS" and row[0].right == "TAIL"
    assert row[1].right == "N1" and row[3].left == "TAIL"


@pytest.mark.parametrize("pattern, words", [
    (["DABBAD", ""], ["'DABBAD', ''", "row 1", "empty row"]),
    (["DAXBAD"], ["row 0", "column 2", "'X'"]),
    (["DABBAD", "DBAAB"], ["row 1", "5 letters", "6"]),
    (["DDDD"], ["row 0", "dummies only"]),
    ([], ["no rows"]),
])
def test_bad_pattern_names_row_and_column(pattern, words):
    with pytest.raises(PatternError) as error:
        pair(pattern=pattern)
    for word in words:
        assert word in str(error.value)


def test_letter_without_net_fails():
    with pytest.raises(PatternError, match="lacks a net"):
        pair(devices={"A": Device("M1", "N1", "", "TAIL"), "B": PAIR["B"]})


def test_unused_device_fails():
    with pytest.raises(PatternError, match="not used"):
        pair(pattern=["DAAD"])


def test_wrong_kit_fails():
    with pytest.raises(PatternError, match="pattern \\['DABBAD'\\] of pair: kit 'nokit'"):
        pair(kit="nokit")


def test_shared_source_conflict_fails():
    devices = {"A": Device("M1", "N1", "INN", "TAIL"), "B": Device("M2", "N2", "INP", "VSS")}
    with pytest.raises(PatternError, match="column 2"):
        pair(devices=devices)


@pytest.mark.parametrize("width, length", [(0.29, 1.0), (2.0, 0.12), (2.003, 1.0)])
def test_size_out_of_range_fails(width, length):
    with pytest.raises(PatternError):
        pair(width=width, length=length)


def test_smallest_sizes_pass():
    assert pair(width=0.30, length=0.13).rows()


def test_bad_description_writes_no_file(tmp_path):
    arrays = {"good": lambda: pair(name="good"), "bad": lambda: pair(name="bad", pattern=["DAXBAD"])}
    with pytest.raises(PatternError):
        build.build(arrays, tmp_path / "gds", tmp_path / "spice", tmp_path / "cdl")
    assert not any(tmp_path.rglob("*.*"))


def test_build_reads_a_description_file(tmp_path):
    module = build.load("tests/cases/arrays.py")
    assert "three_row_pmos" in module.ARRAYS


def test_build_fails_on_a_missing_file():
    with pytest.raises(FileNotFoundError):
        build.load("tests/cases/nothing.py")


def test_build_refuses_a_cell_name_twice(tmp_path, capsys):
    assert build.main(["tests/cases/arrays.py", "tests/cases/arrays.py", "--out", str(tmp_path)]) == 2
    assert "already taken" in capsys.readouterr().err
    assert not any(tmp_path.rglob("*.*"))


def test_dummy_net_is_a_port_only_where_a_dummy_is_drawn():
    # probe seed 1 once drew four dummy-free PMOS rows on a declared dummy net, and the writer
    # looked for that net's bus
    plain = MosArray(name="p", polarity="pmos", width=1.0, length=0.13, pattern=["A", "A"],
                     devices={"A": Device("MA", drain="NA", gate="G", source="SA")}, well="TOP", dummy="VDD")
    assert plain.ports == ["G", "NA", "SA", "TOP"]
    dummied = MosArray(name="p", polarity="pmos", width=1.0, length=0.13, pattern=["DAD"],
                       devices={"A": Device("MA", drain="NA", gate="G", source="SA")}, well="TOP", dummy="VDD")
    assert dummied.ports == ["G", "NA", "SA", "VDD", "TOP"]
