import klayout.db as db
import pytest

from spurtile import layout, mosarray, rings, tech
from spurtile.pattern import Device, MosArray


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
