# The sampler's top cell: origin, labels, the hold node's route, its rings and sizes it was not drawn for.

import copy
import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from blocks.sampler import cells, floorplan
from spurtile import build, kitlvs, layout, netlist, tech
from spurtile.block import Block, Instance
from spurtile.checks import rings as ring_check
from spurtile.passive import PassiveArray, Resistor
from test_floorplan import labels

ROOT = Path(__file__).resolve().parent.parent
variants = build.load(str(ROOT / "tests" / "cases" / "sampler_variants.py"))


def top(block=None):
    drawing = layout.new_layout()
    block = block or cells.sampler()
    return drawing, block, floorplan.draw(drawing, block)


def label_points(drawing, cell):
    """Each label of the top cell by net, as (metal, position)."""
    return {shape.text.string: (metal, shape.text.trans.disp) for metal, text in tech.TEXT.items()
            for shape in cell.shapes(drawing.layer(*text)).each()}


def probed():
    """Inner nets of the sampler that the stress bench probes, in the schematic's upper case."""
    deck = (ROOT / "benches" / "sampler" / "stress.sp").read_text()
    return sorted({name.upper() for name in re.findall(r"v\(xdut\.(\w+)\)", deck)})


def test_outer_ring_corner_is_the_origin():
    drawing, _, cell = top()
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)


def test_stress_bench_probes_inner_nets():
    assert {"GATE", "TOP", "BOTTOM", "NORM"} <= set(probed())


def test_ports_and_probed_nets_are_labelled_on_metal():
    drawing, block, cell = top()
    found = labels(drawing, cell)
    for net in block.ports + probed():
        assert net in found, net
        assert all(on_metal for _, on_metal in found[net]), net


def test_hold_node_stays_below_the_channel():
    # the hold node runs on TopMetal2 from the switch to the hold plates, under every channel track
    drawing, _, cell = top()
    found = label_points(drawing, cell)
    metal, hold = found["VHOLD"]
    assert metal == tech.TOPMETAL2
    tracks = [point.y for layer, point in found.values() if layer == tech.METAL4]
    assert tracks and hold.y + 2 * floorplan.PITCH < min(tracks)


def test_hold_node_route_is_short():
    drawing, block, cell = top()
    wire = db.Region(cell.shapes(drawing.layer(*tech.TOPMETAL2)))
    _, hold = label_points(drawing, cell)["VHOLD"]
    piece = next(polygon for polygon in wire.each() if polygon.bbox().contains(hold))
    # the switch's trunk to the hold plates' bus, across one gap between arrays
    assert piece.bbox().height() == tech.TM2_A * 1000
    assert piece.bbox().width() < 10000


def test_block_without_a_ring_net_is_refused():
    block = dataclasses.replace(cells.sampler(), ring="")
    with pytest.raises(ValueError, match="names no net"):
        top(block)


def test_array_that_the_floorplan_does_not_place_is_refused():
    block = cells.sampler()
    extra = PassiveArray(name="sampler_extra", kind="rppd", width=0.5, length=2.0, pattern=["R"],
                         devices={"R": Resistor("REXTRA", plus="VHOLD", minus="VSS")})
    block = Block(block.name, block.ports, block.instances + [Instance("EXTRA", extra, {"VHOLD": "VHOLD", "VSS": "VSS"})],
                  block.pins, block.ring)
    with pytest.raises(ValueError, match="the floorplan places"):
        top(block)


def test_boost_ring_reaches_its_declared_top_plate(tmp_path):
    drawing, block, cell = top()
    gds = tmp_path / "sampler.gds"
    layout.write_gds(drawing, cell, str(gds))
    reports, general = ring_check.check(block, gds)
    boost = next(report for report in reports if report.ring.name == "BOOST ring")
    assert boost.passed and boost.reached == ["TOP"] and not general, boost.line()


def test_boost_ring_declared_on_vdd_fails_on_the_drawn_top_plate(tmp_path):
    # the layout ties the boost well to TOP; a description that declares VDD must not pass
    drawing, block, cell = top()
    gds = tmp_path / "sampler.gds"
    layout.write_gds(drawing, cell, str(gds))
    changed = copy.deepcopy(block)
    boost = next(instance for instance in changed.instances if instance.name == "BOOST")
    boost.nets["TOP"] = "VDD"
    reports, _ = ring_check.check(changed, gds)
    report = next(report for report in reports if report.ring.name == "BOOST ring")
    assert not report.passed and report.ring.net == "VDD", report.line()


def test_boost_well_on_vdd_is_drawn(tmp_path):
    # with its well and dummies on VDD, TOP has a single bus and no trunk; the boost_well_on_vdd fault
    # once stopped the floorplan there
    block = cells.sampler()
    boost = next(instance for instance in block.instances if instance.name == "BOOST")
    boost.cell = dataclasses.replace(boost.cell, well="VDD", dummy="VDD")
    drawing, _, cell = top(block)
    gds, cdl = tmp_path / "sampler.gds", tmp_path / "sampler.cdl"
    layout.write_gds(drawing, cell, str(gds))
    cdl.write_text(kitlvs.purged(netlist.text(block, "cdl")))
    assert kitlvs.run(gds, "sampler", tmp_path / "run", cdl).matched


def test_hold_plates_stay_on_the_grid():
    drawing = layout.new_layout()
    cell = floorplan.draw(drawing, variants.BLOCKS["sampler_v4"][0]())
    for instance in cell.each_inst():
        assert instance.trans.disp.x % 5 == 0 and instance.trans.disp.y % 5 == 0, instance.cell.name


def test_crossing_risers_move_the_upper_row(monkeypatch):
    block = variants.BLOCKS["sampler_v5"][0]()
    monkeypatch.setattr(floorplan, "SHIFTS", 0)
    with pytest.raises(ValueError, match="cross both ways"):
        top(block)
    monkeypatch.undo()
    top(block)


@pytest.mark.parametrize("name", sorted(variants.BLOCKS))
def test_variant_matches_in_kit_deck(name, tmp_path):
    block = variants.BLOCKS[name][0]()
    drawing = layout.new_layout()
    cell = floorplan.draw(drawing, block)
    gds, cdl = tmp_path / f"{name}.gds", tmp_path / f"{name}.cdl"
    layout.write_gds(drawing, cell, str(gds))
    cdl.write_text(kitlvs.purged(netlist.text(block, "cdl")))
    assert kitlvs.run(gds, name, tmp_path / "run", cdl).matched
