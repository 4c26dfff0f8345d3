# The rppd and cap_cmim layout writers, read back from the drawn cells.

import klayout.db as db
import pytest

from spurtile import capacitor, layout, resistor, tech
from spurtile.layout import nm
from spurtile.passive import Capacitor, PassiveArray, Resistor


def rppd(pattern=("DRRD",), **changes):
    values = dict(name="res", kind="rppd", width=1.0, length=4.0, pattern=list(pattern),
                  devices={"R": Resistor("RC", plus="A", minus="B")})
    values.update(changes)
    return PassiveArray(**values)


def cmim(pattern=("CC",), **changes):
    values = dict(name="cap", kind="cap_cmim", width=8.0, length=6.0, pattern=list(pattern),
                  devices={"C": Capacitor("CC", top="T", bottom="B")})
    values.update(changes)
    return PassiveArray(**values)


def shapes(drawn, layer):
    key = drawn.canvas.layout.layer(*layer)
    return [polygon.bbox() for polygon in db.Region(drawn.cell.begin_shapes_rec(key)).each()]


def test_serpentine_meets_on_alternate_sides():
    assert resistor.ends(rppd(["DRRRD"])) == [("VSS", "VSS"), ("A", "RC_1"), ("RC_2", "RC_1"), ("RC_2", "B"),
                                              ("VSS", "VSS")]


def test_each_segment_body_has_its_drawn_size():
    drawn = resistor.draw(layout.new_layout(), rppd(["DRRD"], width=0.5, length=2.5))
    bodies = sorted(shapes(drawn, tech.POLYRES), key=lambda box: box.left)
    assert [(box.width(), box.height()) for box in bodies] == [(500, 2500)] * 4
    pitch = bodies[1].left - bodies[0].left
    assert pitch == 500 + 2 * nm(tech.SAL_C)


def test_salblock_stops_at_the_body():
    drawn = resistor.draw(layout.new_layout(), rppd(["DRRD", "DRRD"]))
    bodies = shapes(drawn, tech.POLYRES)
    blocks = shapes(drawn, tech.SALBLOCK)
    assert len(blocks) == 2
    for block in blocks:
        inside = [body for body in bodies if block.contains(body.center())]
        assert {(body.bottom, body.top) for body in inside} == {(block.bottom, block.top)}


def test_resistor_contacts_sit_exactly_off_the_salblock():
    drawn = resistor.draw(layout.new_layout(), rppd(["R"]))
    body = shapes(drawn, tech.POLYRES)[0]
    contacts = shapes(drawn, tech.CONT)
    heads = [box for box in contacts if body.left <= box.left and box.right <= body.right
             and body.bottom - 1000 < box.center().y < body.top + 1000]
    gaps = sorted({min(abs(box.bottom - body.top), abs(body.bottom - box.top)) for box in heads})
    assert len(heads) == 4 and gaps == [nm(tech.RPPD_C)]


def test_capacitor_plates_and_their_enclosure():
    drawn = capacitor.draw(layout.new_layout(), cmim(["CCC", "CCC"], width=3.0, length=2.0))
    mims = shapes(drawn, tech.MIM)
    assert len(mims) == 6 and {(box.width(), box.height()) for box in mims} == {(3000, 2000)}
    bottoms = db.Region(drawn.cell.begin_shapes_rec(drawn.canvas.layout.layer(*tech.METAL5)))
    for box in mims:
        grown = db.Region(box.enlarged(nm(tech.MIM_C), nm(tech.MIM_C)))
        assert (grown - bottoms).is_empty()


def test_capacitor_nets_join_through_spines():
    drawn = capacitor.draw(layout.new_layout(), cmim(["DCD", "DCD"]))
    assert sorted(drawn.trunks) == ["B", "T", "VSS"]


def test_single_row_capacitor_needs_no_spine():
    drawn = capacitor.draw(layout.new_layout(), cmim(["CC"]))
    assert drawn.trunks == {}


def test_capacitor_takes_no_ring():
    with pytest.raises(ValueError, match="no ring"):
        capacitor.draw(layout.new_layout(), cmim(), ring=True)


def test_writers_refuse_the_other_kind():
    with pytest.raises(ValueError, match="rppd arrays"):
        resistor.draw(layout.new_layout(), cmim())
    with pytest.raises(ValueError, match="cap_cmim arrays"):
        capacitor.draw(layout.new_layout(), rppd())


@pytest.mark.parametrize("width, length", [(1.14, 5.635), (1.14, 1.145), (8.0, 8.0), (20.0, 1.2)])
def test_every_top_plate_reaches_a_topvia2(width, length):
    drawn = capacitor.draw(layout.new_layout(), cmim(["CC", "DC"], width=width, length=length))
    covers = drawn.canvas.region(tech.TOPMETAL1)
    vias = drawn.canvas.region(tech.TOPVIA2)
    for cut in drawn.canvas.region(tech.VMIM).each():
        piece = covers.interacting(db.Region(cut))
        assert piece.count() == 1 and not vias.interacting(piece).is_empty()


def test_narrow_cover_keeps_topmetal1_width():
    drawn = capacitor.draw(layout.new_layout(), cmim(["C"], width=1.14, length=5.635))
    covers = drawn.canvas.region(tech.TOPMETAL1)
    assert covers.width_check(nm(tech.TM1_A)).is_empty()
