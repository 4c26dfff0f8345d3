# make check-klayout-lvs: the kit's deck on a block's GDS against its CDL.

from pathlib import Path

from spurtile import build, layout, netlist
from spurtile.checks import klayout_lvs

regression = build.load(str(Path(__file__).parent / "cases" / "arrays.py"))

# stands in for the kit's Python: writes an extracted netlist and a log line of its choosing
FAKE_DECK = """#!/bin/sh
for argument in "$@"; do
    case "$argument" in
        --run_dir=*) folder="${argument#--run_dir=}" ;;
        --layout=*) gds="${argument#--layout=}" ;;
    esac
done
name=$(basename "$gds" | cut -d. -f1)
touch "$folder/${name}_extracted.cir"
echo "%s"
"""


def built(array, folder):
    drawing = layout.new_layout()
    drawn = build.draw(drawing, array)
    gds, cdl = folder / f"{array.name}.gds", folder / f"{array.name}.cdl"
    layout.write_gds(drawing, drawn.cell, str(gds))
    netlist.write(array, cdl, "cdl")
    return gds, cdl


def fake_deck(folder, monkeypatch, output):
    script = folder / "fake_python"
    script.write_text(FAKE_DECK % output)
    script.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(script))


def test_clean_array_matches(tmp_path):
    gds, cdl = built(regression.minimum_rppd(), tmp_path)
    passed, line = klayout_lvs.check("minimum_rppd", gds, cdl, tmp_path / "work")
    assert passed and line == "minimum_rppd: match"


def test_swapped_nets_fail(tmp_path):
    gds, cdl = built(regression.minimum_nmos(), tmp_path)
    text = cdl.read_text()
    cdl.write_text(text.replace("MMA_1 NA GA S", "MMA_1 NB GA S"))
    assert text != cdl.read_text()
    passed, line = klayout_lvs.check("minimum_nmos", gds, cdl, tmp_path / "work")
    assert not passed and "do not match" in line


def test_missing_layout_fails(tmp_path):
    _, cdl = built(regression.minimum_nmos(), tmp_path)
    passed, line = klayout_lvs.check("minimum_nmos", tmp_path / "none.gds", cdl, tmp_path / "work")
    assert not passed and "no " in line


def test_deck_that_cannot_run_fails(tmp_path, monkeypatch):
    gds, cdl = built(regression.minimum_nmos(), tmp_path)
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "missing_python"))
    passed, line = klayout_lvs.check("minimum_nmos", gds, cdl, tmp_path / "work")
    assert not passed and "PYTHON_EXE" in line


def test_report_without_status_fails(tmp_path, monkeypatch):
    gds, cdl = built(regression.minimum_nmos(), tmp_path)
    fake_deck(tmp_path, monkeypatch, "garbled output")
    passed, line = klayout_lvs.check("minimum_nmos", gds, cdl, tmp_path / "work")
    assert not passed and "no status line" in line


def test_report_without_outcome_fails(tmp_path, monkeypatch):
    gds, cdl = built(regression.minimum_nmos(), tmp_path)
    fake_deck(tmp_path, monkeypatch, "| Status | PASS |")
    passed, line = klayout_lvs.check("minimum_nmos", gds, cdl, tmp_path / "work")
    assert not passed and "no comparison outcome" in line


def test_command_fails_when_one_cell_fails(tmp_path, capsys):
    folder = tmp_path / "build"
    for kind in ("gds", "cdl"):
        (folder / kind).mkdir(parents=True)
    gds, cdl = built(regression.minimum_rppd(), tmp_path)
    gds.rename(folder / "gds" / gds.name)
    cdl.rename(folder / "cdl" / cdl.name)
    assert klayout_lvs.main(["minimum_rppd", "nothing", "--build", str(folder)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "minimum_rppd: match"
    assert printed[-1] == "check-klayout-lvs: FAIL"
