"""Layout writer for rppd arrays: segments side by side, Metal2 buses, Metal3 trunks and a p+ ring."""

from spurtile import passive, tech
from spurtile.layout import Canvas, nm
from spurtile.mosarray import BUS, BUS_GAP, STRIPE, VIA_REACH, Bus, Drawn, close
from spurtile.pattern import DUMMY

HEAD = nm(tech.RPPD_C + tech.CNT_A + tech.CNT_D)
IMPLANT = nm(tech.RPPD_B)
SALBLOCK = nm(tech.SAL_C)
EXTBLOCK = nm(max(tech.RPPD_D, tech.SAL_C))
# SalBlock of neighbouring segments must merge (Sal.b), so the gap stays within twice its extension
GAP = 2 * SALBLOCK
PAD_MARGIN = nm(0.02)


def segment_x(array, index):
    return index * (nm(array.width) + GAP)


def ends(array):
    """(top net, bottom net) of every segment in reading order.

    The segments of one resistor alternate in direction, so neighbours in its string meet on the same
    side and the string folds like a serpentine."""
    placed = []
    count = {}
    for letter, (_, first, second, _) in zip(array.letters(), passive.instances(array)):
        count[letter] = count.get(letter, 0) + 1
        upright = letter == DUMMY or count[letter] % 2
        placed.append((first, second) if upright else (second, first))
    return placed


def draw(layout, array, ring=True):
    """Draw the rppd array into a new cell of `layout` and return the Drawn record."""
    if array.kind != "rppd":
        raise ValueError(f"{array.name}: the resistor writer draws rppd arrays, not {array.kind}")
    canvas = Canvas(layout, array.name)
    drawn = Drawn(canvas)
    width, length = nm(array.width), nm(array.length)
    columns = len(array.pattern[0])
    placed = ends(array)
    right_edge = segment_x(array, columns - 1) + width
    pitch = BUS + BUS_GAP

    # rows from the top down, each with its top-head buses above and bottom-head buses below
    cursor = 0
    bodies = []
    for row_index, row in enumerate(array.pattern):
        ends_of_row = placed[row_index * columns:(row_index + 1) * columns]
        top_nets = list(dict.fromkeys(top for top, _ in ends_of_row))
        bottom_nets = list(dict.fromkeys(bottom for _, bottom in ends_of_row))
        top_height = length + HEAD + BUS_GAP + len(top_nets) * pitch
        origin = cursor - top_height
        bus_top = {net: origin + length + HEAD + BUS_GAP + k * pitch + BUS // 2 for k, net in enumerate(top_nets)}
        bus_bottom = {net: origin - HEAD - BUS_GAP - k * pitch - BUS // 2 for k, net in enumerate(bottom_nets)}
        for net, y in bus_top.items():
            drawn.buses.append(Bus(net, y, row_index, "top"))
        for net, y in bus_bottom.items():
            drawn.buses.append(Bus(net, y, row_index, "bottom"))

        for column, (letter, (top, bottom)) in enumerate(zip(row, ends_of_row)):
            x = segment_x(array, column)
            _segment(canvas, x, origin, width, length)
            centre = x + width // 2
            top_head = origin + length + HEAD // 2
            bottom_head = origin - HEAD // 2
            canvas.box(tech.METAL1, centre - STRIPE // 2, top_head, centre + STRIPE // 2,
                       bus_top[top] + VIA_REACH)
            canvas.via1(centre, bus_top[top])
            canvas.box(tech.METAL1, centre - STRIPE // 2, bus_bottom[bottom] - VIA_REACH, centre + STRIPE // 2,
                       bottom_head)
            canvas.via1(centre, bus_bottom[bottom])
            drawn.units.append((row_index, column, 1, letter, centre, origin))

        # rows are held to the ring's tie reach as MOS rows are, which keeps every body near its tie
        drawn.activ.append((0, origin - HEAD, right_edge, origin + length + HEAD))
        bodies.append((origin, origin + length))
        cursor = min(bus_bottom.values()) - BUS // 2 - BUS_GAP

    # implant and blocking layers over every row as one piece each
    bottom_edge = cursor + BUS_GAP
    for body_bottom, body_top in bodies:
        canvas.box(tech.SALBLOCK, -SALBLOCK, body_bottom, right_edge + SALBLOCK, body_top)
        canvas.box(tech.PSD, -IMPLANT, body_bottom - HEAD - IMPLANT, right_edge + IMPLANT, body_top + HEAD + IMPLANT)
        canvas.box(tech.EXTBLOCK, -EXTBLOCK, body_bottom - HEAD - IMPLANT, right_edge + EXTBLOCK,
                   body_top + HEAD + IMPLANT)

    return close(drawn, array, right_edge, bottom_edge, "psub" if ring else None, array.body)


def _segment(canvas, x, origin, width, length):
    """One rppd segment: body from `origin` up, a contacted GatPoly head at each end."""
    canvas.box(tech.POLYRES, x, origin, x + width, origin + length)
    for bottom in (origin - HEAD, origin + length):
        canvas.box(tech.GATPOLY, x, bottom, x + width, bottom + HEAD)
        near = bottom + HEAD - nm(tech.RPPD_C) - nm(tech.CNT_A) if bottom < origin else bottom + nm(tech.RPPD_C)
        canvas.cuts(tech.CONT, nm(tech.CNT_A), nm(tech.CNT_B1), x + nm(tech.CNT_D), near,
                    x + width - nm(tech.CNT_D), near + nm(tech.CNT_A))
        canvas.box(tech.METAL1, x + PAD_MARGIN, near - nm(tech.CNT_D), x + width - PAD_MARGIN,
                   near + nm(tech.CNT_A) + nm(tech.CNT_D))
