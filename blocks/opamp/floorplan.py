"""Floorplan and routing of the op-amp's top cell.

The bias mirror runs along the bottom. Above it, across a routing channel, stand the input pair, the
mirror load, M6, Rc and Cc from left to right. Metal3 runs vertically and Metal4 horizontally between
the arrays' own Metal2 buses and Metal3 trunks, and Rc reaches Cc's top plate on TopMetal2. An outer p+
ring on VSS closes the block, and its lower-left corner is the cell's origin."""

from spurtile import build, rings, tech
from spurtile.layout import Canvas, nm
from spurtile.route import SPACE, WIRE, Router

GAP = nm(3.0)            # between neighbouring arrays
CHANNEL = nm(4.0)        # between the bias row and the arrays above it
EDGE = nm(1.0)           # arrays to the outer ring
STACKS = 3               # VDD stacks on each n-well ring
STRAP = nm(1.0)          # Metal1 straps between VSS rings


def channel_order(pair, m6, bias, cc_out_x):
    """(lower, upper) of the OUT and TAIL tracks in the channel, OUT below where that is clear."""
    above = {"TAIL": [pair.riser("TAIL")[0]], "OUT": [m6.riser("OUT")[0], cc_out_x]}
    below = {"TAIL": [bias.riser("TAIL")[0]], "OUT": [bias.riser("OUT")[0]]}
    clear = WIRE + SPACE[tech.METAL3]
    for lower, upper in (("OUT", "TAIL"), ("TAIL", "OUT")):
        if all(abs(x - other) >= clear for x in above[lower] for other in below[upper]):
            return lower, upper
    raise ValueError(f"the upper row's OUT and TAIL risers both land on the bias row's TAIL and OUT risers "
                     f"(x {above['OUT']} and {above['TAIL']} against {below['TAIL']} and {below['OUT']} nm), "
                     f"so neither order of the channel tracks is clear")


def draw(layout, block):
    """Draw the op-amp top cell from its block description; returns the cell."""
    if not block.ring:
        raise ValueError(f"{block.name}: the floorplan closes the block in a p+ ring, but the block names no net for it")
    arrays = {instance.name: instance.cell for instance in block.instances}
    nets = {instance.name: instance.nets for instance in block.instances}
    canvas = Canvas(layout, block.name)
    router = Router(canvas)
    drawn = {name: build.draw(layout, cell) for name, cell in arrays.items()}

    # bias row, then the upper row from the left
    bias = router.place("BIAS", drawn["BIAS"], 0, 0, nets["BIAS"])
    row = bias.box.top + CHANNEL
    pair = router.place("PAIR", drawn["PAIR"], 0, row, nets["PAIR"])
    load = router.place("LOAD", drawn["LOAD"], pair.box.right + GAP, row, nets["LOAD"])
    m6 = router.place("M6", drawn["M6"], load.box.right + GAP, row, nets["M6"])
    rc = router.place("RC", drawn["RC"], m6.box.right + GAP, row, nets["RC"])
    cc = router.place("CC", drawn["CC"], rc.box.right + GAP, row, nets["CC"])

    # tracks: OUT and TAIL cross the channel, and the upper row's risers of the lower track pass the upper
    # track's level, so the order is the one in which they miss the bias row's risers of the upper track
    cc_out_x = cc.box.left + nm(1.0)
    lower, upper = channel_order(pair, m6, bias, cc_out_x)
    tracks = {lower: bias.box.top + CHANNEL // 3, upper: bias.box.top + 2 * CHANNEL // 3}
    out_track, tail_track = tracks["OUT"], tracks["TAIL"]
    n1_track = max(pair.riser("N1")[1], load.riser("N1")[1]) + WIRE
    n2_track = n1_track + nm(3.0)

    # TAIL: the pair and the bias row meet on a channel track
    tail_taps = [router.rise(pair, "TAIL", tail_track), router.rise(bias, "TAIL", tail_track)]
    router.track(tail_track, tail_taps, "TAIL")

    # N1 from the pair's trunk to the load's
    n1_taps = [router.rise(pair, "N1", n1_track), router.rise(load, "N1", n1_track)]
    router.track(n1_track, n1_taps, "N1")

    # N2 from the pair to risers on the load, M6 and Rc
    n2_taps = [router.rise(array, "N2", n2_track) for array in (pair, load, m6, rc)]
    router.track(n2_track, n2_taps, "N2")

    # NC from Rc up to Cc's lowest top-plate bus on TopMetal2
    nc_y = cc.bus("NC", last=True)
    nc_x = router.rise(rc, "NC", nc_y)
    router.stack(nc_x, nc_y, tech.METAL3, tech.TOPMETAL2, "NC")
    router.wire(tech.TOPMETAL2, (nc_x, nc_y), (cc.box.left + nm(tech.TM2_A), nc_y), nm(tech.TM2_A), "NC")

    # OUT: M6, Cc's bottom plates and the bias row's sink meet on a channel track, and the sink's riser runs
    # on down to the pin, so that no riser of the upper row crosses the bias row
    out_x = router.rise(m6, "OUT", out_track)
    cc_out_y = cc.bus("OUT", last=True)
    router.wire(tech.METAL3, (cc_out_x, out_track), (cc_out_x, cc_out_y), net="OUT")
    router.stack(cc_out_x, cc_out_y, tech.METAL3, tech.METAL4, "OUT")
    sink_x = router.rise(bias, "OUT", out_track)
    router.track(out_track, [out_x, cc_out_x, sink_x], "OUT")

    # VDD: stacks on the top of each n-well ring up to one Metal5 track, above every signal track
    for array in (load, m6):
        if any(abs(track - array.ring[3]) < nm(1.0) for track in (n1_track, n2_track)):
            raise ValueError(f"{array.name}: the N1 or N2 track runs into its VDD stacks")
    vdd_track = max(load.box.top, m6.box.top) + nm(2.0)
    for array in (load, m6):
        left, _, right, top = array.ring
        for step in range(STACKS):
            x = left + (right - left) * (2 * step + 1) // (2 * STACKS)
            router.stack(x, top, tech.METAL1, tech.METAL5, "VDD")
            router.wire(tech.METAL5, (x, top), (x, vdd_track), net="VDD")
    router.wire(tech.METAL5, (load.ring[0], vdd_track), (m6.ring[2], vdd_track), net="VDD")

    # outer ring, with the VSS rings strapped to it and to each other on Metal1
    content = canvas.bbox()
    top_edge = max(content.top, vdd_track + WIRE)
    outer = rings.draw(canvas, "psub", block.ring, (content.left, content.bottom, content.right, top_edge), EDGE)
    outer_left, outer_bottom = outer.centre[:2]
    bias_left, bias_bottom, _, bias_top = bias.ring
    for x in (bias_left + (bias.ring[2] - bias_left) * step // 6 for step in (1, 3, 5)):
        router.wire(tech.METAL1, (x, outer_bottom), (x, bias_bottom), STRAP, block.ring)
    pair_left, pair_bottom, _, pair_top = pair.ring
    middle = (pair_bottom + pair_top) // 2
    router.wire(tech.METAL1, (pair_left, middle), (outer_left, middle), STRAP, block.ring)
    router.wire(tech.METAL1, (pair_left + nm(5.0), pair_bottom), (pair_left + nm(5.0), bias_top), STRAP, block.ring)
    # Rc's ring goes down to the bias ring where that lies below it, and up to the outer ring otherwise
    rc_middle = (rc.ring[0] + rc.ring[2]) // 2
    if bias.ring[0] + STRAP <= rc_middle <= bias.ring[2] - STRAP:
        router.wire(tech.METAL1, (rc_middle, rc.ring[1]), (rc_middle, bias_top), STRAP, block.ring)
    else:
        router.wire(tech.METAL1, (rc_middle, rc.ring[3]), (rc_middle, outer.centre[3]), STRAP, block.ring)

    # INP and INN: the pair's trunks up to the top edge
    pins_top = outer.outer[3]
    for net in ("INN", "INP"):
        x = router.rise(pair, net, pins_top - WIRE // 2)
        router.label(tech.METAL3, net, x, pins_top - WIRE // 2)
    pins_bottom = outer.outer[1] + WIRE // 2
    router.rise(bias, "OUT", pins_bottom)
    ibias_x = router.rise(bias, "IBIAS", pins_bottom)

    # labels: ports, then the nets that benches probe
    router.label(tech.METAL3, "OUT", sink_x, pins_bottom)
    router.label(tech.METAL3, "IBIAS", ibias_x, pins_bottom)
    router.label(tech.METAL5, "VDD", (load.ring[0] + m6.ring[2]) // 2, vdd_track)
    router.label(tech.METAL4, "N1", sum(n1_taps) // 2, n1_track)
    router.label(tech.METAL4, "N2", (n2_taps[0] + n2_taps[1]) // 2, n2_track)
    router.label(tech.METAL4, "TAIL", sum(tail_taps) // 2, tail_track)
    router.label(tech.TOPMETAL2, "NC", (nc_x + cc.box.left) // 2, nc_y, nm(tech.TM2_A))

    # two nets too close on one metal, cuts too close on one cut layer, or nets joined anywhere refuse the
    # sizing before any file is written; the outer ring's lower-left corner becomes the origin
    return router.finish(block.name)


BAND = nm(1.2)           # pitch of the tracks between the pair's row and the PMOS row
COMPACT_GAP = nm(1.0)    # between neighbouring arrays of the compact floorplan
COMPACT_EDGE = nm(0.6)   # its arrays to the outer ring, the rings' own gap to what they guard
RC_ROWS = ("pair", "top")
TRACKS = ("band", "over")


def draw_compact(layout, block):
    """Draw the compact op-amp: the bias array along the bottom, the pair above it, the load and M6 over
    the pair, Rc in the pair's row or at the end of the PMOS row, and Cc at the right of both rows.

    The block's options say where Rc stands and where the horizontal tracks run: in a channel under the
    pair's row and a band over it ("band"), or on Metal4 across the bias array and the PMOS row
    themselves, with the rows a gap apart and VDD on the taller n-well ring's top ("over")."""
    if not block.ring:
        raise ValueError(f"{block.name}: the floorplan closes the block in a p+ ring, but the block names no net for it")
    rc_row = block.options.get("rc_row", "pair")
    if rc_row not in RC_ROWS:
        raise ValueError(f"{block.name}: Rc stands in the pair's row or the top row, not {rc_row!r}")
    tracks_over = block.options.get("tracks", "band")
    if tracks_over not in TRACKS:
        raise ValueError(f"{block.name}: the tracks run in a band or over the arrays, not {tracks_over!r}")
    tracks_over = tracks_over == "over"
    arrays = {instance.name: instance.cell for instance in block.instances}
    nets = {instance.name: instance.nets for instance in block.instances}
    canvas = Canvas(layout, block.name)
    router = Router(canvas)
    drawn = {name: build.draw(layout, cell) for name, cell in arrays.items()}

    # bias row, the pair's row, the PMOS row over the pair and Cc at the right of both
    bias = router.place("BIAS", drawn["BIAS"], 0, 0, nets["BIAS"])
    row = bias.box.top + (COMPACT_GAP if tracks_over else CHANNEL)
    pair = router.place("PAIR", drawn["PAIR"], 0, row, nets["PAIR"])
    band = pair.box.top
    if rc_row == "pair":
        rc = router.place("RC", drawn["RC"], pair.box.right + COMPACT_GAP, row, nets["RC"])
        band = max(band, rc.box.top)
    upper = band + COMPACT_GAP if tracks_over else band + 4 * BAND
    n1_track, n2_track, out_upper = ((upper if tracks_over else band) + BAND * step for step in (1, 2, 3))
    load = router.place("LOAD", drawn["LOAD"], 0, upper, nets["LOAD"])
    m6 = router.place("M6", drawn["M6"], load.box.right + COMPACT_GAP, upper, nets["M6"])
    if rc_row == "top":
        rc = router.place("RC", drawn["RC"], m6.box.right + COMPACT_GAP, upper, nets["RC"])
    cc = router.place("CC", drawn["CC"], max(rc.box.right, m6.box.right, pair.box.right) + COMPACT_GAP, row,
                      nets["CC"])

    # TAIL and OUT cross the channel, where only Cc's OUT line falls into it from above, or run across the
    # bias array at the height of its own top buses
    cc_out_x = cc.box.left + nm(1.0)
    if tracks_over:
        out_track, tail_track = bias.riser("OUT")[2], bias.riser("TAIL")[2]
    else:
        above = {"TAIL": [pair.riser("TAIL")[0]], "OUT": [cc_out_x]}
        below = {"TAIL": [bias.riser("TAIL")[0]], "OUT": [bias.riser("OUT")[0]]}
        clear = WIRE + SPACE[tech.METAL3]
        for lower, higher in (("OUT", "TAIL"), ("TAIL", "OUT")):
            if all(abs(x - other) >= clear for x in above[lower] for other in below[higher]):
                break
        else:
            raise ValueError(f"{block.name}: the pair's TAIL riser and Cc's OUT line land on the bias row's "
                             f"OUT and TAIL risers, so neither order of the channel tracks is clear")
        tracks = {lower: bias.box.top + CHANNEL // 3, higher: bias.box.top + 2 * CHANNEL // 3}
        out_track, tail_track = tracks["OUT"], tracks["TAIL"]

    # TAIL
    tail_taps = [router.rise(pair, "TAIL", tail_track), router.rise(bias, "TAIL", tail_track)]
    router.track(tail_track, tail_taps, "TAIL")

    # N1 and N2 in the band between the pair's row and the PMOS row
    n1_taps = [router.rise(pair, "N1", n1_track), router.rise(load, "N1", n1_track)]
    router.track(n1_track, n1_taps, "N1")
    n2_taps = [router.rise(array, "N2", n2_track) for array in (pair, load, m6, rc)]
    router.track(n2_track, n2_taps, "N2")

    # NC from Rc's bus straight up to TopMetal2, which passes over M6 where it stands above Rc, and on to
    # Cc's lowest top-plate bus
    _, nc_low, _ = rc.riser("NC")
    nc_x = router.rise(rc, "NC", nc_low)
    router.stack(nc_x, nc_low, tech.METAL3, tech.TOPMETAL2, "NC")
    nc_y = cc.bus("NC", last=True)
    router.wire(tech.TOPMETAL2, (nc_x, nc_low), (nc_x, nc_y), nm(tech.TM2_A), "NC")
    router.wire(tech.TOPMETAL2, (nc_x, nc_y), (cc.box.left + nm(tech.TM2_A), nc_y), nm(tech.TM2_A), "NC")

    # OUT: M6 to a band track, down Cc's left edge past its bottom-plate bus to the channel, and on to
    # the bias row's sink and the pin
    out_x = router.rise(m6, "OUT", out_upper)
    router.track(out_upper, [out_x, cc_out_x], "OUT")
    cc_out_y = cc.bus("OUT", last=True)
    router.wire(tech.METAL3, (cc_out_x, out_track), (cc_out_x, out_upper), net="OUT")
    router.stack(cc_out_x, cc_out_y, tech.METAL3, tech.METAL4, "OUT")
    sink_x = router.rise(bias, "OUT", out_track)
    router.track(out_track, [cc_out_x, sink_x], "OUT")

    # VDD stacks up to one Metal5 track over the PMOS row
    vdd_track = max(load.ring[3], m6.ring[3]) if tracks_over else max(load.box.top, m6.box.top) + nm(2.0)
    for array in (load, m6):
        left, _, right, top = array.ring
        for step in range(STACKS):
            x = left + (right - left) * (2 * step + 1) // (2 * STACKS)
            router.stack(x, top, tech.METAL1, tech.METAL5, "VDD")
            if top != vdd_track:
                router.wire(tech.METAL5, (x, top), (x, vdd_track), net="VDD")
    router.wire(tech.METAL5, (load.ring[0], vdd_track), (m6.ring[2], vdd_track), net="VDD")

    # outer ring, with the VSS rings strapped to it and to each other on Metal1
    content = canvas.bbox()
    top_edge = max(content.top, vdd_track + WIRE)
    outer = rings.draw(canvas, "psub", block.ring, (content.left, content.bottom, content.right, top_edge), COMPACT_EDGE)
    outer_left, outer_bottom = outer.centre[:2]
    bias_left, bias_bottom, bias_right, bias_top = bias.ring
    for x in (bias_left + (bias_right - bias_left) * step // 6 for step in (1, 3, 5)):
        router.wire(tech.METAL1, (x, outer_bottom), (x, bias_bottom), STRAP, block.ring)
    pair_left, pair_bottom, pair_right, pair_top = pair.ring
    middle = (pair_bottom + pair_top) // 2
    router.wire(tech.METAL1, (pair_left, middle), (outer_left, middle), STRAP, block.ring)
    router.wire(tech.METAL1, (pair_left + nm(5.0), pair_bottom), (pair_left + nm(5.0), bias_top), STRAP, block.ring)
    # Rc's ring to the pair's ring beside it, or up to the outer ring from the top row
    if rc_row == "pair":
        rc_middle = (rc.ring[1] + rc.ring[3]) // 2
        router.wire(tech.METAL1, (pair_right, rc_middle), (rc.ring[0], rc_middle), STRAP, block.ring)
    else:
        rc_middle = (rc.ring[0] + rc.ring[2]) // 2
        router.wire(tech.METAL1, (rc_middle, rc.ring[3]), (rc_middle, outer.centre[3]), STRAP, block.ring)

    # INP and INN out to the left edge on Metal4 at their gate buses, IBIAS and OUT down to the bottom edge
    pins_left = outer.outer[0] + WIRE // 2
    for net in ("INN", "INP"):
        y = pair.bus(net)
        x = router.rise(pair, net, y)
        router.stack(x, y, tech.METAL3, tech.METAL4, net)
        router.wire(tech.METAL4, (pins_left, y), (x, y), net=net)
        router.label(tech.METAL4, net, pins_left, y)
    pins_bottom = outer.outer[1] + WIRE // 2
    router.rise(bias, "OUT", pins_bottom)
    ibias_x = router.rise(bias, "IBIAS", pins_bottom)

    # labels: ports, then the nets that benches probe
    router.label(tech.METAL3, "OUT", sink_x, pins_bottom)
    router.label(tech.METAL3, "IBIAS", ibias_x, pins_bottom)
    router.label(tech.METAL5, "VDD", (load.ring[0] + m6.ring[2]) // 2, vdd_track)
    router.label(tech.METAL4, "N1", sum(n1_taps) // 2, n1_track)
    router.label(tech.METAL4, "N2", (n2_taps[0] + n2_taps[1]) // 2, n2_track)
    router.label(tech.METAL4, "TAIL", sum(tail_taps) // 2, tail_track)
    router.label(tech.TOPMETAL2, "NC", (nc_x + cc.box.left) // 2, nc_y, nm(tech.TM2_A))
    return router.finish(block.name)
