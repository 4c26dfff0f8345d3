"""Write the GDS and SPICE of every cell of a block from its descriptions."""

import argparse
import importlib
import sys
from pathlib import Path

from spurtile import layout, mosarray, netlist


def build(arrays, gds_folder, spice_folder, cdl_folder):
    # every cell is described and drawn before the first file is written, so a bad one leaves nothing
    made = []
    for name, describe in arrays.items():
        array = describe()
        drawing = layout.new_layout()
        made.append((name, array, drawing, mosarray.draw(drawing, array)))
    for folder in (gds_folder, spice_folder, cdl_folder):
        folder.mkdir(parents=True, exist_ok=True)
    for name, array, drawing, drawn in made:
        layout.write_gds(drawing, drawn.cell, str(gds_folder / f"{name}.gds"))
        netlist.write(array, spice_folder / f"{name}.spice")
        netlist.write(array, cdl_folder / f"{name}.cdl", "cdl")
        print(f"{name}: {gds_folder / name}.gds {spice_folder / name}.spice {cdl_folder / name}.cdl")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="module that holds ARRAYS, such as blocks.opamp.cells")
    parser.add_argument("--out", default="build", type=Path)
    options = parser.parse_args(argv)
    module = importlib.import_module(options.block)
    build(module.ARRAYS, options.out / "gds", options.out / "spice", options.out / "cdl")
    return 0


if __name__ == "__main__":
    sys.exit(main())
