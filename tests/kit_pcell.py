# Draws the kit's own PCells side by side in one top cell, for tests/test_units.py.

import json
import os

import pya

LIBRARY = "SG13_dev"
SPACING = 10000

# lengths in nm
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(os.environ["KIT_TOP"])
gatpoly = layout.layer(5, 0)
metal1 = layout.layer(8, 0)


def pieces(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layer))
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: box.left)


def wiring(cell, shift):
    # The PCell leaves each finger on its own gate and source net, and the deck then reports
    # two devices of half the width. We join them in the top cell as a designer would.
    gates = pieces(cell, gatpoly)
    stripes = pieces(cell, metal1)
    if len(gates) != 2 or len(stripes) != 3:
        raise RuntimeError(f"{cell.name}: expected 2 gates and 3 Metal1 stripes, found {len(gates)} and {len(stripes)}")

    # gate bar
    gate_top = max(box.top for box in gates)
    bar = pya.Box(gates[0].left, gate_top - 50, gates[-1].right, gate_top + 250)
    top.shapes(gatpoly).insert(bar.moved(shift))

    # source strap, clear of the drain stripe
    bottom = min(box.bottom for box in stripes)
    for stripe in (stripes[0], stripes[-1]):
        top.shapes(metal1).insert(pya.Box(stripe.left, bottom - 600, stripe.right, stripe.bottom).moved(shift))
    strap = pya.Box(stripes[0].left, bottom - 600, stripes[-1].right, bottom - 400)
    top.shapes(metal1).insert(strap.moved(shift))


x = 0
for device, parameters in json.loads(os.environ["KIT_CASES"]):
    cell = layout.create_cell(device, LIBRARY, parameters)
    if cell is None:
        raise RuntimeError(f"library {LIBRARY} has no PCell {device}; check KLAYOUT_PATH")
    box = cell.bbox()
    shift = pya.Vector(x - box.left, -box.bottom)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(shift)))
    if "ng" in parameters:
        wiring(cell, shift)
    x += box.width() + SPACING

# The deck merges fingers only within one circuit, so the PCells must not stay subcells.
top.flatten(True)
layout.write(os.environ["KIT_GDS"])
