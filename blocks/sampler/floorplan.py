"""Floorplan and routing of the sampler's top cell.

The NMOS arrays stand in a lower row and the PMOS arrays with the boost and delay plates in an upper
row, with a channel of Metal4 tracks between them that Metal3 risers reach. The hold capacitor stands
at the right, mirrored so that its lowest bus is the hold node, which reaches the switch beside it on
TopMetal2 without entering the channel. The boost plate's top reaches the boost well's trunk over
the upper row on TopMetal2. An outer p+ ring on VSS closes the block, and its lower-left corner is the
cell's origin."""

from spurtile import build, rings, tech
from spurtile.layout import Canvas, nm, snap
from spurtile.route import WIRE, Router, plan_channel, tap_x

GAP = nm(3.0)            # between neighbouring arrays
EDGE = nm(1.0)           # arrays to the outer ring
MARGIN = nm(1.0)         # rows to the first and last channel track
PITCH = WIRE + 2 * nm(tech.BUS_GAP)   # channel tracks twice the bus spacing apart, against coupling
STRAP = nm(1.0)          # Metal1 straps to the outer ring
SHIFT = PITCH // 2       # steps of the upper row against the lower one
SHIFTS = 12
LOWER = ["DELAYN", "LOGICN", "RPASS", "PULL", "WEAK", "STACK", "SWITCH"]
UPPER = ["CDELAY", "DELAYP", "LOGICP", "CBOTTOM", "BOOST", "CBOOST"]
# plates whose bottom nets face the channel stay upright; the others are mirrored
UPRIGHT = {"CBOOST"}
# nets that leave at the left edge on their tracks
PINS_LEFT = ["VIN", "CLK", "VDD"]
# nets that the channel does not carry: the hold node and the boost plate's top have routes of their own,
# and VSS is the rings
OWN_ROUTES = {"VHOLD", "TOP", "VSS"}
# the boosted gate takes a track of its own with an empty track either side, because every femtofarad
# on it is taken from the boost
ISOLATED = {"GATE"}


def taps(placed, block_nets):
    """(net, x) of every channel net of a placed array."""
    found = []
    for port, net in block_nets.items():
        if net in OWN_ROUTES:
            continue
        found.append((net, tap_x(placed, port)))
    return found


def draw(layout, block):
    """Draw the sampler top cell from its block description; returns the cell."""
    if not block.ring:
        raise ValueError(f"{block.name}: the floorplan closes the block in a p+ ring, but the block names no net for it")
    arrays = {instance.name: instance.cell for instance in block.instances}
    nets = {instance.name: instance.nets for instance in block.instances}
    missing = set(arrays) ^ set(LOWER + UPPER + ["CHOLD"])
    if missing:
        raise ValueError(f"{block.name}: the floorplan places {LOWER + UPPER + ['CHOLD']}, not {sorted(arrays)}")
    canvas = Canvas(layout, block.name)
    router = Router(canvas)
    drawn = {name: build.draw(layout, cell) for name, cell in arrays.items()}

    def width(name):
        return drawn[name].cell.bbox().width()

    def flipped(name):
        return getattr(arrays[name], "kind", None) == "cap_cmim" and name not in UPRIGHT

    # both rows end at the same x, beside the hold capacitor
    lower_width = sum(width(name) for name in LOWER) + GAP * (len(LOWER) - 1)
    upper_width = sum(width(name) for name in UPPER) + GAP * (len(UPPER) - 1)
    right = max(lower_width, upper_width)

    def row(names, bottom, start):
        placed, x = {}, start
        for name in names:
            placed[name] = Router.locate(name, drawn[name], x, bottom, nets[name], flipped(name), arrays[name])
            x += width(name) + GAP
        return placed

    lower = row(LOWER, 0, right - lower_width)

    # channel tracks from the taps' x alone; where risers would cross both ways, the upper row is moved
    # along by half a track pitch at a time, left and right in turn
    refusals = []
    for step in [0] + [sign * count for count in range(1, SHIFTS + 1) for sign in (-1, 1)]:
        upper = row(UPPER, 0, right - upper_width + step * SHIFT)
        left_edge = min(right - lower_width, right - upper_width + step * SHIFT)
        below, above = {}, {}
        for group, found in ((lower, below), (upper, above)):
            for name, where in group.items():
                for net, x in taps(where, nets[name]):
                    found.setdefault(net, []).append(x)
        try:
            tracks = plan_channel(below, above, {net: [left_edge] for net in PINS_LEFT}, ISOLATED)
            break
        except ValueError as error:
            refusals.append(str(error))
    else:
        raise ValueError(f"{block.name}: with the upper row moved by up to {SHIFTS} steps of {SHIFT / 1000:g} um "
                         f"either way, {refusals[0]}")
    right = max(right, max(where.box.right for where in upper.values()))
    channel_bottom = max(placed.box.top for placed in lower.values()) + MARGIN
    track_y, y = {}, channel_bottom + WIRE // 2
    for level, track in enumerate(tracks):
        isolated = bool(ISOLATED & set(track))
        if isolated and level:
            y += PITCH
        track_y.update((net, y) for net in track)
        y += PITCH + (PITCH if isolated and level < len(tracks) - 1 else 0)
    upper_bottom = y - PITCH + WIRE // 2 + MARGIN

    placed = {}
    for name, where in lower.items():
        placed[name] = router.place(name, drawn[name], where.box.left, 0, nets[name], where.flip, arrays[name])
    for name, where in upper.items():
        placed[name] = router.place(name, drawn[name], where.box.left, upper_bottom, nets[name], where.flip,
                                    arrays[name])

    # hold capacitor: its hold-node bus level with the middle of the switch's hold-node trunk
    switch = placed["SWITCH"]
    trunk_x, trunk_low, trunk_high = switch.trunk("VHOLD")
    hold_y = snap((trunk_low + trunk_high) / 2)
    probe = Router.locate("CHOLD", drawn["CHOLD"], 0, 0, nets["CHOLD"], True, arrays["CHOLD"])
    hold_bus = min(probe.y(bus.y) for bus in drawn["CHOLD"].buses if bus.net == "VHOLD")
    chold = router.place("CHOLD", drawn["CHOLD"], right + GAP, hold_y - hold_bus, nets["CHOLD"], True,
                         arrays["CHOLD"])
    placed["CHOLD"] = chold

    # channel: every tap to its track, and the pins out to the left edge
    taps_of = {}
    for name in LOWER + UPPER:
        for port, net in nets[name].items():
            if net in OWN_ROUTES:
                continue
            array = placed[name]
            if array.is_capacitor:
                x = router.drop(array, port, track_y[net])
            else:
                x = router.rise(array, port, track_y[net])
            taps_of.setdefault(net, []).append(x)
    for net in PINS_LEFT:
        taps_of[net].append(left_edge)
    for net, xs in taps_of.items():
        router.track(track_y[net], xs, net)

    # hold node: the switch's trunk up to TopMetal2 and across to the hold capacitor's bus
    router.stack(trunk_x, hold_y, tech.METAL3, tech.TOPMETAL2, "VHOLD")
    hold_left = chold.box.left + nm(tech.TM2_A)
    router.wire(tech.TOPMETAL2, (trunk_x, hold_y), (hold_left, hold_y), nm(tech.TM2_A), "VHOLD")

    # boost plate's top: the boost well's trunk up over the upper row to the plate's TopMetal2 bus
    boost, cboost = placed["BOOST"], placed["CBOOST"]
    top_y = cboost.bus("TOP")
    top_x = router.rise(boost, "TOP", top_y)
    router.stack(top_x, top_y, tech.METAL3, tech.TOPMETAL2, "TOP")
    router.wire(tech.TOPMETAL2, (top_x, top_y), (cboost.box.left + nm(tech.TM2_A), top_y), nm(tech.TM2_A), "TOP")

    # outer ring, with the VSS rings of the lower row and the plates' VSS buses strapped to it
    content = canvas.bbox()
    outer = rings.draw(canvas, "psub", block.ring, (content.left, content.bottom, content.right, content.top), EDGE)
    outer_left, outer_bottom, outer_right, outer_top = outer.centre
    for name in LOWER:
        array = placed[name]
        left, bottom, right_side, _ = array.ring
        x = (left + right_side) // 2
        router.wire(tech.METAL1, (x, outer_bottom), (x, bottom), STRAP, block.ring)
    for name in ("CDELAY", "CBOTTOM", "CHOLD"):
        array = placed[name]
        bus = max((bus for bus in array.drawn.buses if bus.net == "VSS"), key=lambda bus: array.y(bus.y))
        y = array.y(bus.y)
        xs = [centre + array.dx for row, _, _, _, centre, _ in array.drawn.units if row == bus.row]
        for x in xs:
            router.stack(x, y, tech.METAL1, tech.METAL4, block.ring)
            router.wire(tech.METAL1, (x, y), (x, outer_top), STRAP, block.ring)

    # labels: ports, then the nets that the stress bench probes
    for net in PINS_LEFT:
        router.label(tech.METAL4, net, left_edge, track_y[net])
    router.label(tech.TOPMETAL2, "VHOLD", (trunk_x + hold_left) // 2, hold_y, nm(tech.TM2_A))
    router.label(tech.TOPMETAL2, "TOP", (top_x + cboost.box.left) // 2, top_y, nm(tech.TM2_A))
    for net, xs in taps_of.items():
        if net not in PINS_LEFT:
            router.label(tech.METAL4, net, xs[0], track_y[net])

    # clashes, cuts too close or labels joined refuse the floorplan before any file is written
    return router.finish(block.name)
