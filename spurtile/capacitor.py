"""Layout writer for cap_cmim arrays: plates in a grid, TopMetal2 and Metal4 buses, TopMetal1 spines."""

from spurtile import passive, tech
from spurtile.layout import Canvas, nm
from spurtile.mosarray import Bus, Drawn

ENCLOSURE = nm(tech.MIM_C)
PLATE_GAP = nm(tech.MIM_B)           # Metal5 to Metal5, also over Mn.f for plates past 10 um
CUT = nm(tech.TV1_A)
CUT_SPACE = 2 * nm(tech.TV1_B)
CUT_MARGIN = nm(tech.MIM_D) + nm(0.28)
TOP_ENCLOSURE = nm(tech.TV1_D)
STRAP = nm(tech.TM2_A)               # TopMetal1 straps and spines, wide enough for a TopVia2
TOP_BUS = nm(tech.TM2_A)
TOP_GAP = nm(tech.TM2_B)
LOW_BUS = nm(tech.BUS)
LOW_GAP = nm(tech.BUS_GAP)
SPINE_GAP = nm(tech.TM1_B)
CLEAR = nm(tech.MIM_E)
STACK = nm(tech.TV1_A) + 2 * nm(tech.TV1_D)


def column_pitch(array):
    # TopMetal1 straps of neighbouring plates must keep TM1.b between them
    return max(nm(array.width) + 2 * ENCLOSURE + PLATE_GAP, STRAP + SPINE_GAP)


def draw(layout, array, ring=False):
    """Draw the cap_cmim array into a new cell of `layout` and return the Drawn record.

    A plate's top (TopMetal1 over Vmim) rises to TopMetal2 buses above its row, and its bottom (Metal5)
    falls to Metal4 buses below it. A net with more than one bus, or with buses on both layers, is
    joined by a TopMetal1 spine at the right."""
    if array.kind != "cap_cmim":
        raise ValueError(f"{array.name}: the capacitor writer draws cap_cmim arrays, not {array.kind}")
    if ring:
        raise ValueError(f"{array.name}: a cap_cmim array has no devices in the substrate and takes no ring")
    canvas = Canvas(layout, array.name)
    drawn = Drawn(canvas, trunk_layer=tech.TOPMETAL1, trunk_width=STRAP)
    width, length = nm(array.width), nm(array.length)
    pitch_x = column_pitch(array)
    columns = len(array.pattern[0])
    plates = passive.instances(array)
    plate_right = (columns - 1) * pitch_x + width + 2 * ENCLOSURE

    cursor = 0
    for row_index, row in enumerate(array.pattern):
        terms = plates[row_index * columns:(row_index + 1) * columns]
        top_nets = list(dict.fromkeys(top for _, top, _, _ in terms))
        bottom_nets = list(dict.fromkeys(bottom for _, _, bottom, _ in terms))
        top_band = len(top_nets) * (TOP_BUS + TOP_GAP)
        plate_top = cursor - top_band
        plate_bottom = plate_top - length - 2 * ENCLOSURE
        bus_top = {net: cursor - TOP_GAP // 2 - k * (TOP_BUS + TOP_GAP) - TOP_BUS // 2
                   for k, net in enumerate(reversed(top_nets))}
        bus_bottom = {net: plate_bottom - LOW_GAP - k * (LOW_BUS + LOW_GAP) - LOW_BUS // 2
                      for k, net in enumerate(bottom_nets)}
        for net, y in bus_top.items():
            drawn.buses.append(Bus(net, y, row_index, "top"))
        for net, y in bus_bottom.items():
            drawn.buses.append(Bus(net, y, row_index, "bottom"))

        for column, (letter, (_, top, bottom, _)) in enumerate(zip(row, terms)):
            left = column * pitch_x
            centre = left + ENCLOSURE + width // 2
            mim = (left + ENCLOSURE, plate_bottom + ENCLOSURE, left + ENCLOSURE + width, plate_top - ENCLOSURE)
            cover = _plate(canvas, left, plate_bottom, width, length, mim)

            # top plate up to its bus
            y = bus_top[top]
            canvas.box(tech.TOPMETAL1, centre - STRAP // 2, cover[2], centre + STRAP // 2, y + STRAP // 2)
            _cut(canvas, tech.TOPVIA2, nm(tech.TV2_A), centre, y)

            # bottom plate down to its bus
            y = bus_bottom[bottom]
            canvas.box(tech.METAL5, centre - LOW_BUS // 2, y - LOW_BUS // 2, centre + LOW_BUS // 2, plate_bottom)
            _cut(canvas, tech.VIA4, nm(tech.VN_A), centre, y)
            drawn.units.append((row_index, column, 1, letter, centre, plate_bottom))
        cursor = min(bus_bottom.values()) - LOW_BUS // 2 - LOW_GAP

    # spines for nets with more than one bus or buses on both layers
    nets = list(dict.fromkeys(bus.net for bus in drawn.buses))
    spine_nets = [net for net in nets if sum(bus.net == net for bus in drawn.buses) > 1]
    last_strap = (columns - 1) * pitch_x + ENCLOSURE + width // 2 + STRAP // 2
    last_mim = plate_right - ENCLOSURE
    x = max(plate_right + CLEAR, last_strap + SPINE_GAP, last_mim + SPINE_GAP)
    for net in spine_nets:
        centre = x + STRAP // 2
        ys = [(bus.y, bus.side) for bus in drawn.buses if bus.net == net]
        low = min(y for y, _ in ys) - (STRAP // 2 if any(side == "top" for _, side in ys) else STACK // 2)
        high = max(y for y, _ in ys) + STRAP // 2
        canvas.box(tech.TOPMETAL1, x, low, x + STRAP, high)
        for y, side in ys:
            if side == "top":
                _cut(canvas, tech.TOPVIA2, nm(tech.TV2_A), centre, y)
            else:
                _stack_low(canvas, centre, y)
        drawn.trunks[net] = centre
        x += STRAP + SPINE_GAP
    right = x - SPINE_GAP if spine_nets else plate_right
    drawn.span = (0, right)

    for bus in drawn.buses:
        layer, half = (tech.TOPMETAL2, TOP_BUS // 2) if bus.side == "top" else (tech.METAL4, LOW_BUS // 2)
        canvas.box(layer, 0, bus.y - half, right, bus.y + half)

    for net in array.ports:
        bus = next((bus for bus in drawn.buses if bus.net == net), None)
        if bus is None:
            raise ValueError(f"{array.name}: port {net} has no bus")
        layer, half = (tech.TOPMETAL2, TOP_BUS // 2) if bus.side == "top" else (tech.METAL4, LOW_BUS // 2)
        canvas.label(layer, net, 0, bus.y - half, 2 * half, bus.y + half)

    canvas.merge()
    return drawn


def _plate(canvas, left, bottom, width, length, mim):
    """Metal5 bottom plate, MIM, the Vmim field and its TopMetal1 cover; returns the cover."""
    canvas.box(tech.METAL5, left, bottom, left + width + 2 * ENCLOSURE, bottom + length + 2 * ENCLOSURE)
    canvas.box(tech.MIM, *mim)

    # a side too short for the usual margin takes one centred line of cuts
    inner = []
    for low, high in ((mim[0], mim[2]), (mim[1], mim[3])):
        if high - low - 2 * CUT_MARGIN < CUT:
            middle = (low + high) // 2
            inner.append((middle - CUT // 2, middle + CUT // 2))
        else:
            inner.append((low + CUT_MARGIN, high - CUT_MARGIN))
    (x0, x1), (y0, y1) = inner
    canvas.cuts(tech.VMIM, CUT, CUT_SPACE, x0, y0, x1, y1)

    # the cover keeps TM1.a even over the narrowest plate
    cover = []
    for low, high in ((x0, x1), (y0, y1)):
        half = max(high - low + 2 * TOP_ENCLOSURE, nm(tech.TM1_A)) // 2
        middle = (low + high) // 2
        cover += [middle - half, middle + half]
    canvas.box(tech.TOPMETAL1, cover[0], cover[2], cover[1], cover[3])
    return cover


def _cut(canvas, layer, size, x, y):
    half = size // 2
    canvas.box(layer, x - half, y - half, x + half, y + half)


def _stack_low(canvas, x, y):
    """Metal4 bus up to a TopMetal1 spine: Via4, a Metal5 pad and a TopVia1."""
    _cut(canvas, tech.VIA4, nm(tech.VN_A), x, y)
    half = STACK // 2
    canvas.box(tech.METAL5, x - half, y - half, x + half, y + half)
    _cut(canvas, tech.TOPVIA1, nm(tech.TV1_A), x, y)
