"""Small GDS cases for the LU.b and wide-metal measures of make check-rules, each with the verdict
and, where it is known by hand, the figure that the measure must give.

`python tests/cases/rules/cases.py OUT` writes one GDS per case and all.gds, which places every
case 400 um apart under one top cell for the kit's DRC deck."""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from spurtile.checks import rules, wide_metal

GRID = 0.005
PITCH = 400.0
COLUMNS = 12


@dataclass(frozen=True)
class Case:
    name: str
    rule: str
    passes: bool
    shapes: tuple
    figure: float | None = None


def tie(x1, y1, x2, y2):
    return [("Activ.drawing", (x1, y1, x2, y2)), ("pSD.drawing", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def nplus(x1, y1, x2, y2):
    return [("Activ.drawing", (x1, y1, x2, y2))]


def well(x1, y1, x2, y2):
    return [("NWell.drawing", (x1, y1, x2, y2))]


def mirrored(shapes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


def latchup_cases():
    two = tie(0, 0, 1, 2) + nplus(18, 0, 23, 2) + nplus(24, 0, 26, 2)
    return [
        # N+ whose far edge lies 19.995 and 20.005 um from the tie's edge
        Case("lu_inside", "LU.b", True, tuple(tie(0, 0, 1, 2) + nplus(5, 0, 20.995, 2)), 19.995),
        Case("lu_past", "LU.b", False, tuple(tie(0, 0, 1, 2) + nplus(5, 0, 21.005, 2)), 20.005),
        # by hand: the far corner (14, 12) lies hypot(13, 11) = 17.029 um from the tie's corner (1, 1)
        Case("lu_hand", "LU.b", True, tuple(tie(0, 0, 1, 1) + nplus(10, 8, 14, 12)), 17.030),
        # a tie across an n-well counts at its straight distance, as in the kit's deck
        Case("lu_far_well", "LU.b", True, tuple(nplus(0, 0, 2, 2) + well(4, -2, 14, 4) + tie(16, 0, 17, 2)), 16.0),
        # p+ inside the n-well is no substrate tie
        Case("lu_tie_in_well", "LU.b", False, tuple(nplus(0, 0, 2, 2) + well(4, -2, 14, 4) + tie(6, 0, 7, 2)),
             float("inf")),
        Case("lu_whole_far", "LU.b", False, tuple(tie(0, 0, 1, 2) + nplus(25, 0, 27, 2)), 26.0),
        # two violations, 22 and 25 um, drawn in both orders
        Case("lu_two_near_first", "LU.b", False, tuple(two), 25.0),
        Case("lu_two_far_first", "LU.b", False, tuple(mirrored(two[2:][::-1]) + mirrored(two[:2])), 25.0),
    ]


def pair(rule, width, spacing, run, narrow=None):
    """A line of `width` and a narrower one `spacing` above it for `run`, on the rule's layer."""
    narrow = narrow if narrow is not None else neighbour(rule)
    length = run + 4.0
    top = width + spacing
    return ((rule.layer, (0.0, 0.0, length, width)), (rule.layer, (2.0, top, 2.0 + run, top + narrow)))


def neighbour(rule):
    if rule.name == "TM2.bR":
        return 2.0
    return 1.0 if rule.width >= 10 else 0.2


def metal_cases():
    found = []
    for rule in wide_metal.RULES:
        key = rule.name.replace(".", "_").lower()
        wide = rule.width + 0.1 if rule.width < 10 else rule.width + 0.5
        run = rule.run + 1.0
        found += [
            Case(f"{key}_spacing_inside", rule.name, True, pair(rule, wide, rule.spacing, run), rule.spacing),
            Case(f"{key}_spacing_past", rule.name, False, pair(rule, wide, rule.spacing - GRID, run),
                 round(rule.spacing - GRID, 6)),
            Case(f"{key}_width_inside", rule.name, True, pair(rule, rule.width, rule.spacing - GRID, run)),
            Case(f"{key}_width_past", rule.name, False, pair(rule, rule.width + GRID, rule.spacing - GRID, run),
                 round(rule.spacing - GRID, 6)),
            Case(f"{key}_run_inside", rule.name, True, pair(rule, wide, rule.spacing - GRID, rule.run)),
            Case(f"{key}_run_past", rule.name, False, pair(rule, wide, rule.spacing - GRID, rule.run + GRID),
                 round(rule.spacing - GRID, 6)),
        ]

    # a 0.3 um Metal2 line that is 0.5 um wide, away from its neighbour, over 0.8 or 1.2 um only
    layer = "Metal2.drawing"
    for name, section, passes in (("m2_partly_wide_inside", 0.8, True), ("m2_partly_wide_past", 1.2, False)):
        shapes = ((layer, (0.0, 0.0, 20.0, 0.3)), (layer, (9.0, -0.2, 9.0 + section, 0.0)),
                  (layer, (0.0, 0.53, 20.0, 0.73)))
        found.append(Case(name, "M2.e", passes, shapes, None if passes else 0.23))

    # two lines that are both wide, where a shielded check measures neither
    found.append(Case("m2_both_wide", "M2.e", False, ((layer, (0.0, 0.0, 6.0, 0.5)), (layer, (0.0, 0.735, 6.0, 1.235))),
                      0.235))

    # two violations of unequal size beside one wide Metal1 line, in both orders
    layer = "Metal1.drawing"
    near, far = (layer, (0.0, 0.7, 4.0, 0.9)), (layer, (5.0, 0.69, 9.0, 0.89))
    line = (layer, (0.0, 0.0, 10.0, 0.5))
    found.append(Case("m1_two_worse_right", "M1.e", False, (line, near, far), 0.19))
    swapped = ((layer, (0.0, 0.69, 4.0, 0.89)), (layer, (5.0, 0.7, 9.0, 0.9)))
    found.append(Case("m1_two_worse_left", "M1.e", False, (line,) + swapped, 0.19))
    return found


def cases():
    return latchup_cases() + metal_cases()


def draw(layout, cell, shapes, layer_map):
    for name, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer_map[name])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def write(folder, layer_map=None):
    """One GDS per case and all.gds; returns {case name: path}."""
    layer_map = layer_map or rules.read_layer_map(rules.layer_map_path())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("all_cases")
    paths = {}
    for number, case in enumerate(cases()):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(case.name)
        draw(layout, cell, case.shapes, layer_map)
        paths[case.name] = folder / f"{case.name}.gds"
        layout.write(str(paths[case.name]))

        placed = combined.create_cell(case.name)
        draw(combined, placed, case.shapes, layer_map)
        offset = db.DVector((number % COLUMNS) * PITCH, (number // COLUMNS) * PITCH)
        top.insert(db.DCellInstArray(placed.cell_index(), db.DTrans(offset)))
    combined.write(str(folder / "all.gds"))
    return paths


def place(name):
    """The origin of a case in all.gds, in um."""
    number = [case.name for case in cases()].index(name)
    return (number % COLUMNS) * PITCH, (number // COLUMNS) * PITCH


if __name__ == "__main__":
    written = write(sys.argv[1])
    print(f"rules cases: {len(written)} cases and all.gds in {sys.argv[1]}")
