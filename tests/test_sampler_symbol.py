"""The sampler's xschem symbol, and the track-and-hold testbench that places it beside the op-amp's,
netlisted with the kit's xschemrc and simulated at tt."""

import pytest

from blocks.sampler import cells
from conftest import ROOT
from spurtile.sizing import spice
from tools import schematic

SYMBOL = ROOT / "blocks" / "sampler" / "sampler.sym"
TESTBENCH = ROOT / "blocks" / "sampler" / "track_hold_tb.sch"
FIGURES = ("error_first_mv", "error_second_mv")
# a held level must land within this of the input it was sampled from
LIMIT_MV = 2.0


def misses(figures, limit=LIMIT_MV):
    return [name for name in FIGURES if not abs(figures.get(name, float("nan"))) < limit]


def test_symbol_pins_follow_the_netlist():
    order, boxes, cell = schematic.symbol_pins(SYMBOL.read_text())
    assert order == cells.PORTS
    assert sorted(boxes) == sorted(cells.PORTS)
    assert cell == "sampler"


@pytest.fixture(scope="module")
def testbench_netlist(tmp_path_factory):
    return schematic.netlist(TESTBENCH, tmp_path_factory.mktemp("track_hold_tb"))


def test_testbench_places_both_symbols(testbench_netlist):
    lines = testbench_netlist.splitlines()
    assert "x1 VIN VHOLD CLK VDD GND sampler" in lines
    assert "x2 VHOLD OUT OUT IBIAS VDD GND opamp" in lines


def test_held_levels_land_on_their_inputs(testbench_netlist, tmp_path):
    found = spice.run(testbench_netlist, tmp_path, expect=FIGURES)
    assert misses(found) == [], found


@pytest.mark.parametrize("value, missed", [(1.99, False), (2.01, True), (-1.99, False), (-2.01, True)])
def test_limit_edge(value, missed):
    figures = {"error_first_mv": 0.1, "error_second_mv": value}
    assert misses(figures) == (["error_second_mv"] if missed else [])


def test_missing_figure_is_a_miss():
    assert misses({"error_first_mv": 0.1}) == ["error_second_mv"]
