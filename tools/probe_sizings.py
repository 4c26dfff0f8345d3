"""Draw the op-amp on random sizings and match each in the kit's KLayout LVS deck.

The result is a score for the floorplan, never a gate. A sizing that fails is copied into
tests/cases/opamp_variants.py once its cause is known."""

import argparse
import copy
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from blocks.opamp import cells, floorplan
from spurtile import kitlvs, layout, netlist, tech


def grid(value):
    return round(round(value / tech.GRID) * tech.GRID, 3)


def sizing(rng):
    """The committed sizing with every array's units, finger and length drawn at random."""
    drawn = copy.deepcopy(cells.read_sizing())
    drawn["pair"].update(units=rng.choice([2, 4, 6, 8]), finger=grid(rng.uniform(0.5, 10)),
                         length=grid(rng.choice([0.13, rng.uniform(0.13, 10)])))
    drawn["load"].update(units=rng.choice([2, 4, 6]), finger=grid(rng.uniform(0.5, 20)),
                         length=grid(rng.uniform(0.13, 3)))
    drawn["m6"].update(units=rng.randint(1, 12), finger=grid(rng.uniform(0.5, 20)), length=grid(rng.uniform(0.13, 3)))
    drawn["bias"].update(tail_units=rng.choice([2, 4, 6, 8]), sink_units=rng.choice([2, 4, 6, 8, 12, 16]),
                         finger=grid(rng.uniform(0.5, 12)), length=grid(rng.uniform(0.13, 10)))
    drawn["rc"].update(segments=rng.randint(1, 6), width=grid(rng.uniform(0.5, 3)), length=grid(rng.uniform(0.5, 10)))
    drawn["cc"].update(plates=rng.randint(1, 40), side=grid(rng.uniform(1.2, 12)))
    return drawn


def try_one(seed, folder):
    """(seed, verdict, reason): match, MISMATCH, refused or deck."""
    name = f"probe_{seed:03d}"
    block = cells.opamp(sizing(random.Random(seed)))
    block.name = name
    for instance in block.instances:
        instance.cell.name = name + instance.cell.name.removeprefix("opamp")
    try:
        drawing = layout.new_layout()
        cell = floorplan.draw(drawing, block)
    except ValueError as error:
        return seed, "refused", str(error)
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    gds, cdl = run / f"{name}.gds", run / f"{name}.cdl"
    layout.write_gds(drawing, cell, str(gds))
    cdl.write_text(kitlvs.purged(netlist.text(block, "cdl")))
    try:
        matched = kitlvs.run(gds, name, run / "lvs", cdl).matched
    except kitlvs.DeckError as error:
        return seed, "deck", str(error)
    return seed, "match" if matched else "MISMATCH", ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("build/probe_sizings"))
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    seeds = range(options.seed, options.seed + options.count)
    tally = {}
    with ProcessPoolExecutor(options.workers) as pool:
        for seed, verdict, reason in pool.map(try_one, seeds, [options.out.resolve()] * len(seeds)):
            tally[verdict] = tally.get(verdict, 0) + 1
            if verdict != "match":
                print(f"seed {seed}: {verdict} {reason}")
    print(f"probe-sizings seeds {seeds[0]} to {seeds[-1]}: " + ", ".join(f"{count} {verdict}" for verdict, count in
                                                                          sorted(tally.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
