from pathlib import Path

import klayout.db as db
import pytest

from spurtile import build, layout, mosarray, rings, tech
from spurtile.pattern import Device, MosArray, PatternError

regression = build.load(str(Path(__file__).parent / "cases" / "arrays.py"))


def draw(polarity="nmos", **changes):
    values = dict(name="cell", polarity=polarity, width=2.0, length=0.5, pattern=["DABBAD"],
                  devices={"A": Device("M1", "N1", "G1", "S"), "B": Device("M2", "N2", "G2", "S")})
    values.update(changes)
    drawing = layout.new_layout()
    return mosarray.draw(drawing, MosArray(**values))


def region(drawn, layer):
    return drawn.canvas.region(layer)


def loops(drawn, layer):
    return [polygon for polygon in region(drawn, layer).each() if polygon.holes() > 0]


@pytest.mark.parametrize("polarity, layers", [("nmos", [tech.ACTIV, tech.METAL1, tech.PSD]),
                                              ("pmos", [tech.ACTIV, tech.METAL1])])
def test_ring_is_one_closed_loop_per_layer(polarity, layers):
    drawn = draw(polarity)
    for layer in layers:
        found = loops(drawn, layer)
        assert len(found) == 1, f"{layer}: {len(found)} closed loops"
        assert found[0].holes() == 1


def test_ring_encloses_every_gate_and_diffusion():
    drawn = draw()
    ring = loops(drawn, tech.ACTIV)[0]
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    devices = region(drawn, tech.GATPOLY) + (region(drawn, tech.ACTIV) - db.Region(ring))
    assert not devices.is_empty()
    assert (devices - hole).is_empty()


def test_pmos_ring_sits_in_well_on_declared_net():
    drawn = draw("pmos", well="TOP", dummy="TOP")
    assert drawn.ring.net == "TOP"
    well = region(drawn, tech.NWELL)
    assert (region(drawn, tech.ACTIV) - well).is_empty()
    texts = [shape.text.string for shape in drawn.cell.shapes(drawn.canvas.layout.layer(*tech.METAL1_TEXT)).each()]
    assert texts == ["TOP"]


def test_nmos_ring_is_labelled_vss():
    drawn = draw()
    texts = [shape.text.string for shape in drawn.cell.shapes(drawn.canvas.layout.layer(*tech.METAL1_TEXT)).each()]
    assert texts == ["VSS"]


def test_unknown_ring_kind_fails():
    canvas = layout.Canvas(layout.new_layout(), "ring")
    with pytest.raises(ValueError):
        rings.draw(canvas, "deepnwell", "VSS", (0, 0, 1000, 1000))


# reach of the ring as the only tie

def test_tie_distance_by_hand():
    # a 4 um wide row, 2 um tall, 3 um above the hole's floor in a 40 x 30 um hole: the point nearest the
    # centre lines is (4000, 5000), 4 um from the left side and 5 um from the floor
    assert mosarray.tie_distance((0, 3000, 4000, 5000), (0, 0, 40000, 30000)) == 4000
    assert mosarray.tie_distance((10000, 10000, 30000, 12000), (0, 0, 40000, 30000)) == 12000


class Reach:
    def __init__(self, *boxes, hole=(0, 0, 50000, 50000)):
        self.activ = list(boxes)
        self.ring = rings.Ring("psub", "VSS", hole, hole)


@pytest.mark.parametrize("top, refused", [(20000, False), (20005, True)])
def test_row_just_past_the_reach_is_refused(top, refused):
    # a row along the hole's middle, whose far point lies `top` nm above the floor
    row = (0, top - 1000, 50000, top)
    hole = (0, 0, 50000, 2 * top + 1000)
    array = MosArray(name="reach", polarity="nmos", width=1.0, length=1.0, pattern=["A"],
                     devices={"A": Device("M1", "N1", "G1", "S")})
    if refused:
        with pytest.raises(PatternError, match="row 0: diffusion lies 20.005 um"):
            mosarray._check_tie_reach(array, Reach(row, hole=hole))
    else:
        mosarray._check_tie_reach(array, Reach(row, hole=hole))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_far_row_is_named_in_either_order(order):
    # the far row's top edge stands 24 um above the floor of a 50 um hole
    near, far = (0, 1000, 50000, 2000), (0, 22000, 50000, 24000)
    boxes = [(near, far)[index] for index in order]
    array = MosArray(name="reach", polarity="nmos", width=1.0, length=1.0, pattern=["A", "A"],
                     devices={"A": Device("M1", "N1", "G1", "S")})
    with pytest.raises(PatternError, match=f"row {order.index(1)}: diffusion lies 24 um"):
        mosarray._check_tie_reach(array, Reach(*boxes, hole=(0, 0, 50000, 50000)))


def test_tall_wide_array_is_refused():
    with pytest.raises(PatternError, match="LU.a and LU.b"):
        mosarray.draw(layout.new_layout(), regression.REFUSED["tall_wide_pmos"]())
