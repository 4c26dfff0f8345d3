"""Draw random array descriptions and run them through signoff's DRC and LVS, the kit's KLayout LVS,
make check-patterns and make check-rings.

The result is a score for the array compiler, never a gate. A description that fails is copied into
tests/cases/arrays.py by hand once its cause is known.
"""

import argparse
import json
import os
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spurtile import build, kitlvs, layout, netlist, tech
from spurtile.checks import patterns
from spurtile.checks import rings as ring_check
from spurtile.passive import Capacitor, PassiveArray, Resistor
from spurtile.pattern import DUMMY, RAILS, Device, MosArray, PatternError

ROOT = Path(__file__).resolve().parent.parent
LETTERS = "ABC"


def grid(value):
    return round(round(value / tech.GRID) * tech.GRID, 3)


def random_pattern(rng, letters, rows, columns):
    pattern = []
    for _ in range(rows):
        while True:
            text = "".join(rng.choice(letters + DUMMY * 2) for _ in range(columns))
            if any(letter != DUMMY for letter in text):
                break
        pattern.append(text)
    for letter in letters:
        if not any(letter in text for text in pattern):
            row = rng.randrange(rows)
            column = rng.randrange(columns)
            pattern[row] = pattern[row][:column] + letter + pattern[row][column + 1:]
    return pattern


def draw_passive(rng, index, kind):
    letters = LETTERS[:rng.randint(1, 3)]
    rows = rng.randint(1, 3)
    columns = rng.randint(len(letters), 8)
    pattern = random_pattern(rng, letters, rows, columns)
    used = {letter for text in pattern for letter in text}
    nets = ["A", "B", "C", "VSS"]
    devices = {}
    for letter in letters:
        if letter not in used:
            continue
        first, second = rng.sample(nets, 2)
        name = f"{'R' if kind == 'rppd' else 'C'}{letter}"
        devices[letter] = Resistor(name, first, second) if kind == "rppd" else Capacitor(name, first, second)
    if kind == "rppd":
        width = grid(rng.choice([0.5, rng.uniform(0.5, 4.0)]))
        length = grid(rng.choice([0.5, rng.uniform(0.5, 20.0)]))
    else:
        width = grid(rng.choice([1.14, rng.uniform(1.14, 20.0)]))
        length = grid(rng.choice([1.145, rng.uniform(1.14, 20.0)]))
    return PassiveArray(name=f"probe_{index:03d}", kind=kind, width=width, length=length, pattern=pattern,
                        devices=devices, dummy=rng.choice(["VSS", "VSS", "GUARD"]))


def draw_description(rng, index):
    kind = rng.choice(["nmos", "pmos", "nmos", "pmos", "rppd", "cap_cmim"])
    if kind in ("rppd", "cap_cmim"):
        return draw_passive(rng, index, kind)
    polarity = kind
    rail = RAILS[polarity]
    width = grid(rng.choice([0.3, rng.uniform(0.3, 1.0), rng.uniform(1.0, 10.0)]))
    length = grid(rng.choice([0.13, 10 ** rng.uniform(-0.88, 1.0)]))
    letters = LETTERS[:rng.randint(1, 3)]
    rows = rng.randint(1, 5)
    columns = rng.randint(len(letters), 12)

    # nets: diodes, shared gates, and sources on the rail or off it
    source = rng.choice([rail, "S"])
    devices = {}
    for letter in letters:
        drain = f"N{letter}"
        gate = rng.choice([drain, drain, "G", f"G{letter}", "NA", source, rail])
        own_source = source if rng.random() < 0.8 else f"S{letter}"
        devices[letter] = Device(f"M{letter}", drain=drain, gate=gate, source=own_source)
    well, dummy = "", ""
    if polarity == "pmos" and rng.random() < 0.25:
        well = "TOP"
        dummy = rng.choice(["", "TOP"])

    pattern = random_pattern(rng, letters, rows, columns)
    used = {letter for text in pattern for letter in text}
    devices = {letter: device for letter, device in devices.items() if letter in used}
    return MosArray(name=f"probe_{index:03d}", polarity=polarity, width=width, length=length, pattern=pattern,
                    devices=devices, well=well, dummy=dummy)


def describe(array):
    if isinstance(array, PassiveArray):
        return {"name": array.name, "kind": array.kind, "width": array.width, "length": array.length,
                "pattern": array.pattern, "dummy": array.dummy,
                "devices": {letter: list(vars(device).values()) for letter, device in array.devices.items()}}
    return {"name": array.name, "polarity": array.polarity, "width": array.width, "length": array.length,
            "pattern": array.pattern, "well": array.well, "dummy": array.dummy,
            "devices": {letter: [d.drain, d.gate, d.source] for letter, d in array.devices.items()}}


def kit_match(array, folder):
    try:
        return kitlvs.match(array, folder / "gds" / f"{array.name}.gds", folder / "kit" / array.name).matched
    except kitlvs.DeckError as error:
        return f"deck: {error}"


def signoff_report(folder, name, cells, layout_path, schematic_path, only):
    """Run `signoff run --only ONLY` on `cells`, whose files follow the templates `layout_path` and
    `schematic_path` (from the project's root, with {cell}), through a configuration NAME.toml written
    into `folder`. Returns the path of the report, which a run that fails to start leaves missing."""
    config = Path(folder) / f"{name}.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    config.write_text(f'kind = "analog"\nkit = "{tech.KIT}"\n[library]\ncells = [{listed}]\n'
                      f'layout = "{layout_path}"\nschematic = "{schematic_path}"\n')
    report = ROOT / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "run", os.path.relpath(config, ROOT), "--only", only], cwd=ROOT,
                          capture_output=True, text=True)
    (Path(folder) / "signoff.out").write_text(done.stdout + done.stderr)
    return report


def failures(report, checks=("drc", "lvs")):
    """Failed items of `checks` in a signoff report, by cell; a check that did not run is an error."""
    failed = {}
    for name in checks:
        check = report["checks"].get(name)
        if check is None:
            raise ValueError(f"the signoff report holds no {name} check")
        if check["status"] != "pass" and not any(item["status"] != "pass" for item in check["items"]):
            raise ValueError(f"signoff's {name} check is {check['status']} with no failed item")
        for item in check["items"]:
            if item["status"] != "pass":
                failed.setdefault(item["name"].split("/")[0], []).append(f"{name}: {item['name']}: {item['text']}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=24)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("build/probe"))
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)

    rng = random.Random(options.seed)
    folder = (ROOT / options.out).resolve()
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)

    # draw until `count` descriptions are legal; refusals are counted, not run
    arrays, refused, index = [], 0, 0
    while len(arrays) < options.count:
        index += 1
        try:
            array = draw_description(rng, index)
            drawing = layout.new_layout()
            drawn = build.draw(drawing, array)
        except PatternError:
            refused += 1
            continue
        layout.write_gds(drawing, drawn.cell, str(folder / "gds" / f"{array.name}.gds"))
        netlist.write(array, folder / "spice" / f"{array.name}.spice")
        arrays.append(array)
    (folder / "descriptions.json").write_text(json.dumps([describe(array) for array in arrays], indent=1))

    relative = folder.relative_to(ROOT)
    report = signoff_report(folder, "probe", [array.name for array in arrays], f"{relative}/gds/{{cell}}.gds",
                            f"{relative}/spice/{{cell}}.spice", "drc,lvs")

    with ThreadPoolExecutor(options.workers) as pool:
        kit = dict(zip((array.name for array in arrays), pool.map(lambda a: kit_match(a, folder), arrays)))

    own = {outcome.name: [f"check-patterns: {problem}" for problem in outcome.problems]
           for outcome in patterns.run(arrays, folder / "patterns")}
    for array in arrays:
        reports, general = ring_check.check(array, folder / "gds" / f"{array.name}.gds")
        own[array.name] += [f"check-rings: {report.line()}" for report in reports if not report.passed] + general

    failed = failures(json.loads(report.read_text()))
    clean = 0
    for array in arrays:
        problems = failed.get(array.name, []) + ([] if kit[array.name] is True else [f"kit deck: {kit[array.name]}"])
        problems += own[array.name]
        clean += not problems
        for problem in problems:
            print(f"{array.name}: {problem}")
    print(f"probe seed {options.seed}: {clean} of {len(arrays)} clean, {refused} refused as PatternError")
    return 0


if __name__ == "__main__":
    sys.exit(main())
