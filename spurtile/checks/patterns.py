"""The netlister against the kit's KLayout extraction, pattern by pattern.

Every pattern is drawn from its description into one GDS, which the kit's deck extracts once, without
simplification, so that each gate finger, segment and plate is a device with its position. The
netlister's CDL and the extraction must hold the same devices, counted per finger and again after
parallel devices are merged by one rule on both sides, and the fingers must stand in the order of the
pattern. Devices with every terminal on one net, which the deck drops, are set aside on both sides."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from spurtile import build, kitlvs, layout, netlist
from spurtile.checks import readback

TOP = "check_patterns"
SPACING = layout.nm(20.0)
TERMINALS = {"m": 4, "r": 3, "c": 2}
POSITION = re.compile(r"\*\s*device instance \S+ \S+ \S+ ([-+0-9.e]+),([-+0-9.e]+) \S+\s*$")


class PatternCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """A device line: widths are per finger, in um."""

    name: str
    model: str
    nets: tuple
    width: float
    length: float
    fingers: int
    position: tuple = None

    @property
    def aside(self):
        return len(set(self.nets)) == 1

    @property
    def terminals(self):
        if self.model == "cap_cmim":
            return self.nets
        if len(self.nets) == 4:
            drain, gate, source, body = self.nets
            return gate, frozenset((drain, source)), body
        return frozenset(self.nets[:2]), self.nets[2]


def parse(text):
    """{circuit: [Device]} of a SPICE or CDL netlist, with the positions that the deck's comments give."""
    circuits, circuit, position = {}, None, None
    try:
        lines = kitlvs.joined(text)
    except RuntimeError as error:
        raise PatternCheckError(str(error)) from error
    for number, line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            match = POSITION.match(stripped)
            if match:
                position = (float(match.group(1)), float(match.group(2)))
            continue
        words = stripped.split()
        card = words[0].lower()
        if card == ".subckt" and len(words) > 1:
            circuit = words[1]
            circuits[circuit] = []
            continue
        if card == ".ends":
            circuit = None
            continue
        if card in (".end", ".global"):
            continue
        if card.startswith("x") and circuit is not None:
            continue
        if card[0] not in TERMINALS or circuit is None:
            raise PatternCheckError(f"line {number}: cannot read {stripped!r}")
        circuits[circuit].append(_device(number, words, position))
        position = None
    return circuits


def _device(number, words, position):
    count = TERMINALS[words[0][0].lower()]
    if len(words) < count + 2 or any("=" in word for word in words[1:count + 2]):
        raise PatternCheckError(f"line {number}: {words[0]} needs {count} nets and a model")
    try:
        parameters = kitlvs.parameters(words[count + 2:], f"line {number}")
    except RuntimeError as error:
        raise PatternCheckError(str(error)) from error
    for key in ("w", "l"):
        if key not in parameters:
            raise PatternCheckError(f"line {number}: {words[0]} has no {key.upper()}")
    per_device = int(round(parameters.get("ng", parameters.get("nf", 1))))
    copies = int(round(parameters.get("m", 1)))
    if per_device < 1 or copies < 1:
        raise PatternCheckError(f"line {number}: {words[0]} has no fingers")
    nets = tuple(net.replace("\\", "") for net in words[1:count + 1])
    return Device(words[0], words[count + 1].lower(), nets, round(parameters["w"] * 1e6 / per_device, 4),
                  round(parameters["l"] * 1e6, 4), per_device * copies, position)


def per_finger(devices):
    """(model, finger width, length) of every finger."""
    counted = Counter()
    for device in devices:
        counted[(device.model, device.width, device.length)] += device.fingers
    return counted


def merged(devices):
    """(model, length, summed width, fingers) of every group of parallel devices: one model and length,
    and the same nets on the same terminals, with source and drain taken either way round."""
    groups = {}
    for device in devices:
        key = (device.model, device.length, device.terminals)
        width, fingers = groups.get(key, (0.0, 0))
        groups[key] = (width + device.width * device.fingers, fingers + device.fingers)
    return Counter((model, length, round(width, 4), fingers) for (model, length, _), (width, fingers) in groups.items())


def _difference(label, ours, theirs, describe):
    lines = []
    for key in sorted(set(ours) | set(theirs), key=str):
        if ours[key] != theirs[key]:
            lines.append(f"{label}: the netlister has {ours[key]} of {describe(key)} where the extraction has "
                         f"{theirs[key]}")
    return lines


def compare(ours, theirs):
    """Counts of both sides and the lines where they differ."""
    kept = [device for device in ours if not device.aside]
    found = [device for device in theirs if not device.aside]
    counts = {"fingers": sum(device.fingers for device in kept), "merged": sum(merged(kept).values()),
              "aside": sum(device.fingers for device in ours if device.aside),
              "aside_extracted": sum(device.fingers for device in theirs if device.aside)}
    problems = _difference("per finger", per_finger(kept), per_finger(found),
                           lambda key: f"{key[0]} {key[1]:g} x {key[2]:g} um")
    problems += _difference("merged", merged(kept), merged(found),
                            lambda key: f"{key[0]} {key[2]:g} x {key[1]:g} um in {key[3]} fingers")
    return counts, problems


@dataclass
class Outcome:
    name: str
    counts: dict
    rows: list
    problems: list
    notes: list = field(default_factory=list)

    def line(self):
        counts = self.counts
        text = (f"{self.name}: {counts.get('fingers', 0)} fingers, {counts.get('merged', 0)} after merging, "
                f"{counts.get('aside', 0)} set aside in the netlist and {counts.get('aside_extracted', 0)} in the "
                f"extraction; rows read {' '.join(self.rows) or 'nothing'}")
        text += "".join(f" ({note})" for note in self.notes)
        return text + ("" if not self.problems else ", FAIL: " + "; ".join(self.problems))


def judge(array, ours, theirs):
    """The outcome for one pattern, from the netlister's devices and the extracted ones."""
    counts, problems = compare(ours, theirs)
    if any(device.position is None for device in theirs):
        return Outcome(array.name, counts, [], problems + ["the extraction gives no position for some devices"])
    rows, order, notes = readback.read(array, theirs)
    return Outcome(array.name, counts, rows, problems + order, notes)


def draw_all(arrays, gds):
    """Every pattern drawn into one GDS, side by side under one top cell."""
    drawing = layout.new_layout()
    top = drawing.create_cell(TOP)
    x = 0
    for array in arrays:
        if array.name == TOP:
            raise PatternCheckError(f"a pattern may not be named {TOP}")
        cell = build.draw(drawing, array).cell
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x - box.left, -box.bottom))))
        x += box.width() + SPACING
    layout.write_gds(drawing, top, str(gds))


def run(arrays, folder):
    """Outcomes of every pattern; a deck that cannot run or an extraction that cannot be read raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "patterns.gds"
    draw_all(arrays, gds)
    result = kitlvs.run(gds, TOP, folder / "deck", options=("--no_simplify", "--spice_comments"))
    extracted = parse(result.extracted.read_text())
    outcomes = []
    for array in arrays:
        text = netlist.text(array, "cdl")
        (folder / f"{array.name}.cdl").write_text(text)
        ours = parse(text).get(array.name)
        theirs = extracted.get(array.name)
        if ours is None or theirs is None:
            side = "netlister" if ours is None else "extraction"
            outcomes.append(Outcome(array.name, {}, [], [f"the {side} has no circuit {array.name}"]))
            continue
        outcomes.append(judge(array, ours, theirs))
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the netlister with the kit's extraction on every pattern.")
    parser.add_argument("sources", nargs="+", help="modules or files that hold ARRAYS of pattern descriptions")
    parser.add_argument("--out", type=Path, default=Path("build/patterns"))
    options = parser.parse_args(argv)
    arrays = [describe() for describe in build.descriptions(options.sources)[0].values()]
    try:
        outcomes = run(arrays, options.out)
    except (PatternCheckError, kitlvs.DeckError) as error:
        print(f"check-patterns: FAIL, {error}")
        return 1
    for outcome in outcomes:
        print(outcome.line())
    passed = all(not outcome.problems for outcome in outcomes)
    print(f"check-patterns: {len(outcomes)} patterns, " + ("pass" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
