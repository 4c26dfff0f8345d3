"""LEF abstract of a drawn cell, so that a digital flow can place and route to it."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from spurtile import tech

# routing layers by their name in the kit's technology LEF, bottom up
METALS = {
    "Metal1": tech.METAL1,
    "Metal2": tech.METAL2,
    "Metal3": tech.METAL3,
    "Metal4": tech.METAL4,
    "Metal5": tech.METAL5,
    "TopMetal1": tech.TOPMETAL1,
    "TopMetal2": tech.TOPMETAL2,
}

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")


class LefError(ValueError):
    pass


def um(value):
    """A length in nm as um with three decimals, without going through a float."""
    sign = "-" if value < 0 else ""
    return f"{sign}{abs(value) // 1000}.{abs(value) % 1000:03d}"


def where(point):
    return f"({point.x / 1000:g}, {point.y / 1000:g})"


def read(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path} cannot be read as a layout: {error}") from None

    # every coordinate is written in whole nm
    if abs(layout.dbu - tech.DBU) > 1e-9:
        raise LefError(f"{path} has a database unit of {layout.dbu:g} um, and only {tech.DBU:g} um is written")
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(one.name for one in layout.top_cells())) or "none"
        raise LefError(f"{path} has no cell {cell} (its top cells: {names})")
    if top.bbox().empty():
        raise LefError(f"cell {cell} in {path} is empty")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top):
    """(text, LEF layer, position) of every label on a metal's text layer of the top cell alone."""
    found = []
    for name, (number, _) in METALS.items():
        index = layout.find_layer(number, tech.TEXT_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, name, shape.text.position()))
    return found


def checked(ports):
    rows = []
    for port in ports:
        if len(port) != 3:
            raise LefError(f"a port is (name, direction, use), not {port!r}")
        name, direction, use = (str(part).strip() for part in port)
        direction, use = direction.upper(), use.upper()
        if not name or any(character.isspace() or character in ";#\"" for character in name):
            raise LefError(f"{name!r} cannot be a LEF pin name")
        if direction not in DIRECTIONS:
            raise LefError(f"port {name} has direction {direction}, expected one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"port {name} has use {use}, expected one of {', '.join(USES)}")
        if name in (row[0] for row in rows):
            raise LefError(f"port {name} is given twice")
        rows.append((name, direction, use))
    return rows


def pin_piece(cell, text, layer, point, pins, metal):
    """The merged metal piece under one port label, found through the pin rectangle under it."""
    number = METALS[layer][0]
    rectangles = db.Region([polygon for polygon in pins.each() if polygon.inside(point)])
    if rectangles.is_empty():
        raise LefError(f"{cell}: label {text} on {layer} at {where(point)} has no pin rectangle "
                       f"({number}/{tech.PIN_DATATYPE}) under it")
    pieces = metal.interacting(rectangles)
    if not any(polygon.inside(point) for polygon in pieces.each()):
        raise LefError(f"{cell}: label {text} on {layer} at {where(point)} has no {layer} "
                       f"({number}/0) under it")

    # A pin rectangle that reaches a second piece would put another net's metal in the PIN.
    if pieces.count() > 1:
        raise LefError(f"{cell}: the pin rectangle of {text} at {where(point)} touches "
                       f"{pieces.count()} separate pieces of {layer}")
    return pieces


def rectangles(region, offset):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(piece.bbox().moved(offset))
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def rect_lines(region, offset, indent):
    return [f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
            for box in rectangles(region, offset)]


def text(gds, cell, ports=()):
    """The LEF file for `cell` of `gds` as a string, with a PIN for each (name, direction, use) in
    `ports` in that order."""
    ports = checked(ports)
    layout, top = read(gds, cell)
    metal = {name: flat(layout, top, layer) for name, layer in METALS.items()}
    for name, region in metal.items():
        slanted = region.non_rectilinear()
        if not slanted.is_empty():
            corner = slanted.bbox().p1
            raise LefError(f"{cell}: {name} has a shape that is not Manhattan near {where(corner)}, "
                           f"and a LEF RECT cannot hold it")

    # each port's metal, from its labels in the top cell
    found = labels(layout, top)
    pin_rectangles = {name: flat(layout, top, (number, tech.PIN_DATATYPE)) for name, (number, _) in METALS.items()}
    geometry = {}
    for name, _, _ in ports:
        placed = [(layer, point) for label, layer, point in found if label == name]
        if not placed:
            others = ", ".join(sorted({label for label, _, _ in found})) or "none"
            raise LefError(f"port {name} has no label in the top cell of {cell} (its labels: {others})")
        shapes = {}
        for layer, point in placed:
            piece = pin_piece(cell, name, layer, point, pin_rectangles[layer], metal[layer])
            shapes[layer] = shapes.get(layer, db.Region()) + piece
        geometry[name] = {layer: region.merged() for layer, region in shapes.items()}

    # two ports on one piece of metal are shorted
    names = list(geometry)
    for first, name in enumerate(names):
        for other in names[first + 1:]:
            for layer in METALS:
                if layer in geometry[name] and layer in geometry[other]:
                    shared = geometry[name][layer] & geometry[other][layer]
                    if not shared.is_empty():
                        raise LefError(f"{cell}: ports {name} and {other} share the {layer} piece near "
                                       f"{where(shared.bbox().p1)}")

    # everything that is no pin is an obstruction
    obstruction = {}
    for layer, region in metal.items():
        taken = db.Region()
        for shapes in geometry.values():
            taken += shapes.get(layer, db.Region())
        obstruction[layer] = region - taken

    box = top.bbox()
    offset = db.Vector(-box.left, -box.bottom)
    lines = [
        f"# Generated by spurtile.lef from {Path(gds).name}. Do not edit, rebuild it instead.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} {um(offset.x)} {um(offset.y)} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for name, direction, use in ports:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in METALS:
            if layer in geometry[name]:
                lines.append(f"      LAYER {layer} ;")
                lines += rect_lines(geometry[name][layer], offset, "        ")
        lines += ["    END", f"  END {name}"]
    if any(not region.is_empty() for region in obstruction.values()):
        lines.append("  OBS")
        for layer, region in obstruction.items():
            if not region.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += rect_lines(region, offset, "      ")
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds, cell, path, ports=()):
    """Write the LEF of `cell` to `path`. Nothing is written when the layout is refused."""
    contents = text(gds, cell, ports)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(contents)
    return path


def port(argument):
    parts = argument.split(":")
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"expected NAME:DIRECTION:USE, got {argument!r}")
    return tuple(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a cell in a GDS file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--ports", nargs="*", type=port, default=[], metavar="NAME:DIRECTION:USE",
                        help="the block's ports in pin order, such as VDD:INOUT:POWER")
    options = parser.parse_args(argv)
    try:
        write(options.gds, options.cell, options.out, options.ports)
    except LefError as error:
        print(f"spurtile.lef: {error}", file=sys.stderr)
        return 1
    print(f"{options.cell}: {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
