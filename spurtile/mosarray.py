"""Layout writer for MOS arrays: rows of fingers, Metal2 buses, Metal3 trunks and a guard ring."""

from dataclasses import dataclass, field

from spurtile import rings, tech
from spurtile.layout import Canvas, nm, snap
from spurtile.pattern import DUMMY, PatternError

SD_INNER = nm(2 * tech.CNT_F + tech.CNT_A)
SD_OUTER = nm(tech.CNT_C + tech.CNT_A + tech.CNT_F)
ENDCAP = nm(tech.GAT_C)
BAR_GAP = nm(tech.GAT_C)
BAR = nm(tech.CNT_A + 2 * tech.CNT_D)
STRIPE = nm(tech.STRIPE)
BUS = nm(tech.BUS)
BUS_GAP = nm(tech.BUS_GAP)
TRUNK_GAP = nm(tech.TRUNK_GAP)
TIE_REACH = nm(tech.LU_B)
VIA_REACH = nm(tech.V1_A) // 2 + nm(tech.V1_C1)
CONT_PITCH = nm(tech.CNT_A + tech.CNT_B1)


@dataclass
class Bus:
    net: str
    y: int
    row: int
    side: str


@dataclass
class Drawn:
    """What the layout writer returns besides the cell: where each net can be reached."""

    canvas: Canvas
    buses: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)
    ring: object = None
    units: list = field(default_factory=list)
    activ: list = field(default_factory=list)
    span: tuple = (0, 0)
    trunk_layer: tuple = tech.METAL3
    trunk_width: int = BUS

    @property
    def cell(self):
        return self.canvas.cell


def finger_x(array, index):
    return SD_OUTER + index * (nm(array.length) + SD_INNER)


def diffusion_x(array, index, count):
    """Centre of diffusion `index` of a row with `count` fingers."""
    length = nm(array.length)
    if index == 0:
        return nm(tech.CNT_C) + nm(tech.CNT_A) // 2
    if index == count:
        return finger_x(array, count - 1) + length + SD_OUTER - nm(tech.CNT_C) - nm(tech.CNT_A) // 2
    return finger_x(array, index - 1) + length + SD_INNER // 2


def row_width(array, count):
    return 2 * SD_OUTER + count * nm(array.length) + (count - 1) * SD_INNER


def _units(fingers):
    """Group a row's fingers into drawn units: two fingers of a letter, one of a dummy."""
    units, index = [], 0
    while index < len(fingers):
        size = 1 if fingers[index].letter == DUMMY else 2
        units.append((index, size))
        index += size
    return units


def _bus_order(array, row):
    top, bottom = [], []
    for finger in row:
        if finger.gate not in top:
            top.append(finger.gate)
    sources = [array.devices[f.letter].source for f in row if f.letter != DUMMY]
    drains = [array.devices[f.letter].drain for f in row if f.letter != DUMMY]
    outer = [net for f in row for net in (f.left, f.right)]
    for net in sources + drains + outer:
        if net not in bottom:
            bottom.append(net)
    return top, bottom


def draw(layout, array, ring=True):
    """Draw the array into a new cell of `layout` and return the Drawn record."""
    canvas = Canvas(layout, array.name)
    drawn = Drawn(canvas)
    width = nm(array.width)
    rows = array.rows()
    # rows differ in width where dummies, one finger each, stand in different columns
    activ_right = max(row_width(array, len(row)) for row in rows)

    # rows from the top down, each with its gate buses above and diffusion buses below
    cursor = 0
    for row_index, row in enumerate(rows):
        top_nets, bottom_nets = _bus_order(array, row)
        pitch = BUS + BUS_GAP
        top_height = width + BAR_GAP + BAR + BUS_GAP // 2 + len(top_nets) * pitch
        origin = cursor - top_height
        bus_top = {net: origin + width + BAR_GAP + BAR + BUS_GAP // 2 + k * pitch + BUS // 2
                   for k, net in enumerate(top_nets)}
        bus_bottom = {net: origin - ENDCAP - BUS_GAP - k * pitch - BUS // 2 for k, net in enumerate(bottom_nets)}
        for net, y in bus_top.items():
            drawn.buses.append(Bus(net, y, row_index, "top"))
        for net, y in bus_bottom.items():
            drawn.buses.append(Bus(net, y, row_index, "bottom"))
        stripe_bottom = min(bus_bottom.values()) - VIA_REACH
        stub_top = max(bus_top.values()) + VIA_REACH

        _draw_row(canvas, array, row, origin, bus_top, bus_bottom, stripe_bottom, stub_top, drawn, row_index)
        cursor = min(bus_bottom.values()) - BUS // 2 - BUS_GAP

    # implants
    bottom_edge = cursor + BUS_GAP
    if array.polarity == "pmos":
        margin_x, margin_y = nm(tech.PSD_C), nm(tech.PSD_E)
        first = drawn.buses[0]
        canvas.box(tech.PSD, -margin_x, bottom_edge - margin_y, activ_right + margin_x, first.y + BUS // 2 + margin_y)

    kind = "psub" if array.polarity == "nmos" else "nwell"
    return close(drawn, array, activ_right, bottom_edge, kind if ring else None, array.well)


def close(drawn, array, right_edge, bottom_edge, ring_kind, ring_net):
    """Trunks, the guard ring and the Metal2 buses of a drawn array, then its port labels.

    Every net with more than one bus gets a Metal3 trunk at the right, buses of the ring's net reach
    over the ring, and each other port is labelled on its first bus. `ring_kind` None draws no ring."""
    canvas = drawn.canvas

    # trunks on Metal3 for nets that have more than one bus
    nets = list(dict.fromkeys(bus.net for bus in drawn.buses))
    trunk_nets = [net for net in nets if sum(bus.net == net for bus in drawn.buses) > 1]
    x = right_edge + TRUNK_GAP
    for net in trunk_nets:
        centre = x + BUS // 2
        ys = [bus.y for bus in drawn.buses if bus.net == net]
        canvas.box(tech.METAL3, x, min(ys) - BUS // 2, x + BUS, max(ys) + BUS // 2)
        for y in ys:
            canvas.via2(centre, y)
        drawn.trunks[net] = centre
        x += BUS + BUS_GAP
    bus_left = -TRUNK_GAP
    bus_right = x - BUS_GAP if trunk_nets else right_edge + TRUNK_GAP
    drawn.span = (bus_left, bus_right)

    # content box, then the ring, then buses of the ring's net reach over it
    top_edge = max(bus.y for bus in drawn.buses) + BUS // 2
    content = (bus_left, bottom_edge, bus_right, top_edge)
    ring = ring_kind is not None
    if ring:
        drawn.ring = rings.draw(canvas, ring_kind, ring_net, content)
        _check_tie_reach(array, drawn)
        centre = drawn.ring.centre
    for bus in drawn.buses:
        left, right = bus_left, bus_right
        if ring and bus.net == ring_net:
            left, right = centre[0] - rings.WIDTH // 2, centre[2] + rings.WIDTH // 2
            canvas.via1(centre[0], bus.y)
            canvas.via1(centre[2], bus.y)
        canvas.box(tech.METAL2, left, bus.y - BUS // 2, right, bus.y + BUS // 2)

    # one label per port on its first bus, the ring's net on the ring
    for net in array.ports:
        if ring and net == ring_net:
            continue
        bus = next((bus for bus in drawn.buses if bus.net == net), None)
        if bus is None:
            raise ValueError(f"{array.name}: port {net} has no bus")
        canvas.label(tech.METAL2, net, bus_left, bus.y - BUS // 2, bus_left + BUS, bus.y + BUS // 2)

    canvas.merge()
    return drawn


def tie_distance(box, hole):
    """Largest distance from a point of `box` to the nearest side of the rectangular `hole`."""
    left, bottom, right, top = box
    hole_left, hole_bottom, hole_right, hole_top = hole

    # the farthest point lies as near the hole's centre lines as the box allows
    x = min(max((hole_left + hole_right) // 2, left), right)
    y = min(max((hole_bottom + hole_top) // 2, bottom), top)
    return min(x - hole_left, hole_right - x, y - hole_bottom, hole_top - y)


def _check_tie_reach(array, drawn):
    # The ring is the only substrate or well tie, so a row farther than LU.a and LU.b allow
    # would need tie rows that the compiler does not draw; it refuses the array instead.
    for row, box in enumerate(drawn.activ):
        distance = tie_distance(box, drawn.ring.inner)
        if distance > TIE_REACH:
            raise PatternError(f"pattern {array.pattern!r} of {array.name}, row {row}: diffusion lies "
                               f"{distance / 1000:g} um from the guard ring, past the {tech.LU_B:g} um of "
                               f"LU.a and LU.b; split the array or use fewer rows")


def _draw_row(canvas, array, row, origin, bus_top, bus_bottom, stripe_bottom, stub_top, drawn, row_index):
    width, length = nm(array.width), nm(array.length)
    count = len(row)
    activ_right = row_width(array, count)
    canvas.box(tech.ACTIV, 0, origin, activ_right, origin + width)
    drawn.activ.append((0, origin, activ_right, origin + width))

    # gate fingers
    for slot in range(count):
        x = finger_x(array, slot)
        canvas.box(tech.GATPOLY, x, origin - ENDCAP, x + length, origin + width + BAR_GAP)

    # diffusion contacts and stripes, with a via where the stripe meets its bus
    for index in range(count + 1):
        x = diffusion_x(array, index, count)
        net = row[index].left if index < count else row[count - 1].right
        half = nm(tech.CNT_A) // 2
        canvas.cuts(tech.CONT, nm(tech.CNT_A), nm(tech.CNT_B1), x - half, origin + nm(tech.CNT_C),
                    x + half, origin + width - nm(tech.CNT_C))
        canvas.box(tech.METAL1, x - STRIPE // 2, stripe_bottom, x + STRIPE // 2,
                   origin + width - nm(tech.CNT_C) + nm(tech.M1_C1))
        canvas.via1(x, bus_bottom[net])

    # gate bars, pads and stubs, one per drawn unit
    bar_bottom = origin + width + BAR_GAP
    for start, size in _units(row):
        finger = row[start]
        left = finger_x(array, start)
        right = finger_x(array, start + size - 1) + length
        if right - left < BAR:
            middle = (left + right) // 2
            left, right = middle - BAR // 2, middle + BAR // 2
        canvas.box(tech.GATPOLY, left, bar_bottom, right, bar_bottom + BAR)
        contact_left = left + nm(tech.CNT_D)
        contact_right = right - nm(tech.CNT_D)
        canvas.cuts(tech.CONT, nm(tech.CNT_A), nm(tech.CNT_B1), contact_left, bar_bottom + nm(tech.CNT_D),
                    contact_right, bar_bottom + nm(tech.CNT_D) + nm(tech.CNT_A))
        pad_bottom = bar_bottom + nm(tech.CNT_D) - nm(tech.M1_C1)
        pad_top = bar_bottom + nm(tech.CNT_D) + nm(tech.CNT_A) + nm(tech.M1_C1)
        columns = max(1, (contact_right - contact_left - nm(tech.CNT_A)) // CONT_PITCH + 1)
        span = (columns - 1) * CONT_PITCH + nm(tech.CNT_A)
        pad_left = snap((contact_left + contact_right - span) / 2) - nm(tech.M1_C1)
        canvas.box(tech.METAL1, pad_left, pad_bottom, pad_left + span + 2 * nm(tech.M1_C1), pad_top)
        centre = (finger_x(array, start) + finger_x(array, start + size - 1) + length) // 2
        canvas.box(tech.METAL1, centre - STRIPE // 2, pad_bottom, centre + STRIPE // 2, stub_top)
        canvas.via1(centre, bus_top[finger.gate])
        drawn.units.append((row_index, start, size, finger.letter, centre, origin))
