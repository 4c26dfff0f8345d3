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


def build(arrays, gds_folder, spice_folder, cdl_folder, blocks=None, lef_folder=None):
    """Draw and netlist every array and block. A block comes with its floorplan, which draws its top
    cell, and a block with pins gets a LEF abstract too. A block whose floorplan is None is not laid
    out yet, so only its netlists are written."""
    # every cell is described and drawn before the first file is written, so a bad one leaves nothing
    made = []
    for name, describe in arrays.items():
        array = describe()
        drawing = layout.new_layout()
        made.append((name, array, drawing, draw(drawing, array).cell))
    for name, (describe, floorplan) in (blocks or {}).items():
        block = describe()
        if floorplan is None:
            made.append((name, block, None, None))
            continue
        drawing = layout.new_layout()
        made.append((name, block, drawing, floorplan(drawing, block)))
    for folder in (gds_folder, spice_folder, cdl_folder):
        folder.mkdir(parents=True, exist_ok=True)
    abstracts = 0
    for name, array, drawing, cell in made:
        netlist.write(array, spice_folder / f"{name}.spice")
        netlist.write(array, cdl_folder / f"{name}.cdl", "cdl")
        if cell is None:
            print(f"{name}: {spice_folder / name}.spice {cdl_folder / name}.cdl (no floorplan yet)")
            continue
        layout.write_gds(drawing, cell, str(gds_folder / f"{name}.gds"))
        print(f"{name}: {gds_folder / name}.gds {spice_folder / name}.spice {cdl_folder / name}.cdl")
        if getattr(array, "pins", None) and lef_folder is not None:
            pins = [(port, *array.pins[port]) for port in array.ports]
            print(f"{name}: {lef.write(gds_folder / f'{name}.gds', name, lef_folder / f'{name}.lef', pins)}")
            abstracts += 1
    return len(made), abstracts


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


def descriptions(sources):
    """(arrays, blocks) of every module or file in `sources`, by cell name; a name used twice is an error."""
    arrays, blocks = {}, {}
    for source in sources:
        module = load(source)
        found, placed = dict(module.ARRAYS), dict(getattr(module, "BLOCKS", {}))
        clash = (set(arrays) | set(blocks)) & (set(found) | set(placed)) | (set(found) & set(placed))
        if clash:
            raise ValueError(f"{source}: cell names {sorted(clash)} are already taken")
        arrays.update(found)
        blocks.update(placed)
    return arrays, blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="+",
                        help="modules or files that hold ARRAYS, such as blocks.opamp.cells or tests/cases/arrays.py")
    parser.add_argument("--out", default="build", type=Path)
    options = parser.parse_args(argv)
    folders = {kind: options.out / kind for kind in ("gds", "spice", "cdl", "lef")}
    try:
        arrays, blocks = descriptions(options.blocks)
        cells, abstracts = build(arrays, folders["gds"], folders["spice"], folders["cdl"], blocks, folders["lef"])
    except (ValueError, FileNotFoundError, ModuleNotFoundError) as error:
        # a description that cannot be drawn is refused before the first file is written
        print(f"build: {error}; nothing was written", file=sys.stderr)
        return 2
    print(f"build: {cells} cell{'' if cells == 1 else 's'}; GDS in {folders['gds']}/, SPICE in {folders['spice']}/, "
          f"CDL in {folders['cdl']}/, {abstracts} LEF abstract{'' if abstracts == 1 else 's'} in {folders['lef']}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
