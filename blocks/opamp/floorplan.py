"""Floorplan and routing of the op-amp's top cell.

The bias mirror runs along the bottom. Above it, across a routing channel, stand the input pair, the
mirror load, M6, Rc and Cc from left to right. Metal3 runs vertically and Metal4 horizontally between
the arrays' own Metal2 buses and Metal3 trunks, and Rc reaches Cc's top plate on TopMetal2. An outer p+
ring on VSS closes the block, and its lower-left corner is the cell's origin."""

import klayout.db as db

from spurtile import build, rings, tech
from spurtile.layout import Canvas, nm
from spurtile.route import WIRE, Router

GAP = nm(3.0)            # between neighbouring arrays
CHANNEL = nm(4.0)        # between the bias row and the arrays above it
EDGE = nm(1.0)           # arrays to the outer ring
STACKS = 3               # VDD stacks on each n-well ring
STRAP = nm(1.0)          # Metal1 straps between VSS rings


def draw(layout, block):
    """Draw the op-amp top cell from its block description; returns the cell."""
    arrays = {instance.name: instance.cell for instance in block.instances}
    canvas = Canvas(layout, block.name)
    router = Router(canvas)
    drawn = {name: build.draw(layout, cell) for name, cell in arrays.items()}

    # bias row, then the upper row from the left
    bias = router.place("BIAS", drawn["BIAS"], 0, 0)
    row = bias.box.top + CHANNEL
    pair = router.place("PAIR", drawn["PAIR"], 0, row)
    load = router.place("LOAD", drawn["LOAD"], pair.box.right + GAP, row)
    m6 = router.place("M6", drawn["M6"], load.box.right + GAP, row)
    rc_box = drawn["RC"].cell.bbox()
    rc_left = m6.box.right + GAP
    cc_left = rc_left + rc_box.width() + GAP

    # Cc's lowest top-plate bus and Rc's NC bus share one height, so TopMetal2 runs straight
    cc = router.place("CC", drawn["CC"], cc_left, row)
    nc_y = cc.bus("NC", last=True)
    nc_in_rc = next(bus.y for bus in drawn["RC"].buses if bus.net == "NC")
    rc = router.place("RC", drawn["RC"], rc_left, nc_y - nc_in_rc + rc_box.bottom)

    # tracks
    channel = bias.box.top + CHANNEL // 2
    n1_track = max(pair.trunk("N1")[1], load.trunk("N1")[1]) + WIRE
    n2_track = n1_track + nm(3.0)
    _, n2_low, n2_high = pair.trunk("N2")
    if not n2_low < n2_track < n2_high:
        raise ValueError(f"N2 track at {n2_track} misses the pair's N2 trunk ({n2_low} to {n2_high})")

    # TAIL: the pair's trunk straight down to the bias row
    tail_x, tail_low, _ = pair.trunk("TAIL")
    router.wire(tech.METAL3, (tail_x, tail_low), (tail_x, bias.bus("TAIL")))
    router.stack(tail_x, bias.bus("TAIL"), tech.METAL2, tech.METAL3)

    # N1 from the pair's trunk to the load's
    n1_pair, n1_load = pair.trunk("N1")[0], load.trunk("N1")[0]
    router.wire(tech.METAL4, (n1_pair, n1_track), (n1_load, n1_track))
    router.stack(n1_pair, n1_track, tech.METAL3, tech.METAL4)
    router.stack(n1_load, n1_track, tech.METAL3, tech.METAL4)

    # N2 from the pair's trunk to drops on the load, M6 and Rc
    n2_pair = pair.trunk("N2")[0]
    drops = [(load, load.x(load.drawn.span[0] + nm(2.0)), load.bus("N2")),
             (m6, m6.x(m6.drawn.span[0] + nm(4.0)), m6.bus("N2")),
             (rc, rc.x(rc.drawn.span[0] + nm(1.0)), rc.bus("N2"))]
    router.wire(tech.METAL4, (n2_pair, n2_track), (drops[-1][1], n2_track))
    router.stack(n2_pair, n2_track, tech.METAL3, tech.METAL4)
    for _, x, y in drops:
        router.wire(tech.METAL3, (x, n2_track), (x, y))
        router.stack(x, y, tech.METAL2, tech.METAL3)
        router.stack(x, n2_track, tech.METAL3, tech.METAL4)

    # NC from Rc's bus up to Cc's top plates
    nc_x = rc.x(rc.drawn.span[0] + nm(4.2))
    router.stack(nc_x, nc_y, tech.METAL2, tech.TOPMETAL2)
    router.wire(tech.TOPMETAL2, (nc_x, nc_y), (cc.box.left + nm(tech.TM2_A), nc_y), nm(tech.TM2_A))

    # OUT: M6's drain down through the bias row's sink bus to the pin, and across to Cc's bottom plates
    out_x = m6.x(m6.drawn.span[0] + nm(2.0))
    router.wire(tech.METAL3, (out_x, m6.bus("OUT")), (out_x, bias.bus("OUT")))
    router.stack(out_x, m6.bus("OUT"), tech.METAL2, tech.METAL3)
    router.stack(out_x, bias.bus("OUT"), tech.METAL2, tech.METAL3)
    cc_out_x = cc.box.left + nm(1.0)
    cc_out_y = cc.bus("OUT", last=True)
    router.wire(tech.METAL4, (out_x, channel), (cc_out_x, channel))
    router.wire(tech.METAL3, (cc_out_x, channel), (cc_out_x, cc_out_y))
    router.stack(out_x, channel, tech.METAL3, tech.METAL4)
    router.stack(cc_out_x, channel, tech.METAL3, tech.METAL4)
    router.stack(cc_out_x, cc_out_y, tech.METAL3, tech.METAL4)

    # IBIAS from the bias row's gate bus down to the pin
    ibias_x = bias.x(bias.drawn.span[0] + nm(2.0))
    router.stack(ibias_x, bias.bus("IBIAS", side="top"), tech.METAL2, tech.METAL3)

    # VDD: stacks on the top of each n-well ring up to one Metal4 track
    vdd_track = max(load.box.top, m6.box.top) + nm(2.0)
    for array in (load, m6):
        left, _, right, top = array.ring
        for step in range(STACKS):
            x = left + (right - left) * (2 * step + 1) // (2 * STACKS)
            router.stack(x, top, tech.METAL1, tech.METAL4)
            router.wire(tech.METAL4, (x, top), (x, vdd_track))
    router.wire(tech.METAL4, (load.ring[0], vdd_track), (m6.ring[2], vdd_track))

    # outer ring, with the VSS rings strapped to it and to each other on Metal1
    content = canvas.bbox()
    top_edge = max(content.top, vdd_track + WIRE)
    outer = rings.draw(canvas, "psub", "VSS", (content.left, content.bottom, content.right, top_edge), EDGE)
    outer_left, outer_bottom = outer.centre[:2]
    bias_left, bias_bottom, _, bias_top = bias.ring
    for x in (bias_left + nm(20.0), (bias_left + bias.ring[2]) // 2, bias.ring[2] - nm(20.0)):
        router.wire(tech.METAL1, (x, outer_bottom), (x, bias_bottom), STRAP)
    pair_left, pair_bottom, _, pair_top = pair.ring
    middle = (pair_bottom + pair_top) // 2
    router.wire(tech.METAL1, (pair_left, middle), (outer_left, middle), STRAP)
    router.wire(tech.METAL1, (pair_left + nm(5.0), pair_bottom), (pair_left + nm(5.0), bias_top), STRAP)
    rc_middle = (rc.ring[0] + rc.ring[2]) // 2
    router.wire(tech.METAL1, (rc_middle, rc.ring[1]), (rc_middle, bias_top), STRAP)

    # INP and INN: the pair's trunks up to the top edge
    pins_top = outer.outer[3]
    for net in ("INN", "INP"):
        x, _, high = pair.trunk(net)
        router.wire(tech.METAL3, (x, high), (x, pins_top - WIRE // 2))
        router.label(tech.METAL3, net, x, pins_top - WIRE // 2)
    pins_bottom = outer.outer[1] + WIRE // 2
    router.wire(tech.METAL3, (out_x, bias.bus("OUT")), (out_x, pins_bottom))
    router.wire(tech.METAL3, (ibias_x, bias.bus("IBIAS", side="top")), (ibias_x, pins_bottom))

    # labels: ports, then the nets that benches probe
    router.label(tech.METAL3, "OUT", out_x, pins_bottom)
    router.label(tech.METAL3, "IBIAS", ibias_x, pins_bottom)
    router.label(tech.METAL4, "VDD", (load.ring[0] + m6.ring[2]) // 2, vdd_track)
    router.label(tech.METAL4, "N1", (n1_pair + n1_load) // 2, n1_track)
    router.label(tech.METAL4, "N2", (n2_pair + drops[0][1]) // 2, n2_track)
    router.label(tech.METAL3, "TAIL", tail_x, (tail_low + bias.bus("TAIL")) // 2)
    router.label(tech.TOPMETAL2, "NC", (nc_x + cc.box.left) // 2, nc_y, nm(tech.TM2_A))

    # the outer ring's lower-left corner becomes the origin
    canvas.merge()
    corner = canvas.bbox().p1
    canvas.cell.transform(db.Trans(-corner.x, -corner.y))
    layout.update()
    return canvas.cell
