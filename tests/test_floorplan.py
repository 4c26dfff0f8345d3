# The op-amp's top cell: origin, labels, and the floorplan on sizes it was not drawn for.

import copy

import klayout.db as db
import pytest

from blocks.opamp import cells, floorplan
from spurtile import build, kitlvs, layout, netlist, tech
from spurtile.layout import Canvas
from spurtile.pattern import Device, MosArray
from spurtile.route import Router

variants = build.load("tests/cases/opamp_variants.py")

PROBED = ["N1", "N2", "TAIL", "NC"]


def top(sizing=None):
    drawing = layout.new_layout()
    block = cells.opamp(sizing)
    return drawing, block, floorplan.draw(drawing, block)


def labels(drawing, cell):
    found = {}
    for metal, text in tech.TEXT.items():
        pieces = db.Region(cell.begin_shapes_rec(drawing.layer(*metal)))
        for shape in cell.shapes(drawing.layer(*text)).each():
            point = shape.text.trans.disp
            on_metal = not pieces.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
            found.setdefault(shape.text.string, []).append((metal, on_metal))
    return found


def test_outer_ring_corner_is_the_origin():
    drawing, _, cell = top()
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)


def test_ports_and_probed_nets_are_labelled_on_metal():
    drawing, block, cell = top()
    found = labels(drawing, cell)
    for net in block.ports + PROBED:
        assert net in found, net
        assert all(on_metal for _, on_metal in found[net]), net


def test_wire_refuses_a_diagonal():
    router = Router(Canvas(layout.new_layout(), "t"))
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        router.wire(tech.METAL3, (0, 0), (100, 100))


def test_stack_refuses_to_run_down():
    router = Router(Canvas(layout.new_layout(), "t"))
    with pytest.raises(ValueError, match="upwards"):
        router.stack(0, 0, tech.METAL4, tech.METAL2)


def test_stack_lands_every_cut_on_both_metals():
    canvas = Canvas(layout.new_layout(), "t")
    Router(canvas).stack(0, 0, tech.METAL1, tech.TOPMETAL2)
    for index, cut in enumerate(tech.CUTS):
        cuts = canvas.region(cut)
        assert not cuts.is_empty()
        for metal in tech.METALS[index:index + 2]:
            assert (cuts - canvas.region(metal)).is_empty()


def test_variant_matches_in_kit_deck(tmp_path):
    block = variants.BLOCKS["opamp_v2"][0]()
    drawing = layout.new_layout()
    cell = floorplan.draw(drawing, block)
    gds, cdl = tmp_path / "opamp_v2.gds", tmp_path / "opamp_v2.cdl"
    layout.write_gds(drawing, cell, str(gds))
    cdl.write_text(kitlvs.purged(netlist.text(block, "cdl")))
    assert kitlvs.run(gds, "opamp_v2", tmp_path / "run", cdl).matched


def test_short_load_is_refused():
    # with fingers this short the N1 and N2 tracks would cross the VDD stacks on the load's ring
    sizing = copy.deepcopy(cells.read_sizing())
    for section, values in variants.CHANGES["opamp_v3"].items():
        sizing[section].update(values)
    sizing["load"]["finger"] = 0.5
    with pytest.raises(ValueError, match="VDD stacks"):
        top(sizing)


def test_riser_needs_room_left_of_the_trunks():
    # five nets of one bus each over two minimum units: four risers fit, the fifth does not
    array = MosArray(name="tiny", polarity="nmos", width=0.3, length=0.13, pattern=["AB"],
                     devices={"A": Device("M1", drain="D1", gate="G1", source="S"),
                              "B": Device("M2", drain="D2", gate="G2", source="S")})
    drawing = layout.new_layout()
    placed = Router(Canvas(drawing, "t")).place("TINY", build.draw(drawing, array), 0, 0)
    nets = ["G1", "G2", "S", "D1", "D2"]
    columns = [placed.riser(net)[0] for net in nets[:4]]
    assert columns == sorted(columns) and len(set(columns)) == 4
    with pytest.raises(ValueError, match="no room"):
        placed.riser(nets[4])
