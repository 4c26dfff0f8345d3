"""Own measurements of two of the kit's rules on built cells: LU.b, the distance from N+ outside an
n-well to a substrate tie, and the spacing beside wide metal. Layer numbers come from the kit's layer
properties file, and every figure is printed against its limit."""

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from spurtile import tech

SOURCE = re.compile(r"^(\d+)/(\d+)")


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finding:
    """One rule's worst figure in one cell. `figure` is None where the cell has nothing to judge."""

    cell: str
    rule: str
    measure: str
    figure: float | None
    limit: str
    passed: bool
    place: str = ""

    def line(self):
        value = "nothing to judge" if self.figure is None else (
            "no tie" if self.figure == float("inf") else f"{self.figure:.3f} um")
        place = f" at {self.place}" if self.place else ""
        return f"{self.cell}: {self.rule}: {self.measure} {value} ({self.limit}){place}: " + (
            "pass" if self.passed else "FAIL")


def layer_map_path():
    return tech.kit_file("libs.tech/klayout/tech/sg13g2.lyp", "layer properties", RuleError, plural=True)


def read_layer_map(path):
    """{'Metal1.drawing': (8, 0), ...} from a KLayout layer properties file."""
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise RuleError(f"cannot read the layer map {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise RuleError(f"the layer map {path} is not valid XML: {error}") from None
    found = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = SOURCE.match(source or "")
        if name and match:
            found[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not found:
        raise RuleError(f"the layer map {path} names no layer")
    return found


class Cell:
    """The flattened shapes of a GDS file's one top cell, by layer name."""

    def __init__(self, path, layer_map):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path} cannot be read as GDS: {str(error).splitlines()[0]}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.name = self.top.name
        self.layer_map = layer_map
        self.dbu = self.layout.dbu

    def region(self, name):
        if name not in self.layer_map:
            raise RuleError(f"the layer map has no layer {name}")
        index = self.layout.find_layer(*self.layer_map[name])
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def extent(self):
        return db.Region(self.top.bbox())

    def point(self, box):
        """A box's centre in um, for a place in the output."""
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"


def check(path, layer_map):
    from spurtile.checks import latchup, wide_metal
    cell = Cell(path, layer_map)
    return [latchup.measure(cell)] + [wide_metal.measure(cell, rule) for rule in wide_metal.RULES]


def _checked(job):
    path, layer_map = job
    try:
        return check(path, layer_map), None
    except RuleError as error:
        return None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on built cells.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--layers", type=Path, help="the kit's layer properties file (default: from $PDK_ROOT)")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    options = parser.parse_args(argv)
    try:
        layer_map = read_layer_map(options.layers or layer_map_path())
    except RuleError as error:
        print(f"check-rules: {error}")
        return 2

    jobs = [(path, layer_map) for path in options.gds]
    if options.workers > 1 and len(jobs) > 1:
        with ProcessPoolExecutor(options.workers) as pool:
            results = list(pool.map(_checked, jobs))
    else:
        results = [_checked(job) for job in jobs]

    passed, count, failed = True, 0, 0
    for path, (findings, error) in zip(options.gds, results):
        if error:
            print(f"{path}: FAIL, {error}")
            passed = False
            failed += 1
            continue
        for finding in findings:
            print(finding.line())
            passed = passed and finding.passed
        count += 1
    print(f"check-rules: {count} cells, " + ("pass" if passed else f"FAIL ({failed} cells not read)" if failed
                                              else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
