"""Spacing beside wide metal: the least distance from a line wider than a rule's width to other metal
of its layer that runs beside it for longer than the rule's run.

The wide part of a layer is what survives an opening by half the width, so a line only counts as
wide where it is wider, and only that stretch's run counts. The figure is the least such spacing
within a window of 1 um past the limit; a cell with none there has nothing nearer to report."""

from dataclasses import dataclass

import klayout.db as db

from spurtile.checks.rules import Finding

WINDOW = 1.0


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    width: float
    run: float
    spacing: float

    @property
    def label(self):
        return self.layer.split(".")[0]


def _rules():
    found = [Rule("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22), Rule("M1.f", "Metal1.drawing", 10.0, 10.0, 0.6)]
    for number in range(2, 6):
        found.append(Rule(f"M{number}.e", f"Metal{number}.drawing", 0.39, 1.0, 0.24))
        found.append(Rule(f"M{number}.f", f"Metal{number}.drawing", 10.0, 10.0, 0.6))
    found.append(Rule("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0))
    return found


RULES = _rules()


def wide_part(metal, rule, dbu):
    half = round(rule.width / 2 / dbu)
    return metal.sized(-half).sized(half) & metal


def spacings(metal, rule, dbu):
    """Edge pairs between the wide part and other metal with a run above the rule's, nearer than the
    window, and the wide part itself."""
    wide = wide_part(metal, rule, dbu)
    if wide.is_empty():
        return wide, db.EdgePairs()
    window = round((rule.spacing + WINDOW) / dbu)
    run = round(rule.run / dbu) + 1
    # Unshielded, because a wide line beside another wide one is shielded by its own copy in the
    # layer and would never be measured.
    pairs = metal.separation_check(wide, window, False, db.Region.Euclidian, None, run, None, False)
    return wide, pairs


def measure(cell, rule):
    metal = cell.region(rule.layer)
    measure_text = f"least spacing beside {rule.label} wider than {rule.width:g} um over a run above {rule.run:g} um"
    limit = f"at least {rule.spacing:g} um"
    wide, pairs = spacings(metal, rule, cell.dbu)
    if wide.is_empty() or pairs.is_empty():
        return Finding(cell.name, rule.name, measure_text, None, limit, True)
    # equal spacings are told apart by place, so that the line printed does not depend on the order
    nearest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    figure = round(nearest.distance() * cell.dbu, 6)
    passed = figure >= rule.spacing
    place = cell.point(nearest.bbox()) + ("" if passed else f" on {rule.label}")
    return Finding(cell.name, rule.name, measure_text, figure, limit, passed, place)
