"""Op-amp top cells on sizes that its floorplan was not drawn for, signed off in signoff/arrays.toml."""

import copy

from blocks.opamp import cells, floorplan

CHANGES = {
    # more pair rows, a longer Rc string, more plates and a narrower M6
    "opamp_v1": {"pair": {"units": 6}, "rc": {"segments": 5}, "cc": {"plates": 24}, "m6": {"units": 4},
                 "bias": {"sink_units": 6}},
    # a one-row pair, a two-row load and one minimum Rc segment, whose NC stack once missed its bus
    "opamp_v2": {"pair": {"units": 2, "finger": 1.0, "length": 0.5}, "load": {"units": 4},
                 "rc": {"segments": 1, "width": 0.5, "length": 0.5}, "cc": {"plates": 3, "side": 2.0}},
    # minimum lengths and a bias row narrower than the arrays above it, whose OUT via once missed
    # the sink bus and whose N2 track once crossed the VDD stacks
    "opamp_v3": {"pair": {"units": 2, "finger": 0.5, "length": 0.13},
                 "load": {"units": 2, "finger": 4.0, "length": 0.13},
                 "m6": {"units": 1, "finger": 4.0, "length": 0.13},
                 "bias": {"tail_units": 2, "sink_units": 2, "finger": 0.5, "length": 0.13},
                 "rc": {"segments": 1, "width": 0.5, "length": 0.5}, "cc": {"plates": 1, "side": 1.2}},
}


def variant(name):
    def describe():
        sizing = copy.deepcopy(cells.read_sizing())
        for section, values in CHANGES[name].items():
            sizing[section].update(values)
        block = cells.opamp(sizing)
        block.name, block.pins = name, {}

        # every variant's arrays get names of their own, so that one signoff run holds them all
        for instance in block.instances:
            instance.cell.name = name + instance.cell.name.removeprefix("opamp")
        return block
    return describe


ARRAYS = {}
BLOCKS = {name: (variant(name), floorplan.draw) for name in CHANGES}
