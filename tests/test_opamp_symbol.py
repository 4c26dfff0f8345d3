"""The op-amp's xschem symbol: its pins against the netlist's ports, and its follower testbench
netlisted with the kit's xschemrc and simulated against the loop and dc benches at tt."""

import pytest

from blocks.opamp import cells
from conftest import ROOT
from spurtile.sizing import spice
from tools import schematic

SYMBOL = ROOT / "blocks" / "opamp" / "opamp.sym"
TESTBENCH = ROOT / "blocks" / "opamp" / "follower_tb.sch"
FIGURES = ("dc_gain_db", "ugb_mhz", "pm_deg", "vos_mv", "idd_ua")
# ngspice converges the operating point to a few uV only, so the offset is held to 1 percent of its
# row's 1 mV limit; the other figures to 1 percent of their value
OFFSET_TOLERANCE = 0.01


def test_symbol_pins_follow_the_netlist():
    order, boxes, cell = schematic.symbol_pins(SYMBOL.read_text())
    assert order == cells.PORTS
    assert sorted(boxes) == sorted(cells.PORTS)
    assert cell == "opamp"


def test_swapped_pins_are_seen():
    text = SYMBOL.read_text().replace("@@INP @@INN", "@@INN @@INP")
    assert schematic.symbol_pins(text)[0] != cells.PORTS


@pytest.fixture(scope="module")
def testbench_netlist(tmp_path_factory):
    return schematic.netlist(TESTBENCH, tmp_path_factory.mktemp("follower_tb"))


def test_testbench_places_the_symbol(testbench_netlist):
    assert "x1 INP INN OUT IBIAS VDD GND opamp" in testbench_netlist.splitlines()


def test_testbench_agrees_with_the_benches_at_tt(testbench_netlist, opamp_tt, tmp_path):
    found = spice.run(testbench_netlist, tmp_path, expect=FIGURES)
    for name in FIGURES:
        tolerance = {"abs": OFFSET_TOLERANCE} if name == "vos_mv" else {"rel": 0.01}
        assert found[name] == pytest.approx(opamp_tt[name], **tolerance), name


def test_a_changed_load_is_seen(tmp_path, opamp_tt):
    changed = tmp_path / "follower_tb.sch"
    text = TESTBENCH.read_text().replace("[xschem get current_dirname]/../..", str(ROOT))
    changed.write_text(text.replace("name=Cload value=2p", "name=Cload value=4p"))
    (tmp_path / "run").mkdir()
    found = spice.run(schematic.netlist(changed, tmp_path), tmp_path / "run", expect=FIGURES)
    assert found["ugb_mhz"] != pytest.approx(opamp_tt["ugb_mhz"], rel=0.01)


def test_missing_symbol_fails(tmp_path):
    broken = tmp_path / "follower_tb.sch"
    broken.write_text(TESTBENCH.read_text().replace("{opamp/opamp.sym}", "{opamp/none.sym}"))
    with pytest.raises(schematic.SchematicError, match="not found"):
        schematic.netlist(broken, tmp_path)


def test_garbled_schematic_fails(tmp_path):
    broken = tmp_path / "garbled.sch"
    broken.write_text("v {xschem version=3.4.5 file_version=1.2\n}\nC {opamp/opamp.sym 400 0 0 0 {name=x1\n")
    with pytest.raises(schematic.SchematicError):
        schematic.netlist(broken, tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.netlist(tmp_path / "none.sch", tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="xschemrc"):
        schematic.netlist(TESTBENCH, tmp_path)
