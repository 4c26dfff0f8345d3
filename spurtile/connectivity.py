"""Metal connectivity of a drawn cell, flattened, with the labels of its own top level only."""

import klayout.db as db

from spurtile import tech

def region(layout, cell, layer, transform=None):
    """The merged shapes of `layer` in `cell` and its subcells."""
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    found.merge()
    return found.transformed(transform) if transform is not None else found


class Nets:
    """Diffusion (split by every gate), poly and the metal stack joined through their cuts. Labels of
    placed subcells are left out, so a net is named only by the cell's own wiring."""

    def __init__(self, layout, top):
        flat = db.Layout()
        flat.dbu = layout.dbu
        cell = flat.create_cell(top.name)
        diffusion = region(layout, top, tech.ACTIV) - region(layout, top, tech.GATPOLY)
        layers = {}
        # Merged polygons with holes (a ring, a ring strapped to the outer ring) were seen to join nets
        # that do not touch in the extraction below, so every layer goes in as convex pieces.
        for layer in [tech.ACTIV, tech.GATPOLY, tech.CONT] + tech.METALS + tech.CUTS:
            index = flat.layer(*layer)
            shapes = diffusion if layer == tech.ACTIV else region(layout, top, layer)
            cell.shapes(index).insert(shapes.decompose_convex_to_region())
            layers[layer] = index
        self.labels = []
        for metal in tech.METALS:
            for shape in top.shapes(layout.layer(*tech.TEXT[metal])).each():
                if shape.is_text():
                    self.labels.append((metal, shape.text))

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        self.regions = {layer: self.l2n.make_polygon_layer(index, f"{layer[0]}_{layer[1]}")
                        for layer, index in layers.items()}
        regions = self.regions
        self.l2n.connect(regions[tech.ACTIV], regions[tech.CONT])
        self.l2n.connect(regions[tech.GATPOLY], regions[tech.CONT])
        self.l2n.connect(regions[tech.CONT], regions[tech.METAL1])
        for lower, cut, upper in zip(tech.METALS, tech.CUTS, tech.METALS[1:]):
            self.l2n.connect(regions[lower], regions[cut])
            self.l2n.connect(regions[cut], regions[upper])
        for layer in regions.values():
            self.l2n.connect(layer)
        self.l2n.extract_netlist()

    def net(self, layer, point):
        found = self.l2n.probe_net(self.regions[layer], point)
        return None if found is None else found.cluster_id

    def reached(self, layer, point):
        """Strings of the labels on the net at `point` of `layer`."""
        net = self.net(layer, point)
        if net is None:
            return []
        return sorted({text.string for metal, text in self.labels if self.net(metal, text.position()) == net})

    def shorts(self):
        """Groups of two or more label strings that stand on one net, and where the first label of each is."""
        nets = {}
        for metal, text in self.labels:
            net = self.net(metal, text.position())
            if net is not None:
                nets.setdefault(net, {}).setdefault(text.string, text.position())
        return [sorted(found.items()) for found in nets.values() if len(found) > 1]
