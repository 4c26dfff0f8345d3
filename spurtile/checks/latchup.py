"""LU.b: every part of an N+ area outside an n-well lies within 20 um of a substrate tie.

The figure is the largest distance from any point of such N+ to the nearest tie, rounded up to the
5 nm grid. It is found by bisection on the radius of a disk swept around the ties. The disk is a polygon of
256 sides inside the circle, so it never covers more than the true distance does."""

import math

import klayout.db as db

from spurtile.checks.rules import Finding, RuleError

RULE = "LU.b"
LIMIT = 20.0
SIDES = 256
COARSE_SIDES = 64
GRID = 0.005
MEASURE = "largest distance from N+ outside an n-well to a substrate tie"


def disk(radius, sides=SIDES):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)), round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def areas(cell):
    """The N+ outside an n-well, and the substrate ties, as the kit's layers define them."""
    if not cell.region("DigiSub.drawing").is_empty():
        raise RuleError(f"{cell.name} has DigiSub shapes, which this measure does not handle")
    activ = cell.region("Activ.drawing")
    psd = cell.region("pSD.drawing")
    substrate = cell.extent() - cell.region("NWell.drawing") - cell.region("PWell.block")
    nplus = (activ - psd - cell.region("nSD.block")) & substrate
    ties = activ & psd & substrate
    return nplus, ties


def uncovered(nplus, ties, radius, sides=SIDES):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius, sides)).merged()


def _search(nplus, ties, low, high, step, sides):
    """The first whole step in (low, high] at which the swept ties cover N+; high must cover."""
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle * step, sides).is_empty():
            high = middle
        else:
            low = middle
    return high


def largest_distance(nplus, ties, dbu):
    """The largest distance in um, and the part of N+ left uncovered one grid step below it."""
    if nplus.is_empty():
        return None, db.Region()
    if ties.is_empty():
        return math.inf, nplus
    step = max(1, round(GRID / dbu))
    box = (nplus + ties).bbox()
    top = math.ceil(math.hypot(box.width(), box.height()) / step) + 1
    if not uncovered(nplus, ties, top * step).is_empty():
        raise RuleError("the ties swept over the whole cell still leave N+ uncovered")
    if uncovered(nplus, ties, 0).is_empty():
        return 0.0, db.Region()

    # A coarse disk of 64 sides finds the distance to within 0.12 percent from above, and the fine
    # one then searches only that bracket; the fine disk alone takes ten times as long on a block.
    coarse = _search(nplus, ties, 0, top, step, COARSE_SIDES)
    # (coarse - 1) steps do not cover, so neither does the true disk inside that polygon
    floor = max(0, math.floor((coarse - 1) * math.cos(math.pi / COARSE_SIDES)) - 1)
    high = _search(nplus, ties, floor, coarse, step, SIDES)
    return round(high * step * dbu, 6), uncovered(nplus, ties, (high - 1) * step, COARSE_SIDES)


def measure(cell):
    nplus, ties = areas(cell)
    figure, farthest = largest_distance(nplus, ties, cell.dbu)
    limit = f"at most {LIMIT:g} um"
    if figure is None:
        return Finding(cell.name, RULE, MEASURE, None, limit, True)
    passed = figure <= LIMIT
    if not passed:
        # the place of a violation is the N+ that the ties swept to the limit leave uncovered
        farthest = uncovered(nplus, ties, round(LIMIT / cell.dbu)) if figure != math.inf else nplus
    place = cell.point(farthest.bbox()) if not farthest.is_empty() else ""
    layers = "" if passed else " on Activ outside NWell and pSD"
    return Finding(cell.name, RULE, MEASURE, figure, limit, passed, place + layers)
