"""The op-amp's step bench: its breakpoint grids cover the settling row's limit after each input step."""

import re

import pytest

from conftest import ROOT
from deck_reading import broken_grids, covered, grids, number, source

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
    return [start for start, end in steps(deck) if not covered(windows, start - 1e-9, end + LIMIT, SPACING)]


def test_grids_cover_each_step_to_the_limit():
    deck = DECK.read_text()
    assert len(steps(deck)) == 2
    assert uncovered(deck) == []


@pytest.mark.parametrize("change", ["drop", "short", "wide"])
def test_a_gap_in_the_grid_is_seen(change):
    # a grid 10 ps wider than the most spacing, one pulse short, or gone
    changed = broken_grids(DECK.read_text(), 10e-12)[change]
    if change == "wide":
        assert max(step for _, _, step in grids(changed)) > SPACING
    assert uncovered(changed) != []
