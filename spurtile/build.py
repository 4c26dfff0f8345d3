"""Write the GDS and SPICE of every cell of a block from its descriptions."""

import argparse
import importlib
import importlib.util
import sys
from pathlib import Path

from spurtile import capacitor, layout, lef, mosarray, netlist, resistor
from spurtile.passive import PassiveArray
from spurtile.pattern import MosArray


def draw(drawing, item):
    """Draw a MOS or passive array with its own layout writer."""
    if isinstance(item, MosArray):
        return mosarray.draw(drawing, item)
    if isinstance(item, PassiveArray):
        return (resistor if item.kind == "rppd" else capacitor).draw(drawing, item)
    raise TypeError(f"{item.name}: no layout writer for {type(item).__name__}")


def build(arrays, gds_folder, spice_folder, cdl_folder, schematics=None, blocks=None, lef_folder=None):
    """Draw and netlist every array and block; cells in `schematics` are netlisted only, until a
    layout writer draws them. A block comes with its floorplan, which draws its top cell."""
    # every cell is described and drawn before the first file is written, so a bad one leaves nothing
    made = []
    for name, describe in arrays.items():
        array = describe()
        drawing = layout.new_layout()
        made.append((name, array, drawing, draw(drawing, array)))
    for name, (describe, floorplan) in (blocks or {}).items():
        block = describe()
        drawing = layout.new_layout()
        made.append((name, block, drawing, Placed(floorplan(drawing, block))))
    written = [(name, describe()) for name, describe in (schematics or {}).items()]
    for folder in (gds_folder, spice_folder, cdl_folder):
        folder.mkdir(parents=True, exist_ok=True)
    for name, array, drawing, drawn in made:
        layout.write_gds(drawing, drawn.cell, str(gds_folder / f"{name}.gds"))
        netlist.write(array, spice_folder / f"{name}.spice")
        netlist.write(array, cdl_folder / f"{name}.cdl", "cdl")
        print(f"{name}: {gds_folder / name}.gds {spice_folder / name}.spice {cdl_folder / name}.cdl")
        if getattr(array, "pins", None) and lef_folder is not None:
            pins = [(port, *array.pins[port]) for port in array.ports]
            print(f"{name}: {lef.write(gds_folder / f'{name}.gds', name, lef_folder / f'{name}.lef', pins)}")
    for name, item in written:
        netlist.write(item, spice_folder / f"{name}.spice")
        netlist.write(item, cdl_folder / f"{name}.cdl", "cdl")
        print(f"{name}: {spice_folder / name}.spice {cdl_folder / name}.cdl (no layout yet)")


class Placed:
    """A block's top cell, as the build writes it."""

    def __init__(self, cell):
        self.cell = cell


def load(source):
    """The module of descriptions, by dotted name or by the path of a .py file."""
    if not source.endswith(".py"):
        return importlib.import_module(source)
    path = Path(source)
    if not path.is_file():
        raise FileNotFoundError(f"no description file {path}")
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="+",
                        help="modules or files that hold ARRAYS, such as blocks.opamp.cells or tests/cases/arrays.py")
    parser.add_argument("--out", default="build", type=Path)
    options = parser.parse_args(argv)
    arrays, schematics, blocks = {}, {}, {}
    for source in options.blocks:
        module = load(source)
        found = [dict(module.ARRAYS), dict(getattr(module, "SCHEMATICS", {})), dict(getattr(module, "BLOCKS", {}))]
        names = [set(group) for group in found]
        taken = set(arrays) | set(schematics) | set(blocks)
        clash = taken & set().union(*names) | (names[0] & names[1]) | (names[0] & names[2]) | (names[1] & names[2])
        if clash:
            raise ValueError(f"{source}: cell names {sorted(clash)} are already taken")
        arrays.update(found[0])
        schematics.update(found[1])
        blocks.update(found[2])
    build(arrays, options.out / "gds", options.out / "spice", options.out / "cdl", schematics, blocks,
          options.out / "lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
