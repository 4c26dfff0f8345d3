"""make check-rules: LU.b and wide-metal spacing on the generated cases, once against the kit's DRC
deck, and on broken inputs."""

import importlib.util
import math
import subprocess
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from conftest import ROOT
from spurtile import kitlvs, tech
from spurtile.checks import latchup, rules, wide_metal

SPEC = importlib.util.spec_from_file_location("rules_cases", ROOT / "tests" / "cases" / "rules" / "cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)
CASES = {case.name: case for case in cases.cases()}
DECK = "libs.tech/klayout/tech/drc/run_drc.py"
TABLES = ("latchup", "metal1", "metaln", "topmetal2")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_cases")
    return folder, cases.write(folder)


@pytest.fixture(scope="module")
def layer_map():
    return rules.read_layer_map(rules.layer_map_path())


def finding(path, layer_map, rule):
    return next(item for item in rules.check(path, layer_map) if item.rule == rule)


@pytest.mark.parametrize("name", list(CASES))
def test_case_gets_its_verdict(written, layer_map, name):
    case = CASES[name]
    found = finding(written[1][name], layer_map, case.rule)
    assert found.passed == case.passes, found.line()
    if case.figure is not None:
        assert found.figure == pytest.approx(case.figure, abs=1e-6), found.line()


def test_hand_measured_distance(written, layer_map):
    # the far corner (14, 12) of the N+ and the tie's corner (1, 1), rounded up to the 5 nm grid
    found = finding(written[1]["lu_hand"], layer_map, "LU.b")
    assert math.hypot(13, 11) <= found.figure < math.hypot(13, 11) + cases.GRID


def test_violation_names_cell_layers_and_place(written, layer_map):
    lines = {name: finding(written[1][name], layer_map, CASES[name].rule).line()
             for name in ("lu_past", "m3_e_spacing_past")}
    assert lines["lu_past"].startswith("lu_past: LU.b:") and "on Activ" in lines["lu_past"]
    assert lines["lu_past"].endswith("FAIL") and "at (" in lines["lu_past"]
    assert "m3_e_spacing_past: M3.e:" in lines["m3_e_spacing_past"] and "on Metal3" in lines["m3_e_spacing_past"]


def test_no_substrate_tie_is_a_violation():
    nplus = db.Region(db.Box(0, 0, 1000, 1000))
    assert latchup.largest_distance(nplus, db.Region(), 0.001)[0] == math.inf
    assert latchup.largest_distance(db.Region(), nplus, 0.001)[0] is None


def test_worst_of_two_in_both_orders(written, layer_map):
    for names in (("lu_two_near_first", "lu_two_far_first"), ("m1_two_worse_right", "m1_two_worse_left")):
        figures = {finding(written[1][name], layer_map, CASES[name].rule).figure for name in names}
        assert figures == {CASES[names[0]].figure}


# the kit's deck on the same cases

def deck_markers(report):
    """{(case, rule)} from the deck's marker database; in deep mode each marker names its cell."""
    tree = ElementTree.parse(report)
    return {(item.findtext("cell"), (item.findtext("category") or "").strip("'\""))
            for item in tree.iter("item")}


@pytest.fixture(scope="module")
def deck(written, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_deck")
    command = [kitlvs.python(), str(tech.kit_file(DECK, "DRC deck", RuntimeError)), f"--path={written[0] / 'all.gds'}",
               "--topcell=all_cases", f"--run_dir={folder}"] + [f"--table={table}" for table in TABLES]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    # the deck exits 1 when it finds violations, which these cases have
    assert done.returncode in (0, 1), done.stdout[-2000:] + done.stderr[-2000:]
    reports = list(folder.glob("*.lyrdb"))
    assert len(reports) == 1, f"expected one marker database in {folder}"
    return deck_markers(reports[0])


# cases that the script flags and the deck does not, each for a reason of the deck's
DECK_MISSES = {
    # the deck flags an N+ shape only where none of it lies within 20 um of a tie
    "lu_past",
    # Its two-layer spacing check is shielded, so each wide line hides behind its own copy in the
    # metal layer, and two wide lines 0.235 um apart pass its M2.e.
    "m2_both_wide",
}


def test_deck_flags_nothing_that_the_script_passes(deck, written, layer_map):
    ours = {rule.name for rule in wide_metal.RULES} | {"LU.b"}
    for name, rule in sorted(deck):
        if rule in ours:
            assert not finding(written[1][name], layer_map, rule).passed, f"the deck flags {rule} in {name}"


def test_script_and_deck_differ_only_where_listed(deck):
    flagged = {name for name, case in CASES.items() if not case.passes}
    assert flagged - {name for name, rule in deck if rule == CASES[name].rule} == DECK_MISSES


# broken inputs

def test_missing_layer_map_fails(written, tmp_path, capsys):
    assert rules.main([str(written[1]["lu_inside"]), "--layers", str(tmp_path / "none.lyp")]) == 2
    assert "cannot read the layer map" in capsys.readouterr().out


def test_garbled_layer_map_fails(written, tmp_path, capsys):
    (tmp_path / "garbled.lyp").write_text("<layer-properties><properties><name>Activ")
    assert rules.main([str(written[1]["lu_inside"]), "--layers", str(tmp_path / "garbled.lyp")]) == 2
    assert "not valid XML" in capsys.readouterr().out


def test_layer_map_without_a_needed_layer_fails(written, tmp_path, capsys):
    (tmp_path / "short.lyp").write_text("<layer-properties><properties><name>Activ.drawing</name>"
                                        "<source>1/0@1</source></properties></layer-properties>")
    assert rules.main([str(written[1]["lu_inside"]), "--layers", str(tmp_path / "short.lyp")]) == 1
    assert "has no layer DigiSub.drawing" in capsys.readouterr().out


@pytest.mark.parametrize("content, message", [(None, "is missing"), (b"not a layout\n" * 20, "cannot be read")])
def test_missing_or_garbled_gds_fails(tmp_path, capsys, content, message):
    path = tmp_path / "cell.gds"
    if content is not None:
        path.write_bytes(content)
    assert rules.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert message in out and out.rstrip().endswith("FAIL (1 cells not read)")


def test_two_top_cells_fail(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    assert rules.main([str(tmp_path / "two.gds")]) == 1
    assert "2 top cells" in capsys.readouterr().out


def test_digisub_is_refused(tmp_path, layer_map, capsys):
    layout = db.Layout()
    cell = layout.create_cell("digisub")
    cell.shapes(layout.layer(*layer_map["DigiSub.drawing"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "digisub.gds"))
    assert rules.main([str(tmp_path / "digisub.gds")]) == 1
    assert "DigiSub" in capsys.readouterr().out
