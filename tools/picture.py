"""Draw a PNG picture of one cell of a GDS in the kit's own layer colours, for a datasheet."""

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from spurtile import tech

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
BACKGROUND = 0xFF000000
MARGIN = 0.03
OVERSAMPLING = 2

# Labels are drawn in a fixed pixel font whatever the zoom. At this oversampling its capitals are
# 8 pixels high and a little over 7 wide, and these sizes leave a small gap around each label.
LABEL_HEIGHT = 10
LABEL_ADVANCE = 8

# The kit's colours are chosen for a black background (Metal2 is nearly white), so we keep it black.
# Labels are drawn in white because several layer colours are too dim to read text in.
SETTINGS = {
    "background-color": "#000000",
    "grid-visible": "false",
    "text-color": "#ffffff",
}


class PictureError(Exception):
    pass


def layer_properties():
    return tech.kit_file(LAYER_PROPERTIES, "layer properties", PictureError, plural=True)


def open_view(gds, cell_name):
    """The view of `cell_name` with every hierarchy level shown, and the cell itself."""
    if not gds.is_file():
        raise PictureError(f"no GDS file {gds}")
    properties = layer_properties()

    view = lay.LayoutView()
    for name, value in SETTINGS.items():
        view.set_config(name, value)
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds}: {error}") from None

    # cell lookup
    cellview = view.cellview(index)
    layout = cellview.layout()
    if not layout.has_cell(cell_name):
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise PictureError(f"{gds} has no cell {cell_name} (top cells: {tops})")
    cell = layout.cell(cell_name)
    box = cell.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PictureError(f"cell {cell_name} in {gds} is empty, so there is nothing to draw")
    cellview.cell = cell

    # layers
    try:
        view.load_layer_props(str(properties))
    except RuntimeError as error:
        raise PictureError(f"cannot read the layer properties {properties}: {error}") from None
    # Layers that the kit's file does not list are added in default colours rather than left out.
    view.add_missing_layers()
    view.max_hier()
    return view, cell


def frame(cell, width):
    """The drawn box in um and the picture height, keeping the aspect ratio of the cell."""
    box = cell.dbbox()
    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    return box, max(1, round(width * box.height() / box.width()))


def labels(cell):
    """Position in um and length of every label in the cell and its children."""
    found = []
    for layer in cell.layout().layer_indexes():
        shapes = cell.begin_shapes_rec(layer)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().dtext
            found.append((shapes.dtrans() * text.position(), len(text.string)))
            shapes.next()
    return found


def labels_overlap(cell, box, width):
    scale = width / box.width()
    places = sorted((point.y * scale, point.x * scale, length * LABEL_ADVANCE) for point, length in labels(cell))
    for index, (y, x, span) in enumerate(places):
        for other_y, other_x, other_span in places[index + 1:]:
            if other_y - y >= LABEL_HEIGHT:
                break
            if x < other_x + other_span and other_x < x + span:
                return True
    return False


def render(view, box, width, height):
    # Line widths and stipples are left at 0 so that they scale with the oversampling, which
    # gives the same picture as one pass, only smoother.
    pixels = view.get_pixels_with_options(width, height, 0, OVERSAMPLING, 0, box)
    blank = lay.PixelBuffer(width, height)
    blank.fill(BACKGROUND)
    if pixels == blank:
        raise PictureError("the picture came out blank, so no layer of the cell is visible")
    return pixels


def with_comment(png, text):
    """`png` with a tEXt chunk (keyword Comment) placed right after IHDR."""
    if png[:8] != PNG_SIGNATURE or png[12:16] != b"IHDR":
        raise PictureError("KLayout did not return a PNG image")
    body = b"Comment\0" + text.encode("latin-1", errors="replace")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 4 + 4 + 13 + 4
    return png[:end_of_header] + chunk + png[end_of_header:]


def picture(gds, cell_name, out, width=1600):
    """Write the picture to `out`. Returns its box in um, its height in pixels and whether the
    labels are drawn."""
    view, cell = open_view(Path(gds), cell_name)
    box, height = frame(cell, width)

    # Crowded labels are left out, because overlapping names are worse than none in a datasheet.
    labelled = not labels_overlap(cell, box, width)
    if not labelled:
        view.set_config("text-visible", "false")

    pixels = render(view, box, width, height)
    png = with_comment(pixels.to_png_data(), f"generated by tools.picture from {Path(gds).name}, cell {cell_name}")

    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_bytes(png)
    except OSError as error:
        raise PictureError(f"cannot write {out}: {error}") from None
    return box, height, labelled


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number of pixels")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, required=True, help="PNG file to write")
    parser.add_argument("--width", type=positive, default=1600, help="picture width in pixels")
    options = parser.parse_args(argv)

    try:
        box, height, labelled = picture(options.gds, options.cell, options.out, options.width)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    note = "" if labelled else ", labels left out because they overlap at this width"
    print(f"{options.cell}: {options.out}, {options.width} x {height} pixels "
          f"for {box.width():.2f} x {box.height():.2f} um{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
