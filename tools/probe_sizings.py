"""Draw the op-amp or the sampler on random sizings, match each in the kit's KLayout LVS deck, and run
signoff's DRC, which is the kit's KLayout DRC deck, and the own measures of LU.b and of the spacing beside
wide metal on every drawn one.

The result is a score for the floorplan, never a gate. A sizing that fails is copied into the block's
regression cases, such as tests/cases/opamp_variants.py, once its cause is known."""

import argparse
import copy
import json
import os
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import ModuleType
from typing import Callable

from blocks.opamp import cells as opamp_cells
from blocks.opamp import floorplan as opamp_floorplan
from blocks.sampler import cells as sampler_cells
from blocks.sampler import floorplan as sampler_floorplan
from spurtile import kitlvs, layout, netlist, tech
from spurtile.checks import rules
from tools.probe_arrays import ROOT, failures, signoff_report


def grid(value):
    return round(round(value / tech.GRID) * tech.GRID, 3)


def opamp_sizing(rng):
    """The committed op-amp sizing with every array's units, finger and length drawn at random."""
    drawn = copy.deepcopy(opamp_cells.read_sizing())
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


def sampler_sizing(rng):
    """The committed sampler sizing with every section that its description reads drawn at random.

    Fingers without a range of their own run from the contacted minimum of 0.3 um to 2 um. The switch
    and MOFF counts stay even, since the switch's cancelling dummy and MOFF's two flanks halve them."""
    drawn = copy.deepcopy(sampler_cells.read_sizing())

    def finger(low=0.3, high=2.0):
        return grid(rng.uniform(low, high))

    def length():
        return grid(rng.choice([0.13, rng.uniform(0.13, 1.0)]))

    def units(low, high):
        return rng.randint(low, high)

    def even(low, high):
        return rng.choice(range(low, high + 1, 2))

    # MOS arrays
    drawn["switch"].update(units=even(2, 8), finger=finger(0.5, 4.0), length=length())
    drawn["boost"].update(finger=finger(), length=length(), charge_units=units(1, 3), top_units=units(1, 3),
                          pull_units=units(1, 3))
    drawn["stack"].update(finger=finger(), length=length(), cascode_units=units(1, 3), off_units=even(2, 4))
    drawn["pull"].update(finger=finger(), length=length(), kick_units=units(1, 4), follow_units=units(1, 4),
                         pass_units=units(1, 4), wide_units=units(1, 4))
    drawn["weak"].update(finger=finger(), length=grid(rng.uniform(0.5, 4.0)), input_units=units(1, 2),
                         narrow_units=units(1, 2))
    drawn["logic_n"].update(finger=finger(), length=length())
    drawn["logic_p"].update(finger=finger(), length=length(), pass_units=units(1, 4))
    drawn["delay"].update(finger=finger(), length=grid(rng.uniform(0.13, 2.0)))

    # resistor and plates
    drawn["rpass"].update(width=grid(rng.uniform(0.5, 2.0)), length=grid(rng.uniform(1.0, 12.0)),
                          segments=units(1, 3))
    for section, low, high in (("cboost", 5, 25), ("chold", 4, 20), ("cdelay", 3, 12), ("cbottom", 2, 8)):
        drawn[section]["side"] = grid(rng.uniform(low, high))
    return drawn


@dataclass(frozen=True)
class Probed:
    describe: Callable
    floorplan: ModuleType
    sizing: Callable
    config: str


BLOCKS = {"opamp": Probed(opamp_cells.opamp, opamp_floorplan, opamp_sizing, "probe_sizings"),
          "sampler": Probed(sampler_cells.sampler, sampler_floorplan, sampler_sizing, "probe_sizings_sampler")}


def try_one(seed, folder, block="opamp"):
    """(seed, verdict, reason): match, MISMATCH, refused or deck."""
    probed = BLOCKS[block]
    name = f"probe_{seed:03d}"
    description = probed.describe(probed.sizing(random.Random(seed)))
    description.rename(name)
    try:
        drawing = layout.new_layout()
        cell = probed.floorplan.draw(drawing, description)
    except ValueError as error:
        return seed, "refused", str(error)
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    gds, cdl = run / f"{name}.gds", run / f"{name}.cdl"
    layout.write_gds(drawing, cell, str(gds))
    netlist.write(description, run / f"{name}.spice")
    cdl.write_text(kitlvs.purged(netlist.text(description, "cdl")))
    try:
        matched = kitlvs.run(gds, name, run / "lvs", cdl).matched
    except kitlvs.DeckError as error:
        return seed, "deck", str(error)
    return seed, "match" if matched else "MISMATCH", ""


def check_rules(gds, layer_map):
    """Lines of the own rule findings that fail on one drawn sizing; a GDS they cannot read fails with
    its reason."""
    try:
        return [finding.line() for finding in rules.check(gds, layer_map) if not finding.passed]
    except rules.RuleError as error:
        return [f"{Path(gds).stem}: {error}: FAIL"]


def drc(folder, names, config):
    """Failed DRC items by cell, from `signoff run --only drc` on the drawn sizings in `folder`."""
    relative = os.path.relpath(folder, ROOT)
    report = signoff_report(folder, config, names, f"{relative}/{{cell}}/{{cell}}.gds",
                            f"{relative}/{{cell}}/{{cell}}.spice", "drc")
    return read_drc(report, names)


def read_drc(report, names):
    """Failed DRC items by cell from a signoff report; a missing or unreadable report, or one that leaves
    out a cell of `names`, is an error."""
    if not Path(report).is_file():
        raise RuntimeError(f"signoff wrote no report at {report}, so the DRC of the sizings is unknown")
    try:
        read = json.loads(Path(report).read_text())
        judged = {item["name"].split("/")[0] for item in read["checks"]["drc"]["items"]}
        failed = failures(read, ("drc",))
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuntimeError(f"cannot read signoff's report {report}: {error!r}") from error
    missing = sorted(set(names) - judged)
    if missing:
        raise RuntimeError(f"signoff's DRC report {report} holds no item of {', '.join(missing)}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", choices=sorted(BLOCKS), default="opamp")
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("build/probe_sizings"))
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    seeds = range(options.seed, options.seed + options.count)
    folder = options.out.resolve()
    layer_map = rules.read_layer_map(rules.layer_map_path())
    tally, drawn = {}, []
    with ProcessPoolExecutor(options.workers) as pool:
        for seed, verdict, reason in pool.map(try_one, seeds, [folder] * len(seeds), [options.block] * len(seeds)):
            tally[verdict] = tally.get(verdict, 0) + 1
            if verdict != "refused":
                drawn.append(f"probe_{seed:03d}")
            if verdict != "match":
                print(f"seed {seed}: {verdict} {reason}")

        # own rule check
        paths = [folder / name / f"{name}.gds" for name in drawn]
        ruled = {name: lines for name, lines in zip(drawn, pool.map(check_rules, paths, [layer_map] * len(paths)))
                 if lines}

    # signoff places every drawn sizing in one layout and runs the kit's DRC decks over it, one thread a deck
    failed = drc(folder, drawn, BLOCKS[options.block].config) if drawn else {}
    for name, problems in sorted(failed.items()):
        for problem in problems:
            print(f"seed {int(name.removeprefix('probe_'))}: {problem}")
    for name, lines in sorted(ruled.items()):
        for line in lines:
            print(f"seed {int(name.removeprefix('probe_'))}: rules: {line}")
    tally["DRC fail"] = len(failed)
    tally["rule fail"] = len(ruled)
    print(f"probe-sizings {options.block} seeds {seeds[0]} to {seeds[-1]}: {len(drawn)} drawn; " + ", ".join(
        f"{count} {verdict}" for verdict, count in sorted(tally.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
