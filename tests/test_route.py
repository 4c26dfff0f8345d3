# The route helper's cuts: the check of cut spacing, and tracks that share one cut between close risers.

import klayout.db as db
import pytest

from blocks.opamp import floorplan
from spurtile import build, layout, tech
from spurtile.layout import Canvas
from spurtile.route import CUT_SIZE, CUT_SPACE, SPACE, VIA3_PITCH, WIRE, Router, plan_channel

variants = build.load("tests/cases/opamp_variants.py")
routes = build.load("tests/cases/routes.py")

KIT_SPACE = {tech.VIA1: 220, tech.VIA2: 220, tech.VIA3: 220, tech.VIA4: 220, tech.TOPVIA1: 420, tech.TOPVIA2: 1060}


def router():
    return Router(Canvas(layout.new_layout(), "t"))


def on(layer, found):
    return [clash for clash in found if clash[0] == layer]


def test_cut_spacing_is_the_kits():
    # V1.b, Vn.b, TV1.b and TV2.b of the kit's rule deck, in nm
    assert CUT_SPACE == KIT_SPACE


@pytest.mark.parametrize("closer, clash", [(0, False), (5, True)])
@pytest.mark.parametrize("index", range(len(tech.CUTS)))
def test_two_cuts_of_one_net_at_the_spacing_and_just_inside(index, closer, clash):
    cut = tech.CUTS[index]
    pitch = CUT_SIZE[cut] + KIT_SPACE[cut] - closer
    routed = router()
    for x in (0, pitch):
        routed.stack(x, 0, tech.METALS[index], tech.METALS[index + 1], "OUT")
    found = on(cut, routed.clashes())
    assert bool(found) is clash
    if clash:
        assert found[0][1:3] == ("OUT", "OUT") and found[0][4] == pytest.approx(KIT_SPACE[cut] - closer)


@pytest.mark.parametrize("order", ["first", "second"])
def test_cuts_of_two_nets_too_close_name_both(order):
    routed = router()
    stacks = [(0, "OUT"), (CUT_SIZE[tech.VIA3] + 200, "TAIL")]
    for x, net in (stacks if order == "first" else stacks[::-1]):
        routed.stack(x, 0, tech.METAL3, tech.METAL4, net)
    found = on(tech.VIA3, routed.clashes())
    assert len(found) == 1 and {found[0][1], found[0][2]} == {"OUT", "TAIL"} and found[0][4] == pytest.approx(200)


def test_overlapping_cuts_of_one_net_are_refused():
    routed = router()
    routed.stack(0, 0, tech.METAL3, tech.METAL4, "OUT")
    routed.stack(100, 0, tech.METAL3, tech.METAL4, "OUT")
    assert on(tech.VIA3, routed.clashes())[0][4] == 0
    with pytest.raises(ValueError, match="cuts of OUT and OUT that overlap on Via3"):
        routed.verify("t")


def test_one_stack_drawn_twice_is_one_cut():
    routed = router()
    for _ in range(2):
        routed.stack(0, 0, tech.METAL3, tech.METAL4, "OUT")
    assert routed.clashes() == []


def test_shape_on_a_layer_without_a_spacing_fails():
    routed = router()
    routed._box(tech.GATPOLY, 0, 0, 100, 100, "G")
    with pytest.raises(KeyError):
        routed.clashes()


def cuts_on_track(taps):
    routed = router()
    for x in taps:
        routed.wire(tech.METAL3, (x, -5000), (x, 0), net="OUT")
    routed.track(0, list(taps), "OUT")
    cuts = routed.canvas.region(tech.VIA3)
    return routed, sorted(box.bbox().center().x for box in cuts.each())


@pytest.mark.parametrize("taps, centres", [
    ((0, 265), [0]),                       # opamp_v7's OUT risers
    ((265, 0), [0]),
    ((0, 405), [0]),                       # one grid step under the pitch
    ((0, 410), [0, 410]),                  # exactly the pitch: two cuts 0.22 um apart
    ((0, 405, 810), [0]),                  # a chain under the pitch shares one cut
    ((710, 0, 300), [0, 710]),
])
def test_track_shares_a_cut_between_risers_under_the_via3_pitch(taps, centres):
    routed, found = cuts_on_track(taps)
    assert found == centres
    assert routed.clashes() == []

    # every riser reaches a cut on one piece of Metal3
    metal3 = routed.canvas.region(tech.METAL3)
    metal3.merge()
    for x in taps:
        piece = metal3.interacting(db.Region(db.Box(x - 1, -5000, x + 1, -4999)))
        assert piece.count() == 1 and not (routed.canvas.region(tech.VIA3) & piece).is_empty()


def test_cut_pitch_lies_inside_the_metal3_join():
    # a riser whose cut is left out is carried by the track's Metal3 join, so the join must reach that far
    assert VIA3_PITCH == 410 and VIA3_PITCH < WIRE + SPACE[tech.METAL3]


# the track before the merge: the kit's deck put V3.b on opamp_v7 and opamp_v9, and V3.a on opamp_v8, at these places
@pytest.mark.parametrize("name, message", [
    ("opamp_v7", r"leaves 0\.075 um between two shapes of OUT on Via3 near \(76\.142, 17\.215\) um, "
                 r"where the kit asks for 0\.22 um"),
    ("opamp_v8", r"draws cuts of OUT and OUT that overlap on Via3 near \(59\.537, 37\.905\) um"),
    ("opamp_v9", r"leaves 0\.21 um between two shapes of OUT on Via3 near \(116\.46, 21\.725\) um"),
])
def test_via_on_every_tap_is_refused_at_the_kits_place(monkeypatch, name, message):
    def every_tap(self, y, taps, net=None):
        self.wire(tech.METAL4, (min(taps), y), (max(taps), y), net=net)
        for x in taps:
            self.stack(x, y, tech.METAL3, tech.METAL4, net)
    monkeypatch.setattr(Router, "track", every_tap)
    block = variants.BLOCKS[name][0]()
    with pytest.raises(ValueError, match=f"{name}: the floorplan {message}"):
        floorplan.draw(layout.new_layout(), block)


def test_close_taps_draws_the_cuts_of_its_table():
    drawing = layout.new_layout()
    cell = routes.draw(drawing, routes.close_taps())
    cuts = db.Region(cell.begin_shapes_rec(drawing.layer(*tech.VIA3)))
    assert cuts.count() == 4
    centres = sorted(box.bbox().center().x for box in cuts.each())
    assert centres[2] - centres[1] == 410


def test_cuts_of_a_stack_given_no_net_are_checked():
    routed = router()
    routed.stack(0, 0, tech.METAL3, tech.METAL4)
    routed.stack(CUT_SIZE[tech.VIA3] + 215, 0, tech.METAL3, tech.METAL4, "OUT")
    found = on(tech.VIA3, routed.clashes())
    assert len(found) == 1 and {found[0][1], found[0][2]} == {"no net", "OUT"}


# channel planning: a riser that rises on one net and one that falls on another at one x must not cross

CLEAR = WIRE + SPACE[tech.METAL3]


@pytest.mark.parametrize("apart, ordered", [(CLEAR, False), (CLEAR - 5, True)])
@pytest.mark.parametrize("order", ["first", "second"])
def test_rising_net_goes_under_a_falling_one_just_inside_the_spacing(apart, ordered, order):
    below = {"GATE": [0], "VIN": [10000]}
    above = {"VIN": [apart], "GATE": [20000]}
    if order == "second":
        below, above = dict(reversed(below.items())), dict(reversed(above.items()))
    tracks = plan_channel(below, above)
    level = {net: index for index, track in enumerate(tracks) for net in track}
    if ordered:
        assert level["GATE"] < level["VIN"]
    else:
        # spans that overlap still take two tracks, but in the order of their left ends
        assert level["GATE"] != level["VIN"]


def test_risers_that_must_cross_both_ways_are_refused():
    with pytest.raises(ValueError, match="cross both ways.*GATE under VIN.*VIN under GATE"):
        plan_channel({"GATE": [0], "VIN": [5000]}, {"VIN": [0], "GATE": [5000]})


@pytest.mark.parametrize("gap, shared", [(SPACE[tech.METAL4], True), (SPACE[tech.METAL4] - 5, False)])
@pytest.mark.parametrize("order", ["first", "second"])
def test_nets_apart_by_the_metal4_spacing_share_a_track(gap, shared, order):
    pitch = WIRE + gap
    below = {"CLK": [0, 1000], "EN": [1000 + pitch, 3000]}
    if order == "second":
        below = dict(reversed(below.items()))
    tracks = plan_channel(below, {})
    assert (len(tracks) == 1) is shared
    # the left-edge rule puts the leftmost net on the lowest track whichever is named first
    assert tracks[0][0] == "CLK"


def test_pin_end_widens_a_span():
    tracks = plan_channel({"CLK": [5000], "EN": [1000]}, {}, ends={"CLK": [0]})
    assert len(tracks) == 2 and tracks[0] == ["CLK"]


def test_net_without_a_tap_is_refused():
    with pytest.raises(ValueError, match="no tap of VIN"):
        plan_channel({"VIN": []}, {})


def test_track_levels_by_hand():
    # A rises under the falling B and C at 0, and B rises under the falling C at 9 um
    tracks = plan_channel({"A": [0, 6000], "B": [9000]}, {"B": [0], "C": [0, 9000]})
    assert tracks == [["A"], ["B"], ["C"]]
