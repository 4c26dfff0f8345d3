"""The op-amp's step bench: its breakpoint grids cover the settling row's limit after each input step."""

import re

import pytest

from conftest import ROOT
from test_th_bench import grids, number, source

DECK = ROOT / "benches" / "opamp" / "step.sp"
# the settling row's limit, and the most spacing of a grid's time points
LIMIT = 100e-9
SPACING = 0.25e-9


def steps(deck):
    """(start, end) of every change of the input, in seconds."""
    inside = re.search(r"pwl\((.*)\)", source(deck, "Vinput")).group(1).split()
    points = [(number(inside[index]), float(inside[index + 1])) for index in range(0, len(inside), 2)]
    return [(start, end) for (start, before), (end, after) in zip(points, points[1:]) if before != after]


def uncovered(deck):
    windows = grids(deck)
    return [start for start, end in steps(deck)
            if not any(first <= start - 1e-9 + 1e-15 and last >= end + LIMIT - 1e-15 and spacing <= SPACING + 1e-18
                       for first, last, spacing in windows)]


def test_grids_cover_each_step_to_the_limit():
    deck = DECK.read_text()
    assert len(steps(deck)) == 2
    assert uncovered(deck) == []


@pytest.mark.parametrize("change", ["drop", "short", "wide"])
def test_a_gap_in_the_grid_is_seen(change):
    deck = DECK.read_text()
    first = next(line for line in deck.splitlines() if line.lower().startswith("vgrid"))
    values = re.search(r"pulse\((.*)\)", first).group(1).split()
    if change == "drop":
        changed = deck.replace(first + "\n", "")
    elif change == "short":
        changed = deck.replace(first, first.replace(" ".join(values), " ".join(values[:7] + [str(int(values[7]) - 1)])))
    else:
        # each corner of the pulse 10 ps later, so its points lie 10 ps further apart
        wider = values[:3] + [f"{(number(value) + 10e-12 * (1 if index < 3 else 4)) * 1e12:g}p"
                              for index, value in enumerate(values[3:7])] + values[7:]
        changed = deck.replace(first, first.replace(" ".join(values), " ".join(wider)))
    assert changed != deck
    assert uncovered(changed) != []
