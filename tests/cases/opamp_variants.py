"""Op-amp top cells on sizes that its floorplans were not drawn for, signed off in signoff/arrays.toml.
Each sizing is drawn by the wide floorplan, and again by the compact one as NAME_compact, beside the wide
op-amp's own sizing as opamp_wide_compact."""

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
    # probe-sizings seeds 157 and 163, which drew the same fault on the OUT track before it was mended:
    # M6's OUT riser 0.115 um from Cc's OUT wire, whose two cuts overlapped (V3.a), and the sink's
    # riser 0.4 um from Cc's, whose cuts stood 0.21 um apart (V3.b)
    "opamp_v8": {"pair": {"units": 8, "finger": 2.635, "length": 0.29},
                 "load": {"units": 4, "finger": 5.01, "length": 2.475},
                 "m6": {"units": 2, "finger": 3.985, "length": 2.245},
                 "bias": {"tail_units": 2, "sink_units": 2, "finger": 10.965, "length": 7.255},
                 "rc": {"segments": 4, "width": 1.515, "length": 9.54}, "cc": {"plates": 36, "side": 2.305}},
    "opamp_v9": {"pair": {"units": 8, "finger": 9.125, "length": 1.835},
                 "load": {"finger": 7.37, "length": 1.175},
                 "m6": {"units": 3, "finger": 3.25, "length": 1.88},
                 "bias": {"tail_units": 2, "sink_units": 6, "finger": 2.21, "length": 9.63},
                 "rc": {"segments": 6, "width": 2.715, "length": 7.285}, "cc": {"plates": 30, "side": 7.035}},
}


def changed(name):
    sizing = copy.deepcopy(cells.read_sizing())
    for section, values in CHANGES.get(name, {}).items():
        sizing[section].update(values)
    return sizing


def variant(name):
    def describe():
        block = cells.opamp(changed(name))
        block.pins = {}
        block.rename(name)
        return block
    return describe


# where the compact floorplan puts Rc and its tracks for each sizing, every choice on several sizings
COMPACT_OPTIONS = {
    "opamp_wide": {"rc_row": "pair", "tracks": "over"},
    "opamp_v1": {"rc_row": "pair", "tracks": "band"},
    "opamp_v2": {"rc_row": "top", "tracks": "over"},
    "opamp_v3": {"rc_row": "pair", "tracks": "over"},
    "opamp_v4": {"rc_row": "top", "tracks": "band"},
    "opamp_v5": {"rc_row": "top", "tracks": "over"},
    "opamp_v6": {"rc_row": "pair", "tracks": "band"},
    "opamp_v7": {"rc_row": "top", "tracks": "band"},
    "opamp_v8": {"rc_row": "pair", "tracks": "over"},
    "opamp_v9": {"rc_row": "top", "tracks": "over"},
}


def compact(name, options=None):
    """The sizing of `name` (opamp_wide for the wide op-amp's own) as the compact block describes it."""
    def describe():
        sizing = changed(name)
        sizing["floorplan"] = dict(options or COMPACT_OPTIONS[name])
        block = cells.compact(sizing)
        block.pins = {}
        block.rename(f"{name}_compact")
        return block
    return describe


ARRAYS = {}
BLOCKS = {name: (variant(name), floorplan.draw) for name in CHANGES}
BLOCKS.update({f"{name}_compact": (compact(name), floorplan.draw_compact) for name in ["opamp_wide", *CHANGES]})
