# The op-amp's top cell: origin, labels, and the floorplan on sizes it was not drawn for.

import copy

import klayout.db as db
import pytest

from blocks.opamp import cells, floorplan
from spurtile import kitlvs, layout, netlist, tech
from spurtile.layout import Canvas
from spurtile.route import Router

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


def test_floorplan_takes_other_sizes(tmp_path):
    # more pair rows, a longer Rc string, more plates and a narrower M6 than the op-amp's own
    sizing = copy.deepcopy(cells.read_sizing())
    sizing["pair"]["units"] = 6
    sizing["rc"]["segments"] = 5
    sizing["cc"]["plates"] = 24
    sizing["m6"]["units"] = 4
    sizing["bias"]["sink_units"] = 6
    drawing, block, cell = top(sizing)
    gds, cdl = tmp_path / "opamp.gds", tmp_path / "opamp.cdl"
    layout.write_gds(drawing, cell, str(gds))
    cdl.write_text(kitlvs.purged(netlist.text(block, "cdl")))
    assert kitlvs.run(gds, "opamp", tmp_path / "run", cdl).matched
