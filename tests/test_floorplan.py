# The op-amp's top cell: origin, labels, and the floorplan on sizes it was not drawn for.

import copy

import klayout.db as db
import pytest

from blocks.opamp import cells, floorplan
from spurtile import build, kitlvs, layout, netlist, tech
from spurtile.layout import Canvas
from spurtile.pattern import Device, MosArray
from spurtile.route import WIRE, Router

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


# Cc's plates in rows

@pytest.mark.parametrize("plates, rows", [(1, ["C"]), (3, ["CCC"]), (16, ["CCCCCCCC"] * 2), (24, ["CCCCCCCC"] * 3)])
def test_plate_rows_of_the_committed_sizings(plates, rows):
    assert cells.plate_rows(plates) == rows


def test_prime_plate_count_fills_its_last_row_with_dummies():
    rows = cells.plate_rows(19)
    assert rows == ["CCCCCCC", "CCCCCCC", "DCCCCCD"]
    sizing = copy.deepcopy(cells.read_sizing())
    sizing["cc"]["plates"] = 19
    cc = cells.cc(sizing)
    assert sum(row.count("C") for row in cc.pattern) == 19 and cc.dummy == "OUT" and cc.ports == ["NC", "OUT"]


def test_no_plates_are_refused():
    with pytest.raises(ValueError, match="at least one plate"):
        cells.plate_rows(0)


# the router's own net check

@pytest.mark.parametrize("space, clash", [(240, False), (235, True)])
@pytest.mark.parametrize("order", ["first", "second"])
def test_wires_of_two_nets_just_inside_the_spacing_clash(space, clash, order):
    router = Router(Canvas(layout.new_layout(), "t"))
    wires = [(0, "OUT"), (WIRE + space, "TAIL")]
    for x, net in (wires if order == "first" else wires[::-1]):
        router.wire(tech.METAL3, (x, 0), (x, 10000), net=net)
    found = router.clashes()
    assert bool(found) is clash
    if clash:
        assert {found[0][1], found[0][2]} == {"OUT", "TAIL"} and found[0][4] == pytest.approx(space)


def test_wires_of_one_net_may_touch():
    router = Router(Canvas(layout.new_layout(), "t"))
    router.wire(tech.METAL3, (0, 0), (0, 10000), net="OUT")
    router.wire(tech.METAL3, (0, 5000), (5000, 5000), net="OUT")
    router.stack(0, 0, tech.METAL3, tech.METAL4, "OUT")
    assert router.clashes() == []


class Riser:
    def __init__(self, **columns):
        self.columns = columns

    def riser(self, net):
        return self.columns[net], 0, 0


@pytest.mark.parametrize("bias_tail, bias_out, order", [(50000, 60000, ("OUT", "TAIL")),
                                                        (10000, 60000, ("TAIL", "OUT"))])
def test_channel_tracks_take_the_clear_order(bias_tail, bias_out, order):
    # the pair's TAIL riser stands at 20 um, M6's OUT at 10 um and Cc's at 80 um
    pair, m6 = Riser(TAIL=20000), Riser(OUT=10000)
    bias = Riser(TAIL=bias_tail, OUT=bias_out)
    assert floorplan.channel_order(pair, m6, bias, 80000) == order


def test_channel_with_both_orders_blocked_is_refused():
    pair, m6, bias = Riser(TAIL=20000), Riser(OUT=10000), Riser(TAIL=10000, OUT=20000)
    with pytest.raises(ValueError, match="neither order of the channel tracks is clear"):
        floorplan.channel_order(pair, m6, bias, 80000)


def variant_top(name):
    drawing = layout.new_layout()
    block = variants.BLOCKS[name][0]()
    return drawing, block, floorplan.draw(drawing, block)


def test_crossing_channel_risers_are_refused_before_drawing_ends(monkeypatch):
    # opamp_v5 needs TAIL below OUT; forced the other way, its risers meet and the floorplan refuses it
    monkeypatch.setattr(floorplan, "channel_order", lambda *placed: ("OUT", "TAIL"))
    with pytest.raises(ValueError, match="brings (TAIL and OUT|OUT and TAIL) within 0 um on Metal3"):
        variant_top("opamp_v5")


def test_short_between_labels_is_refused(monkeypatch):
    # a stray Metal4 box across the N1 and N2 tracks
    draw_track = Router.track

    def track(self, y, taps, net=None):
        draw_track(self, y, taps, None)
        if net == "N2":
            self.canvas.box(tech.METAL4, min(taps), y - 3000, min(taps) + 420, y)
    monkeypatch.setattr(Router, "track", track)
    with pytest.raises(ValueError, match="the floorplan joins N1 .* and N2"):
        top()


@pytest.mark.parametrize("name", ["opamp_v4", "opamp_v5", "opamp_v6"])
def test_probed_sizings_match_in_kit_deck(name, tmp_path):
    drawing, block, cell = variant_top(name)
    gds, cdl = tmp_path / f"{name}.gds", tmp_path / f"{name}.cdl"
    layout.write_gds(drawing, cell, str(gds))
    cdl.write_text(kitlvs.purged(netlist.text(block, "cdl")))
    assert kitlvs.run(gds, name, tmp_path / "run", cdl).matched


def test_out_pin_rises_from_the_bias_row():
    # OUT leaves at the bottom edge on the sink's riser, so no riser of the upper row crosses the bias row
    drawing, block, cell = variant_top("opamp_v4")
    found = labels(drawing, cell)
    assert found["OUT"] == [(tech.METAL3, True)] and found["IBIAS"] == [(tech.METAL3, True)]


def test_wires_of_one_net_too_close_to_join_clash():
    router = Router(Canvas(layout.new_layout(), "t"))
    router.wire(tech.METAL3, (0, 0), (0, 10000), net="OUT")
    router.wire(tech.METAL3, (WIRE + 190, 5000), (WIRE + 190, 20000), net="OUT")
    found = router.clashes()
    assert found and found[0][1:3] == ("OUT", "OUT") and found[0][4] == pytest.approx(190)


@pytest.mark.parametrize("taps", [(0, WIRE + 190), (WIRE + 190, 0)])
def test_track_joins_risers_too_close_to_stand_apart(taps):
    # one riser from below and one from above, 0.19 um apart, as the channel's TAIL once had them
    router = Router(Canvas(layout.new_layout(), "t"))
    router.wire(tech.METAL3, (taps[0], -10000), (taps[0], 0), net="TAIL")
    router.wire(tech.METAL3, (taps[1], 0), (taps[1], 10000), net="TAIL")
    router.track(0, list(taps), "TAIL")
    assert router.clashes() == []
