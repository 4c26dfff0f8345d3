# make check-rings: closure, implant, Metal1, contacts and the tie of every declared ring.

import math
from pathlib import Path

import klayout.db as db
import pytest

from spurtile import build, layout, rings, tech
from spurtile.block import Block, Instance
from spurtile.checks import rings as ring_check
from spurtile.layout import Canvas, nm
from spurtile.pattern import Device, MosArray
from spurtile.route import Router

regression = build.load(str(Path(__file__).parent / "cases" / "arrays.py"))
GRID = nm(tech.GRID)


def nmos(**changes):
    values = dict(name="ringed", polarity="nmos", width=1.0, length=0.5, pattern=["DABBAD"],
                  devices={"A": Device("M1", "N1", "G1", "S"), "B": Device("M2", "N2", "G2", "S")})
    values.update(changes)
    return MosArray(**values)


def drawn_gds(array, folder, change=None):
    """GDS of the array as the library draws it, after `change(layout, cell, ring)` if given."""
    drawing = layout.new_layout()
    drawn = build.draw(drawing, array)
    if change:
        change(drawing, drawn.cell, drawn.ring)
    gds = folder / f"{array.name}.gds"
    layout.write_gds(drawing, drawn.cell, str(gds))
    return gds


def cut(box, *layers):
    def change(drawing, cell, ring):
        for layer in layers:
            shapes = cell.shapes(drawing.layer(*layer))
            kept = db.Region(shapes) - db.Region(box(ring))
            shapes.clear()
            shapes.insert(kept)
    return change


def across_right_side(height):
    """A box `height` nm tall across the right side of the ring and its implant, halfway up."""
    def box(ring):
        middle = (ring.outer[1] + ring.outer[3]) // 2
        return db.Box(ring.outer[2] - rings.WIDTH - nm(1.0), middle, ring.outer[2] + nm(1.0), middle + height)
    return box


def one(array, gds):
    reports, general = ring_check.check(array, gds)
    assert len(reports) == 1
    return reports[0], general


# clean arrays

@pytest.mark.parametrize("name", ["minimum_nmos", "minimum_pmos", "minimum_rppd", "undummied_pmos"])
def test_drawn_rings_pass(name, tmp_path):
    array = regression.ARRAYS[name]()
    report, general = one(array, drawn_gds(array, tmp_path))
    assert report.passed and not general, report.line()
    assert report.reached == [_ring_net(array)]
    assert report.contacts > 0 and report.longest < ring_check.CONTACT_GAP


def _ring_net(array):
    return getattr(array, "well", None) or array.body


def test_ring_on_a_declared_non_supply_net_passes(tmp_path):
    # the boost PMOS sits in its own well on the boost capacitor's top plate
    array = regression.boost_pmos()
    report, _ = one(array, drawn_gds(array, tmp_path))
    assert report.passed and report.ring.net == "TOP" and report.reached == ["TOP"]


def test_capacitor_array_declares_no_ring(tmp_path):
    array = regression.minimum_cmim()
    assert ring_check.check(array, drawn_gds(array, tmp_path)) == ([], [])


# closure

@pytest.mark.parametrize("height, passed", [(0, True), (GRID, False)])
def test_gap_of_one_grid_step_opens_the_ring(height, passed, tmp_path):
    change = cut(across_right_side(height), tech.ACTIV, tech.METAL1) if height else None
    report, _ = one(nmos(), drawn_gds(nmos(), tmp_path, change))
    assert report.passed is passed
    if not passed:
        assert "ring (p+ ring on VSS): FAIL, no closed diffusion loop" in report.line()


def test_ring_closed_only_in_metal1_is_open(tmp_path):
    report, _ = one(nmos(), drawn_gds(nmos(), tmp_path, cut(across_right_side(GRID), tech.ACTIV)))
    assert not report.found and "open or missing" in report.problems[0]


def test_metal1_gap_fails(tmp_path):
    report, _ = one(nmos(), drawn_gds(nmos(), tmp_path, cut(across_right_side(GRID), tech.METAL1)))
    assert report.problems == ["Metal1 leaves part of the ring uncovered"]


def test_implant_gap_fails(tmp_path):
    report, _ = one(nmos(), drawn_gds(nmos(), tmp_path, cut(across_right_side(GRID), tech.PSD)))
    assert report.problems == ["pSD leaves part of the ring uncovered, so it is not all p+"]


def test_psd_over_an_nwell_ring_fails(tmp_path):
    array = nmos(polarity="pmos", devices={"A": Device("M1", "N1", "G1", "VDD"), "B": Device("M2", "N2", "G2", "VDD")})

    def change(drawing, cell, ring):
        cell.shapes(drawing.layer(*tech.PSD)).insert(db.Box(ring.outer[0], ring.outer[1], ring.outer[0] + 500, ring.outer[1] + 500))
    report, _ = one(array, drawn_gds(array, tmp_path, change))
    assert "pSD covers part of the ring, so it is not all n+" in report.problems


def test_well_short_of_the_ring_fails(tmp_path):
    array = regression.minimum_pmos()
    report, _ = one(array, drawn_gds(array, tmp_path, cut(across_right_side(GRID), tech.NWELL)))
    assert report.problems == ["the n-well does not cover the ring and everything inside it"]


def test_device_outside_the_ring_fails(tmp_path):
    def change(drawing, cell, ring):
        left = ring.outer[2] + nm(2.0)
        cell.shapes(drawing.layer(*tech.ACTIV)).insert(db.Box(left, 0, left + 1000, 1000))
        cell.shapes(drawing.layer(*tech.GATPOLY)).insert(db.Box(left + 400, -200, left + 600, 1200))
    report, _ = one(nmos(), drawn_gds(nmos(), tmp_path, change))
    assert "open or missing" in report.problems[0]


def _loop(cell, drawing, box, width):
    outer = db.Region(box)
    inner = db.Region(box.enlarged(-width, -width))
    cell.shapes(drawing.layer(*tech.ACTIV)).insert(outer - inner)


@pytest.mark.parametrize("extra", ["outside", "inside"])
def test_innermost_loop_is_the_ring_in_either_order(extra, tmp_path):
    # a second loop outside the ring comes before it, one inside after it; the smaller hole is taken
    def change(drawing, cell, ring):
        if extra == "outside":
            _loop(cell, drawing, db.Box(*ring.outer).enlarged(nm(2.0), nm(2.0)), nm(0.3))
        else:
            _loop(cell, drawing, db.Box(*ring.inner).enlarged(-nm(0.2), -nm(0.2)), nm(0.15))
    report, general = one(nmos(), drawn_gds(nmos(), tmp_path, change))
    assert len(general) == 1 and "is no ring of the description" in general[0]
    if extra == "outside":
        assert report.passed
    else:
        assert "pSD leaves part of the ring uncovered, so it is not all p+" in report.problems


def test_loop_with_two_holes_fails(tmp_path):
    def change(drawing, cell, ring):
        left, _, _, top = ring.inner
        shapes = cell.shapes(drawing.layer(*tech.ACTIV))
        shapes.insert(db.Box(left, top - 400, left + 500, top - 300))
        shapes.insert(db.Box(left + 400, top - 400, left + 500, top))
    report, _ = one(nmos(), drawn_gds(nmos(), tmp_path, change))
    assert "the loop has 2 holes" in report.problems


# contacts

def _top_row(drawing, cell, ring):
    y = ring.centre[3]
    shapes = cell.shapes(drawing.layer(*tech.CONT))
    row = [shape for shape in shapes.each() if shape.bbox().center().y == y]
    return shapes, sorted(row, key=lambda shape: shape.bbox().left)


@pytest.mark.parametrize("removed, passed", [(1, True), (2, False)])
def test_missing_contacts_past_the_limit_fail(removed, passed, tmp_path):
    # contacts stand at a 0.36 um pitch: one missing leaves 0.72 um, two leave 1.08 um
    def change(drawing, cell, ring):
        shapes, row = _top_row(drawing, cell, ring)
        for shape in row[len(row) // 2:len(row) // 2 + removed]:
            shapes.erase(shape)
    report, _ = one(nmos(), drawn_gds(nmos(), tmp_path, change))
    assert report.passed is passed
    assert math.isclose(report.longest, 0.36 * (removed + 1), abs_tol=0.002)


def _square(side):
    return db.Polygon(db.Box(0, 0, side, side))


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 1, 0, 2)])
def test_longest_stretch_by_hand_in_either_order(order):
    # a 10 um square hole, perimeter 40 um, contacts 0.2 um outside it at 0, 3, 10 and 22 um along the
    # boundary from the lower-left corner: the stretches are 3, 7, 12 and 18 um
    hole = _square(10000)
    along = [(0, -200), (3000, -200), (10200, 0), (10000 - 2000, 10200)]
    centres = [db.Point(*along[index]) for index in order]
    assert ring_check.longest_stretch(hole, centres) == pytest.approx(18000)


def test_stretch_just_past_the_limit():
    hole = _square(10000)
    inside = [db.Point(x, -200) for x in range(0, 10001, 1000)]
    assert ring_check.longest_stretch(hole, inside + [db.Point(10200, y) for y in range(0, 10001, 1000)]
                                      + [db.Point(x, 10200) for x in range(0, 10001, 1000)]
                                      + [db.Point(-200, y) for y in range(0, 10001, 1000)]) == pytest.approx(1000)
    past = [db.Point(x, -200) for x in (0, 1005)]
    assert ring_check.longest_stretch(hole, past) == pytest.approx(40000 - 1005)


# ties

def test_ring_on_the_wrong_net_fails(tmp_path):
    # drawn with its ring on VDD, checked against the description that puts it on TOP
    drawn = MosArray(name="boost_pmos", polarity="pmos", width=2.0, length=0.5, pattern=["DAAD"],
                     devices={"A": Device("MB", drain="GATE", gate="CLKB", source="TOP")}, well="VDD", dummy="TOP")
    report, _ = one(regression.boost_pmos(), drawn_gds(drawn, tmp_path))
    assert report.reached == ["VDD"]
    assert report.problems == ["the ring does not reach the pin of TOP", "the ring reaches the pins of VDD as well"]


def test_ring_shorted_to_a_second_pin_fails(tmp_path):
    def change(drawing, cell, ring):
        x, y = ring.centre[2], (ring.centre[1] + ring.centre[3]) // 2
        cell.shapes(drawing.layer(*tech.METAL1_TEXT)).insert(db.Text("N1", db.Trans(db.Point(x, y))))
    report, _ = one(nmos(), drawn_gds(nmos(), tmp_path, change))
    assert report.reached == ["N1", "VSS"]
    assert report.problems == ["the ring reaches the pins of N1 as well"]


# blocks: the rings of placed arrays count only the block's own labels

def mini_block(vdd="VDD"):
    low = nmos(name="mini_n")
    high = MosArray(name="mini_p", polarity="pmos", width=1.0, length=0.5, pattern=["DAAD"],
                    devices={"A": Device("M3", "OUT", "G3", "VDD")})
    nets = {"G3": "G3", "OUT": "OUT", "VDD": vdd}
    ports = list(dict.fromkeys(low.ports + list(nets.values())))
    return Block("mini", ports, [Instance("N", low, {net: net for net in low.ports}), Instance("P", high, nets)],
                 ring="VSS")


def mini_gds(block, folder, strap=True, label="VDD", twice=False):
    drawing = layout.new_layout()
    canvas = Canvas(drawing, block.name)
    router = Router(canvas)
    low = router.place("N", build.draw(drawing, block.instances[0].cell), 0, 0)
    high = router.place("P", build.draw(drawing, block.instances[1].cell), low.box.right + nm(3.0), 0)
    if twice:
        router.place("N", low.drawn, high.box.right + nm(3.0), 0)
    content = canvas.bbox()
    outer = rings.draw(canvas, "psub", block.ring, (content.left, content.bottom, content.right, content.top), nm(1.0))
    middle = (low.ring[1] + low.ring[3]) // 2
    if strap:
        router.wire(tech.METAL1, (outer.centre[0], middle), (low.ring[0], middle), nm(1.0))
    router.label(tech.METAL1, label, high.ring[2], (high.ring[1] + high.ring[3]) // 2)
    gds = folder / "mini.gds"
    layout.write_gds(drawing, canvas.cell, str(gds))
    return gds


def test_block_rings_pass(tmp_path):
    block = mini_block()
    reports, general = ring_check.check(block, mini_gds(block, tmp_path))
    assert [(report.ring.name, report.reached, report.passed) for report in reports] == [
        ("outer ring", ["VSS"], True), ("N ring", ["VSS"], True), ("P ring", ["VDD"], True)]
    assert not general


def test_placed_ring_without_the_blocks_strap_fails(tmp_path):
    # the array's own VSS label lies on its ring, but only the block's wiring ties it to the pin
    block = mini_block()
    reports, _ = ring_check.check(block, mini_gds(block, tmp_path, strap=False))
    assert reports[1].ring.name == "N ring"
    assert reports[1].problems == ["the ring does not reach the pin of VSS"]


def test_instance_net_is_mapped_to_the_block(tmp_path):
    block = mini_block(vdd="VDDA")
    assert ring_check.expected(block)[2] == ring_check.Expected("P ring", "nwell", "VDDA", "mini_p")
    reports, _ = ring_check.check(block, mini_gds(block, tmp_path, label="VDD"))
    assert reports[2].problems == ["the ring does not reach the pin of VDDA", "the ring reaches the pins of VDD as well"]


def test_array_placed_more_often_than_described_fails(tmp_path):
    block = mini_block()
    _, general = ring_check.check(block, mini_gds(block, tmp_path, twice=True))
    assert "mini: mini_n is placed 2 times where the description has 1" in general


def test_opamp_v3_rc_ring_is_tied(tmp_path):
    # with a bias row narrower than the arrays above it, Rc's ring once reached VSS only through the substrate
    variants = build.load(str(Path(__file__).parent / "cases" / "opamp_variants.py"))
    describe, floorplan = variants.BLOCKS["opamp_v3"]
    drawing = layout.new_layout()
    block = describe()
    cell = floorplan(drawing, block)
    gds = tmp_path / "opamp_v3.gds"
    layout.write_gds(drawing, cell, str(gds))
    reports, general = ring_check.check(block, gds)
    assert [report.line() for report in reports if not report.passed] == [] and not general
    assert len(reports) == 6


# unreadable layouts

def test_missing_gds_fails(tmp_path):
    with pytest.raises(ring_check.RingError, match="no GDS file"):
        ring_check.check(nmos(), tmp_path / "none.gds")


@pytest.mark.parametrize("content", [b"", b"not a layout"])
def test_empty_or_garbled_gds_fails(content, tmp_path):
    gds = tmp_path / "ringed.gds"
    gds.write_bytes(content)
    with pytest.raises(ring_check.RingError):
        ring_check.check(nmos(), gds)


def test_gds_without_the_cell_fails(tmp_path):
    gds = drawn_gds(nmos(name="other"), tmp_path)
    with pytest.raises(ring_check.RingError, match="has no cell ringed"):
        ring_check.check(nmos(), gds)
