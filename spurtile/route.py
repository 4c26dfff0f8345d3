"""Explicit routing in a block's top cell: straight wires, via stacks and placed arrays."""

from dataclasses import dataclass

import klayout.db as db

from spurtile import tech
from spurtile.layout import nm

WIRE = nm(tech.BUS)

# cut size, and the pad that each metal draws around a cut below or above it
CUT_SIZE = {tech.VIA1: nm(tech.V1_A), tech.VIA2: nm(tech.VN_A), tech.VIA3: nm(tech.VN_A),
            tech.VIA4: nm(tech.VN_A), tech.TOPVIA1: nm(tech.TV1_A), tech.TOPVIA2: nm(tech.TV2_A)}
PAD = {tech.METAL1: WIRE, tech.METAL2: WIRE, tech.METAL3: WIRE, tech.METAL4: WIRE,
       tech.METAL5: nm(tech.TV1_A + 2 * tech.TV1_C + 0.1), tech.TOPMETAL1: nm(tech.TM2_A),
       tech.TOPMETAL2: nm(tech.TM2_A)}
# TopMetal1 must also enclose a TopVia1 by TV1.d and a TopVia2 by TV2.c, both inside 2 um


@dataclass
class Placed:
    """An array placed in the top cell, with its drawn record and offset in nm."""

    name: str
    drawn: object
    dx: int
    dy: int

    def bus(self, net, last=False):
        """Absolute y of the first (or last) bus of `net`."""
        found = [bus.y for bus in self.drawn.buses if bus.net == net]
        if not found:
            raise KeyError(f"{self.name}: no bus of {net}")
        return (found[-1] if last else found[0]) + self.dy

    def trunk(self, net):
        """Absolute x of the trunk of `net`, and its lowest and highest bus y."""
        if net not in self.drawn.trunks:
            raise KeyError(f"{self.name}: {net} has no trunk")
        ys = [bus.y + self.dy for bus in self.drawn.buses if bus.net == net]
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
        return self.drawn.cell.bbox().moved(db.Vector(self.dx, self.dy))

    @property
    def ring(self):
        """Left, bottom, right, top of the array's ring centre line, absolute."""
        left, bottom, right, top = self.drawn.ring.centre
        return left + self.dx, bottom + self.dy, right + self.dx, top + self.dy


class Router:
    def __init__(self, canvas):
        self.canvas = canvas

    def place(self, name, drawn, left, bottom):
        """Place a drawn array with its bounding box's lower-left corner at (left, bottom)."""
        box = drawn.cell.bbox()
        dx, dy = left - box.left, bottom - box.bottom
        self.canvas.cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(db.Vector(dx, dy))))
        return Placed(name, drawn, dx, dy)

    def wire(self, layer, start, end, width=WIRE):
        """A straight wire from `start` to `end`, reaching half its width past both."""
        (x1, y1), (x2, y2) = start, end
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire on {layer} from {start} to {end} is neither horizontal nor vertical")
        half = width // 2
        self.canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def rise(self, placed, net, y):
        """Metal3 from `net` of a placed array to height `y`; returns its x."""
        x, low, high = placed.riser(net)
        if net not in placed.drawn.trunks:
            self.stack(x, low, tech.METAL2, tech.METAL3)
        if not low <= y <= high:
            self.wire(tech.METAL3, (x, low if y < low else high), (x, y))
        return x

    def track(self, y, taps):
        """A Metal4 track at height `y` across every Metal3 riser in `taps`, with a via onto each."""
        self.wire(tech.METAL4, (min(taps), y), (max(taps), y))
        for x in taps:
            self.stack(x, y, tech.METAL3, tech.METAL4)

    def stack(self, x, y, lower, upper):
        """Cuts from metal `lower` up to metal `upper` at (x, y), with a pad on every metal between."""
        first, last = tech.METALS.index(lower), tech.METALS.index(upper)
        if first >= last:
            raise ValueError(f"a via stack runs upwards, not from {lower} to {upper}")
        for index in range(first, last):
            cut = tech.CUTS[index]
            half = CUT_SIZE[cut] // 2
            self.canvas.box(cut, x - half, y - half, x + half, y + half)
            for metal in (tech.METALS[index], tech.METALS[index + 1]):
                pad = PAD[metal] // 2
                self.canvas.box(metal, x - pad, y - pad, x + pad, y + pad)

    def label(self, layer, net, x, y, size=WIRE):
        half = size // 2
        self.canvas.label(layer, net, x - half, y - half, x + half, y + half)
