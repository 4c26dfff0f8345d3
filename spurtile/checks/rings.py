"""Guard-ring closure and ties, from each cell's description against its GDS.

The description says which rings a cell must have, of which kind and on which net. In the layout each
ring must be one diffusion loop with one hole around exactly the devices it guards, in its implant or
well, covered by Metal1 and contacted along its length, and joined through metal to a label of the top
cell on its net. Labels inside the arrays are not counted, so a ring of a placed array is tied only if
the block's own wiring reaches the block's pin."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from spurtile import build, lef, tech
from spurtile.connectivity import Nets, region
from spurtile.block import Block
from spurtile.passive import PassiveArray
from spurtile.pattern import MosArray

# a stretch of ring longer than this without a contact is a gap in the contact row, which the ring
# writer draws at a 0.36 um pitch
CONTACT_GAP = 1.0

KINDS = {"psub": "p+ ring", "nwell": "n+ ring in an n-well"}


class RingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Expected:
    """A ring that a description declares: `cell` names the placed array whose devices it guards, or
    is None for a ring around every device of the cell."""

    name: str
    kind: str
    net: str
    cell: str = None


@dataclass
class Report:
    cell: str
    ring: Expected
    reached: list = field(default_factory=list)
    contacts: int = 0
    longest: float = 0.0
    problems: list = field(default_factory=list)
    found: bool = False

    @property
    def passed(self):
        return not self.problems

    def line(self):
        text = f"{self.cell}: {self.ring.name} ({KINDS[self.ring.kind]} on {self.ring.net})"
        if self.found:
            reached = ", ".join(self.reached) or "no pin"
            text += (f": reaches {reached}, {self.contacts} contacts, longest stretch without one "
                     f"{self.longest:.2f} um")
        return text + ("" if self.passed else ": FAIL, " + "; ".join(self.problems))


def _ring_of(array):
    if isinstance(array, MosArray):
        return ("psub" if array.polarity == "nmos" else "nwell"), array.well
    if isinstance(array, PassiveArray) and array.kind == "rppd":
        return "psub", array.body
    return None


def expected(item):
    """The rings that a MOS or passive array or a block declares."""
    if isinstance(item, Block):
        found = [Expected("outer ring", "psub", item.ring)] if item.ring else []
        for instance in item.instances:
            ring = _ring_of(instance.cell)
            if ring is None:
                continue
            kind, net = ring
            if net not in instance.nets:
                raise RingError(f"{item.name}: the ring net {net} of {instance.name} is not one of its ports")
            found.append(Expected(f"{instance.name} ring", kind, instance.nets[net], instance.cell.name))
        cells = {}
        for ring in found:
            if ring.cell:
                cells.setdefault(ring.cell, set()).add(ring.net)
        for cell, nets in cells.items():
            if len(nets) > 1:
                raise RingError(f"{item.name}: {cell} is placed with its ring on {sorted(nets)}, and its placements "
                                f"cannot be told apart in the layout")
        return found
    ring = _ring_of(item)
    return [Expected("ring", *ring)] if ring else []


def read(gds, name):
    try:
        return lef.read(gds, name)
    except lef.LefError as error:
        raise RingError(str(error)) from error


def devices(layout, cell, transform=None):
    """Gates, rppd bodies and MIM plates of a cell and its subcells."""
    gates = region(layout, cell, tech.GATPOLY, transform) & region(layout, cell, tech.ACTIV, transform)
    return gates + region(layout, cell, tech.POLYRES, transform) + region(layout, cell, tech.MIM, transform)


def placements(layout, top, name):
    """The devices of every placement of cell `name` in `top`."""
    found = []
    for instance in top.each_inst():
        if instance.cell.name != name:
            continue
        if instance.is_regular_array():
            raise RingError(f"{top.name}: {name} is placed as an array, which the ring check does not read")
        found.append(devices(layout, instance.cell, instance.cplx_trans))
    return found


def _hole(loop):
    return db.Region(db.Polygon(list(loop.each_point_hull()))) - db.Region(loop)


def _inside_point(polygon):
    # the mean of a convex piece's corners lies inside it
    points = list(polygon.decompose_convex()[0].each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def _edges(hole):
    points = list(hole.each_point_hull())
    return list(zip(points, points[1:] + points[:1]))


def _along(hole, point):
    """Distance along the hole's boundary to the boundary point nearest `point`."""
    best, position, travelled = None, 0.0, 0.0
    for start, end in _edges(hole):
        dx, dy = end.x - start.x, end.y - start.y
        length = math.hypot(dx, dy)
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - start.x) * dx + (point.y - start.y) * dy) / length ** 2))
        distance = math.hypot(start.x + t * dx - point.x, start.y + t * dy - point.y)
        if best is None or distance < best:
            best, position = distance, travelled + t * length
        travelled += length
    return position


def longest_stretch(hole, centres):
    """Longest run of the hole's boundary between neighbouring contacts, in dbu."""
    perimeter = sum(math.hypot(end.x - start.x, end.y - start.y) for start, end in _edges(hole))
    if not centres:
        return perimeter
    positions = sorted(_along(hole, centre) for centre in centres)
    gaps = [b - a for a, b in zip(positions, positions[1:])]
    gaps.append(perimeter - positions[-1] + positions[0])
    return max(gaps)


def check(item, gds):
    """A report for every ring that `item` declares, and the problems that belong to no single ring."""
    rings = expected(item)
    layout, top = read(gds, item.name)
    dbu = layout.dbu
    activ = region(layout, top, tech.ACTIV)
    implant = region(layout, top, tech.PSD)
    well = region(layout, top, tech.NWELL)
    metal1 = region(layout, top, tech.METAL1)
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*tech.CONT)))
    everything = devices(layout, top)
    loops = [polygon for polygon in activ.each() if polygon.holes() > 0]
    holes = [_hole(loop) for loop in loops]

    nets = Nets(layout, top)

    reports, taken, general = [], {}, []
    by_cell = {}
    for position, ring in enumerate(rings):
        report = Report(item.name, ring)
        reports.append(report)
        if ring.cell is None:
            inside = everything
        else:
            if ring.cell not in by_cell:
                by_cell[ring.cell] = placements(layout, top, ring.cell)
            placed = by_cell[ring.cell]
            index = sum(1 for other in rings[:position] if other.cell == ring.cell)
            if index >= len(placed):
                report.problems.append(f"{ring.cell} is not placed in the layout")
                continue
            inside = placed[index]
        if inside.is_empty():
            report.problems.append("no devices to guard")
            continue
        others = None if ring.cell is None else everything - inside

        candidates = []
        for number, (loop, hole) in enumerate(zip(loops, holes)):
            if not (inside - hole).is_empty():
                continue
            if others is not None and not (others & hole).is_empty():
                continue
            candidates.append((hole.area(), number, loop, hole))
        if not candidates:
            report.problems.append("no closed diffusion loop around its devices alone, so the ring is open or missing")
            continue
        _, number, loop, hole = min(candidates, key=lambda candidate: candidate[:2])
        if number in taken:
            report.problems.append(f"its loop is already the {taken[number]}")
            continue
        taken[number] = ring.name
        report.found = True
        _judge(report, loop, hole, ring, implant, well, metal1, contacts, nets, dbu)

    for cell, placed in by_cell.items():
        declared = sum(1 for ring in rings if ring.cell == cell)
        if len(placed) > declared:
            general.append(f"{item.name}: {cell} is placed {len(placed)} times where the description has {declared}")
    for number, loop in enumerate(loops):
        if number not in taken:
            box = loop.bbox()
            general.append(f"{item.name}: a closed diffusion loop at ({box.left * dbu:g}, {box.bottom * dbu:g}) um "
                           f"is no ring of the description")
    return reports, general


def _judge(report, loop, hole, ring, implant, well, metal1, contacts, nets, dbu):
    ring_region = db.Region(loop)
    if loop.holes() != 1:
        report.problems.append(f"the loop has {loop.holes()} holes")
    if ring.kind == "psub":
        if not (ring_region - implant).is_empty():
            report.problems.append("pSD leaves part of the ring uncovered, so it is not all p+")
        if not (ring_region & well).is_empty():
            report.problems.append("the ring runs into an n-well")
    else:
        if not (ring_region & implant).is_empty():
            report.problems.append("pSD covers part of the ring, so it is not all n+")
        if not ((ring_region + hole) - well).is_empty():
            report.problems.append("the n-well does not cover the ring and everything inside it")
    if not (ring_region - metal1).is_empty():
        report.problems.append("Metal1 leaves part of the ring uncovered")

    cuts = contacts.inside(ring_region)
    centres = [polygon.bbox().center() for polygon in cuts.each()]
    report.contacts = len(centres)
    report.longest = longest_stretch(next(hole.each()), centres) * dbu
    if report.longest > CONTACT_GAP + 1e-9:
        report.problems.append(f"{report.longest:.2f} um of ring without a contact, past {CONTACT_GAP:g} um")

    point = centres[0] if centres else _inside_point(loop)
    report.reached = nets.reached(tech.ACTIV, point)
    if ring.net not in report.reached:
        report.problems.append(f"the ring does not reach the pin of {ring.net}")
    others = [net for net in report.reached if net != ring.net]
    if others:
        report.problems.append(f"the ring reaches the pins of {', '.join(others)} as well")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check every guard ring of the built cells against their descriptions.")
    parser.add_argument("sources", nargs="+", help="modules or files of descriptions, as for spurtile.build")
    parser.add_argument("--build", type=Path, default=Path("build"))
    options = parser.parse_args(argv)
    arrays, blocks = build.descriptions(options.sources)
    # a block with no floorplan yet has no top cell to check
    cells = dict(arrays) | {name: make for name, (make, floorplan) in blocks.items() if floorplan is not None}
    passed, count = True, 0
    for name, make in cells.items():
        try:
            reports, general = check(make(), options.build / "gds" / f"{name}.gds")
        except RingError as error:
            print(f"{name}: FAIL, {error}")
            passed = False
            continue
        for report in reports:
            print(report.line())
            passed = passed and report.passed
            count += 1
        for line in general:
            print(line + ", FAIL")
            passed = False
    print(f"check-rings: {count} rings, " + ("pass" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
