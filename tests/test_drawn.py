"""The netlister's devices against fingers read back from the drawn geometry, without any extraction deck."""

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from blocks.opamp import cells
from spurtile import build, layout, mosarray, netlist, tech
from spurtile.pattern import Device, MosArray

regression = build.load(str(Path(__file__).parent / "cases" / "arrays.py"))


class ReadError(AssertionError):
    pass


def loops(region):
    return db.Region([polygon for polygon in region.each() if polygon.holes()])


def read_fingers(drawn):
    """(diffusion nets, gate net, W, L) of every finger, followed from the diffusion or gate through
    Cont, Metal1 and Via1 to the Metal2 bus that the layout writer put at that height."""
    canvas = drawn.canvas
    activ = canvas.region(tech.ACTIV)
    activ -= loops(activ)
    poly = canvas.region(tech.GATPOLY).merged()
    contacts = canvas.region(tech.CONT)
    metal1 = canvas.region(tech.METAL1).merged()
    metal1 -= loops(metal1)
    vias = canvas.region(tech.VIA1)
    buses = {bus.y: bus.net for bus in drawn.buses}
    diffusion = activ - poly

    def net(piece, what):
        metal = metal1.interacting(contacts.interacting(piece))
        heights = {via.bbox().center().y for via in vias.interacting(metal).each()}
        nets = {buses.get(y) for y in heights}
        if len(nets) != 1 or None in nets:
            raise ReadError(f"{what} reaches buses {sorted(map(str, nets))}")
        return nets.pop()

    fingers = []
    for channel in (poly & activ).each():
        box = channel.bbox()
        gate = poly.interacting(db.Region(channel))
        gate_contacts = contacts.interacting(gate).not_interacting(activ)
        gate_net = net(gate_contacts, f"gate at {box.center()}")
        sides = []
        for x in (box.left - 1, box.right + 1):
            probe = db.Region(db.Box(x, box.center().y, x + 1, box.center().y + 1))
            piece = diffusion.interacting(probe)
            if piece.count() != 1:
                raise ReadError(f"finger at {box.center()} has {piece.count()} diffusions at x = {x}")
            sides.append(net(piece, f"diffusion beside {box.center()}"))
        fingers.append((frozenset(sides), gate_net, box.height() / 1000, box.width() / 1000))
    return Counter(fingers)


def netlisted_fingers(array):
    found = Counter()
    for _, drain, gate, source, _, width, count in netlist.instances(array):
        found[(frozenset((drain, source)), gate, round(width / count, 3), array.length)] += count
    return found


def drawn(array):
    return mosarray.draw(layout.new_layout(), array)


# finger readback is for MOS arrays; the passive ones are held to the kit's deck in test_arrays
DESCRIPTIONS = {name: describe for name, describe in {**regression.ARRAYS, **cells.ARRAYS}.items()
                if isinstance(describe(), MosArray)}


@pytest.mark.parametrize("name", sorted(DESCRIPTIONS))
def test_netlist_equals_drawn_fingers(name):
    array = DESCRIPTIONS[name]()
    assert read_fingers(drawn(array)) == netlisted_fingers(array)


def test_dummy_between_units_shares_both_neighbours():
    array = MosArray(name="between", polarity="nmos", width=1.0, length=0.5, pattern=["DADAD"],
                     devices={"A": Device("M1", "N1", "G1", "S")})
    dummies = [row for row in netlist.instances(array) if row[0].startswith("DUMMY")]
    assert [(row[1], row[3]) for row in dummies] == [("S", "VSS"), ("S", "S"), ("S", "VSS")]
    assert all(row[2] == "VSS" for row in dummies)


def test_readback_sees_a_dummy_on_the_wrong_net():
    array = regression.dummy_between_nmos()
    wrong = netlisted_fingers(array)
    key = (frozenset({"S"}), "VSS", array.width, array.length)
    wrong[key] -= 1
    wrong[(frozenset({"S", "VSS"}), "VSS", array.width, array.length)] += 1
    assert read_fingers(drawn(array)) != wrong


def test_readback_fails_on_a_missing_via():
    result = drawn(regression.two_row_nmos())
    vias = result.cell.shapes(result.canvas.layout.layer(*tech.VIA1))
    vias.erase(next(iter(vias.each())))
    with pytest.raises(ReadError):
        read_fingers(result)


def test_readback_fails_on_an_empty_cell():
    result = drawn(regression.minimum_nmos())
    result.cell.clear()
    assert read_fingers(result) == Counter()
    assert read_fingers(result) != netlisted_fingers(regression.minimum_nmos())


# rows of unequal drawn width

UNEQUAL = ["three_row_pmos", "dummy_between_pmos", "dummy_between_nmos"]


@pytest.mark.parametrize("name", UNEQUAL)
def test_rows_differ_in_width(name):
    array = regression.ARRAYS[name]()
    assert len({len(row) for row in array.rows()}) > 1


@pytest.mark.parametrize("name", UNEQUAL)
def test_ring_and_trunks_clear_the_widest_row(name):
    result = drawn(regression.ARRAYS[name]())
    canvas = result.canvas
    activ = canvas.region(tech.ACTIV)
    ring = loops(activ)
    hole = db.Region(db.Polygon(list(next(ring.each()).each_point_hole(0))))
    devices = canvas.region(tech.GATPOLY) + (activ - ring) + canvas.region(tech.CONT).not_interacting(ring)
    assert (devices - hole).is_empty()
    assert (canvas.region(tech.METAL3) & (activ - ring)).is_empty()


@pytest.mark.parametrize("name", UNEQUAL + ["two_row_nmos"])
def test_every_via_lands_on_both_metals(name):
    canvas = drawn(regression.ARRAYS[name]()).canvas
    vias = canvas.region(tech.VIA1)
    assert not vias.is_empty()
    assert (vias - canvas.region(tech.METAL1)).is_empty()
    assert (vias - canvas.region(tech.METAL2)).is_empty()
    via2 = canvas.region(tech.VIA2)
    assert (via2 - canvas.region(tech.METAL2)).is_empty()
    assert (via2 - canvas.region(tech.METAL3)).is_empty()
