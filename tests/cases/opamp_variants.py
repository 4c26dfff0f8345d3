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
    # a prime plate count and a long bias row, one of 22 random sizings, whose OUT once shorted to IBIAS
    "opamp_v4": {"load": {"units": 2, "finger": 6.835, "length": 0.505},
                 "bias": {"tail_units": 4, "sink_units": 4, "finger": 7.425, "length": 6.05},
                 "cc": {"plates": 19, "side": 8.05}},
    # random sizings: the upper row's OUT riser once landed on the bias row's TAIL riser in the channel,
    # and the next once drew a false short between N2, NC and VSS in the floorplan's own net check
    "opamp_v5": {"pair": {"units": 2, "finger": 6.35, "length": 0.13},
                 "load": {"units": 4, "finger": 14.835, "length": 0.965},
                 "m6": {"units": 2, "finger": 13.34, "length": 1.0},
                 "bias": {"tail_units": 8, "sink_units": 8, "finger": 9.44, "length": 1.3},
                 "rc": {"segments": 2, "width": 2.675, "length": 3.5}, "cc": {"plates": 17, "side": 5.095}},
    "opamp_v6": {"pair": {"units": 8, "finger": 3.655, "length": 9.925},
                 "load": {"units": 6, "finger": 17.98, "length": 0.945},
                 "m6": {"units": 5, "finger": 7.98, "length": 2.23},
                 "bias": {"tail_units": 2, "sink_units": 4, "finger": 8.11, "length": 8.415},
                 "rc": {"segments": 4, "width": 2.87, "length": 9.875}, "cc": {"plates": 21, "side": 3.01}},
    # one of 15 random sizings, whose two Metal3 risers of one net 0.265 um apart once took a Via3 each
    # from one Metal4 track, 0.075 um apart against the kit's 0.22 um
    "opamp_v7": {"m6": {"units": 2, "finger": 8.615, "length": 0.89},
                 "bias": {"tail_units": 6, "sink_units": 6, "finger": 0.62, "length": 4.295},
                 "rc": {"segments": 5, "width": 1.85, "length": 3.585}},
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
