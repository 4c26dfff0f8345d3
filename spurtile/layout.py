"""Drawing helpers on klayout.db, in integer nanometres."""

import klayout.db as db

from spurtile import tech


def nm(value):
    return int(round(value * 1000))


def snap(value):
    grid = nm(tech.GRID)
    return int(round(value / grid)) * grid


class Canvas:
    """A cell and its layers, with boxes, cuts and labels in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.shapes = {}

    def region(self, layer):
        key = self.layout.layer(*layer)
        return db.Region(self.cell.begin_shapes_rec(key))

    def layer(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.layer(layer).insert(db.Box(snap(left), snap(bottom), snap(right), snap(top)))

    def polygon(self, layer, polygon):
        self.layer(layer).insert(polygon)

    def cuts(self, layer, size, space, left, bottom, right, top):
        """A centred array of square cuts filling the box."""
        pitch = size + space
        columns = max(1, (right - left - size) // pitch + 1)
        rows = max(1, (top - bottom - size) // pitch + 1)
        x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
        y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def via1(self, x, y):
        half = nm(tech.V1_A) // 2
        self.box(tech.VIA1, x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        half = nm(tech.VN_A) // 2
        self.box(tech.VIA2, x - half, y - half, x + half, y + half)

    def label(self, metal, net, left, bottom, right, top):
        self.box(tech.PIN[metal], left, bottom, right, top)
        text = db.Text(net, db.Trans(db.Point(snap((left + right) / 2), snap((bottom + top) / 2))))
        self.layer(tech.TEXT[metal]).insert(text)

    def merge(self):
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            labels = info.datatype in (tech.PIN_DATATYPE, tech.TEXT_DATATYPE)
            if labels or (info.layer, info.datatype) in (tech.CONT, tech.VMIM, *tech.CUTS):
                continue
            shapes = self.cell.shapes(index)
            merged = db.Region(shapes)
            merged.merge()
            shapes.clear()
            shapes.insert(merged)

    def bbox(self):
        return self.cell.bbox()


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def write_gds(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(path, options)
