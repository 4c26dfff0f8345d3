"""Explicit routing in a block's top cell: straight wires, via stacks and placed arrays."""

from dataclasses import dataclass

import klayout.db as db

from spurtile import tech
from spurtile.connectivity import Nets
from spurtile.layout import nm, snap

WIRE = nm(tech.BUS)

# cut size, and the pad that each metal draws around a cut below or above it
CUT_SIZE = {tech.VIA1: nm(tech.V1_A), tech.VIA2: nm(tech.VN_A), tech.VIA3: nm(tech.VN_A),
            tech.VIA4: nm(tech.VN_A), tech.TOPVIA1: nm(tech.TV1_A), tech.TOPVIA2: nm(tech.TV2_A)}
PAD = {tech.METAL1: WIRE, tech.METAL2: WIRE, tech.METAL3: WIRE, tech.METAL4: WIRE,
       tech.METAL5: nm(tech.TV1_A + 2 * tech.TV1_C + 0.1), tech.TOPMETAL1: nm(tech.TM2_A),
       tech.TOPMETAL2: nm(tech.TM2_A)}
# TopMetal1 must also enclose a TopVia1 by TV1.d and a TopVia2 by TV2.c, both inside 2 um

# least space between wires of two nets on one metal: the wide-line rules, since a wire is over 0.39 um
SPACE = {tech.METAL1: nm(tech.M1_E), tech.METAL2: nm(tech.MN_E), tech.METAL3: nm(tech.MN_E),
         tech.METAL4: nm(tech.MN_E), tech.METAL5: nm(tech.MN_E), tech.TOPMETAL1: nm(tech.TM1_B),
         tech.TOPMETAL2: nm(tech.TM2_B)}
# least space between two cuts on one layer, of one net or of two: V1.b, Vn.b, TV1.b and TV2.b
CUT_SPACE = {tech.VIA1: nm(tech.V1_B), tech.VIA2: nm(tech.VN_B), tech.VIA3: nm(tech.VN_B),
             tech.VIA4: nm(tech.VN_B), tech.TOPVIA1: nm(tech.TV1_B), tech.TOPVIA2: nm(tech.TV2_B)}
SPACING = {**SPACE, **CUT_SPACE}
# risers whose Via3 cuts would stand closer than this share one cut on a track
VIA3_PITCH = CUT_SIZE[tech.VIA3] + CUT_SPACE[tech.VIA3]
NAMES = {tech.METAL1: "Metal1", tech.METAL2: "Metal2", tech.METAL3: "Metal3", tech.METAL4: "Metal4",
         tech.METAL5: "Metal5", tech.TOPMETAL1: "TopMetal1", tech.TOPMETAL2: "TopMetal2", tech.VIA1: "Via1",
         tech.VIA2: "Via2", tech.VIA3: "Via3", tech.VIA4: "Via4", tech.TOPVIA1: "TopVia1", tech.TOPVIA2: "TopVia2"}


@dataclass
class Placed:
    """An array placed in the top cell, with its drawn record and offset in nm. A flipped array is
    mirrored about the x axis before it is moved, so its lowest bus comes out on top."""

    name: str
    drawn: object
    dx: int
    dy: int
    nets: dict = None
    flip: bool = False
    array: object = None

    def y(self, y):
        """Absolute y of a height in the array's own cell."""
        return (-y if self.flip else y) + self.dy

    @property
    def transform(self):
        return db.Trans(db.Trans.M0 if self.flip else db.Trans.R0, db.Vector(self.dx, self.dy))

    def block_net(self, net):
        """The block's name for a net of the array: its port's net, or a name of its own for an inner net."""
        if self.nets is None:
            return net
        return self.nets.get(net, f"{self.name}.{net}")

    def bus(self, net, last=False):
        """Absolute y of the first (or last) bus of `net`."""
        found = [bus.y for bus in self.drawn.buses if bus.net == net]
        if not found:
            raise KeyError(f"{self.name}: no bus of {net}")
        return self.y(found[-1] if last else found[0])

    def trunk(self, net):
        """Absolute x of the trunk of `net`, and its lowest and highest bus y."""
        if net not in self.drawn.trunks:
            raise KeyError(f"{self.name}: {net} has no trunk")
        ys = [self.y(bus.y) for bus in self.drawn.buses if bus.net == net]
        return self.drawn.trunks[net] + self.dx, min(ys), max(ys)

    def riser(self, net):
        """(x, low, high) of a vertical Metal3 line on `net`: its trunk, or else a column of its own
        from the left end of the buses, with low and high both at its only bus."""
        if net in self.drawn.trunks:
            return self.trunk(net)
        singles = list(dict.fromkeys(bus.net for bus in self.drawn.buses if bus.net not in self.drawn.trunks))
        if net not in singles:
            raise KeyError(f"{self.name}: no bus of {net}")
        x = self.drawn.span[0] + WIRE // 2 + singles.index(net) * (WIRE + nm(tech.BUS_GAP))
        limit = min(list(self.drawn.trunks.values()) + [self.drawn.span[1] + WIRE // 2 + nm(tech.BUS_GAP)])
        if x + WIRE + nm(tech.BUS_GAP) > limit:
            raise ValueError(f"{self.name}: no room for a riser of {net} left of its trunks")
        y = self.bus(net)
        return x + self.dx, y, y

    @property
    def box(self):
        return self.drawn.cell.bbox().transformed(self.transform)

    @property
    def ring(self):
        """Left, bottom, right, top of the array's ring centre line, absolute."""
        left, bottom, right, top = self.drawn.ring.centre
        low, high = sorted((self.y(bottom), self.y(top)))
        return left + self.dx, low, right + self.dx, high

    @property
    def is_capacitor(self):
        return getattr(self.array, "kind", None) == "cap_cmim"

    def plate(self, net):
        """x of the first plate of a cap_cmim array whose bus of `net` it reaches, and that bus: (x, bus)."""
        if not self.is_capacitor:
            raise KeyError(f"{self.name}: plates are found only in a cap_cmim array placed with its description")
        for row, _, _, letter, centre, _ in self.drawn.units:
            if letter not in self.array.devices:
                continue
            device = self.array.devices[letter]
            side = "top" if device.top == net else "bottom" if device.bottom == net else None
            if side:
                bus = next(bus for bus in self.drawn.buses if bus.net == net and bus.row == row and bus.side == side)
                return centre + self.dx, bus
        raise KeyError(f"{self.name}: no plate reaches {net}")


class Router:
    """Draws the wires of a top cell. A wire, stack or track given its net is remembered, so that
    `clashes` can tell where two nets come too close."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = []

    def _box(self, layer, left, bottom, right, top, net):
        """Draw a box and remember it as the canvas draws it, on the grid, so the check sees what is written."""
        self.canvas.box(layer, left, bottom, right, top)
        if net:
            self.shapes.append((layer, db.Box(*(snap(value) for value in (left, bottom, right, top))), net))

    def clashes(self):
        """(layer, net, other net, place, gap in nm) wherever the remembered shapes of one net stand closer
        than the layer's spacing to each other without joining, or those of two nets come that close. On
        a cut layer every cut keeps the cut spacing from every other, and cuts that overlap without being
        one cut come back with a gap of 0."""
        found = []
        for layer in dict.fromkeys(layer for layer, _, _ in self.shapes):
            space = SPACING[layer]
            nets = {}
            for other_layer, box, net in self.shapes:
                if other_layer == layer:
                    nets.setdefault(net, db.Region()).insert(box)
            for net, shapes in nets.items():
                shapes.merge()
                for pair in shapes.space_check(space).each():
                    found.append((layer, net, net, pair.bbox(), pair.distance()))
                if layer in CUT_SPACE:
                    size = CUT_SIZE[layer]
                    for polygon in shapes.each():
                        box = polygon.bbox()
                        if not polygon.is_box() or box.width() != size or box.height() != size:
                            found.append((layer, net, net, box, 0))
            names = list(nets)
            for index, net in enumerate(names):
                for other in names[index + 1:]:
                    touching = nets[net].interacting(nets[other])
                    for polygon in touching.each():
                        found.append((layer, net, other, polygon.bbox(), 0))
                    for pair in nets[net].separation_check(nets[other], space).each():
                        found.append((layer, net, other, pair.bbox(), pair.distance()))
        return found

    def verify(self, name, origin=db.Point(0, 0)):
        """Raise a ValueError where the remembered wires or cuts clash, or where the cell's wiring joins two
        labels. Places are given from `origin`, the point that becomes the cell's own origin."""
        def place(point):
            return f"({(point.x - origin.x) / 1000:g}, {(point.y - origin.y) / 1000:g}) um"
        for layer, net, other, box, distance in self.clashes():
            where = f"on {NAMES[layer]} near {place(box.center())}"
            space = SPACING[layer] / 1000
            if layer in CUT_SPACE and distance == 0:
                raise ValueError(f"{name}: the floorplan draws cuts of {net} and {other} that overlap {where}")
            if net == other:
                raise ValueError(f"{name}: the floorplan leaves {distance / 1000:g} um between two shapes of {net} "
                                 f"{where}, where the kit asks for {space:g} um")
            raise ValueError(f"{name}: the floorplan brings {net} and {other} within {distance / 1000:g} um {where}"
                             + (f", where the kit asks for {space:g} um" if distance else ""))
        for shorted in Nets(self.canvas.layout, self.canvas.cell).shorts():
            raise ValueError(f"{name}: the floorplan joins " + " and ".join(
                f"{net} (labelled at {place(point)})" for net, point in shorted))

    def finish(self, name):
        """Verify the cell's wiring, merge its shapes and move the lower-left corner of its bounding box, the
        outer ring's, to the origin; returns the cell."""
        canvas = self.canvas
        corner = canvas.bbox().p1
        self.verify(name, corner)
        canvas.merge()
        canvas.cell.transform(db.Trans(-corner.x, -corner.y))

        # the transform leaves the instance tree unsorted, and a Region read from the cell needs it sorted
        canvas.layout.update()
        return canvas.cell

    @staticmethod
    def locate(name, drawn, left, bottom, nets=None, flip=False, array=None):
        """Where `place` would put an array, without drawing it."""
        box = drawn.cell.bbox()
        dx, dy = left - box.left, (bottom + box.top) if flip else (bottom - box.bottom)
        return Placed(name, drawn, dx, dy, nets, flip, array)

    def place(self, name, drawn, left, bottom, nets=None, flip=False, array=None):
        """Place a drawn array with its bounding box's lower-left corner at (left, bottom), mirrored about
        the x axis if `flip`. `nets` maps its ports to the block's nets, and its trunks are remembered on
        those. A cap_cmim array placed with its description `array` can be reached at its plates."""
        placed = self.locate(name, drawn, left, bottom, nets, flip, array)
        self.canvas.cell.insert(db.CellInstArray(drawn.cell.cell_index(), placed.transform))
        half = drawn.trunk_width // 2
        for net, x in drawn.trunks.items():
            ys = [bus.y for bus in drawn.buses if bus.net == net]
            self.shapes.append((drawn.trunk_layer, db.Box(x - half, min(ys) - half, x + half, max(ys) + half).transformed(
                placed.transform), placed.block_net(net)))
        return placed

    def wire(self, layer, start, end, width=WIRE, net=None):
        """A straight wire from `start` to `end`, reaching half its width past both."""
        (x1, y1), (x2, y2) = start, end
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire on {layer} from {start} to {end} is neither horizontal nor vertical")
        half = width // 2
        self._box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)

    def rise(self, placed, net, y):
        """Metal3 from `net` of a placed array to height `y`; returns its x."""
        x, low, high = placed.riser(net)
        if net not in placed.drawn.trunks:
            self.stack(x, low, tech.METAL2, tech.METAL3, placed.block_net(net))
        if not low <= y <= high:
            self.wire(tech.METAL3, (x, low if y < low else high), (x, y), net=placed.block_net(net))
        return x

    def drop(self, placed, net, y):
        """Metal3 from the bus of `net` in a placed cap_cmim array to height `y`, at the first plate on that
        bus, where a stack meets the bus over the plate's own strap; returns its x."""
        x, bus = placed.plate(net)
        bus_y = placed.y(bus.y)
        layer = tech.TOPMETAL2 if bus.side == "top" else tech.METAL4
        self.stack(x, bus_y, tech.METAL3, layer, placed.block_net(net))
        self.wire(tech.METAL3, (x, bus_y), (x, y), net=placed.block_net(net))
        return x

    def track(self, y, taps, net=None):
        """A Metal4 track at height `y` across every Metal3 riser in `taps`, with a via onto each. Risers
        whose Via3 cuts would stand closer than the cut spacing share the cut of the leftmost."""
        self.wire(tech.METAL4, (min(taps), y), (max(taps), y), net=net)
        ordered = sorted(taps)
        for index, x in enumerate(ordered):
            if index == 0 or x - ordered[index - 1] >= VIA3_PITCH:
                self.stack(x, y, tech.METAL3, tech.METAL4, net)

        # risers closer than the spacing are joined across the track, which leaves no narrow gap; this
        # join is what carries a riser whose cut was left out, since the cut pitch is under the join's reach
        for left, right in zip(ordered, ordered[1:]):
            if 0 < right - left < WIRE + SPACE[tech.METAL3]:
                self._box(tech.METAL3, left, y - WIRE // 2, right, y + WIRE // 2, net)

    def stack(self, x, y, lower, upper, net=None):
        """Cuts from metal `lower` up to metal `upper` at (x, y), with a pad on every metal between. The cut
        spacing holds between cuts of any nets, so the check remembers the cuts of a stack given no net too."""
        first, last = tech.METALS.index(lower), tech.METALS.index(upper)
        if first >= last:
            raise ValueError(f"a via stack runs upwards, not from {lower} to {upper}")
        for index in range(first, last):
            cut = tech.CUTS[index]
            half = CUT_SIZE[cut] // 2
            self._box(cut, x - half, y - half, x + half, y + half, net or "no net")
            for metal in (tech.METALS[index], tech.METALS[index + 1]):
                pad = PAD[metal] // 2
                self._box(metal, x - pad, y - pad, x + pad, y + pad, net)

    def label(self, layer, net, x, y, size=WIRE):
        half = size // 2
        self.canvas.label(layer, net, x - half, y - half, x + half, y + half)


def tap_x(placed, net):
    """x of the Metal3 line by which a channel reaches `net` of a placed array."""
    if placed.is_capacitor:
        return placed.plate(net)[0]
    return placed.riser(net)[0]


def plan_channel(below, above, ends=None, alone=()):
    """Tracks of a horizontal channel, from the bottom up, as lists of nets.

    `below` and `above` map each net to the x of its Metal3 lines that rise from the row under the
    channel and fall from the row over it, and `ends` to further x that its track must reach (a pin).
    A line rising on one net and one falling on another at an x closer than the Metal3 spacing would
    cross, so the rising net takes the lower track. Nets whose tracks keep the Metal4 spacing share a
    track, by the left-edge rule, except the nets in `alone`, which take a track each. Lines that must
    cross both ways refuse the channel."""
    ends = ends or {}
    nets = list(dict.fromkeys(list(below) + list(above) + list(ends)))
    spans = {}
    for net in nets:
        xs = below.get(net, []) + above.get(net, []) + ends.get(net, [])
        if not xs:
            raise ValueError(f"the channel has no tap of {net}")
        spans[net] = (min(xs) - WIRE // 2, max(xs) + WIRE // 2)
    clear = WIRE + SPACE[tech.METAL3]
    lower = {net: set() for net in nets}
    for rising, rising_xs in below.items():
        for falling, falling_xs in above.items():
            if rising != falling and any(abs(x - other) < clear for x in rising_xs for other in falling_xs):
                lower[falling].add(rising)

    tracks, placed = [], set()
    while len(placed) < len(nets):
        ready = sorted((net for net in nets if net not in placed and lower[net] <= placed),
                       key=lambda net: (spans[net][0], nets.index(net)))
        if not ready:
            stuck = [net for net in nets if net not in placed]
            pairs = sorted(f"{low} under {net}" for net in stuck for low in lower[net] if low in stuck)
            raise ValueError(f"the channel's risers cross both ways among {stuck} ({', '.join(pairs)})")
        track, right = [], None
        for net in ready:
            if track and (net in alone or track[0] in alone):
                continue
            if right is None or spans[net][0] - right >= SPACE[tech.METAL4]:
                track.append(net)
                right = spans[net][1]
        tracks.append(track)
        placed.update(track)
    return tracks
