"""Sampler top cells on sizes that its floorplan was not drawn for, signed off in signoff/arrays.toml."""

import copy

from blocks.sampler import cells, floorplan

CHANGES = {
    # a wider switch of four units, more boost and stack units and a larger hold plate
    "sampler_v1": {"switch": {"units": 4, "finger": 2.0}, "boost": {"charge_units": 2, "top_units": 3, "pull_units": 2},
                   "stack": {"cascode_units": 3, "off_units": 4}, "chold": {"side": 20.0}},
    # every plate near its least side, one short rppd segment and minimum fingers
    "sampler_v2": {"switch": {"finger": 0.5}, "boost": {"finger": 0.3}, "rpass": {"length": 1.0},
                   "cboost": {"side": 5.0}, "chold": {"side": 4.0}, "cdelay": {"side": 3.0}, "cbottom": {"side": 2.0}},
    # long delay devices, wide logic fingers, four units of each pull device and three rppd segments
    "sampler_v3": {"delay": {"length": 2.0, "finger": 1.0}, "logic_n": {"finger": 2.0}, "logic_p": {"finger": 2.0, "pass_units": 4},
                   "pull": {"kick_units": 4, "follow_units": 4, "pass_units": 4, "wide_units": 4},
                   "rpass": {"segments": 3, "width": 1.0}, "weak": {"length": 4.0, "input_units": 2, "narrow_units": 2}},
    # make probe-sizings BLOCK=sampler seed 3: a switch finger of an odd number of 5 nm steps, which once put
    # the hold plates half a grid step off the 5 nm grid
    "sampler_v4": {"switch": {"finger": 2.575, "length": 0.245, "units": 4},
                   "boost": {"finger": 1.365, "charge_units": 2, "pull_units": 3},
                   "stack": {"finger": 0.7, "length": 0.995, "cascode_units": 3, "off_units": 4},
                   "pull": {"finger": 0.975, "kick_units": 2, "follow_units": 4, "pass_units": 1, "wide_units": 1},
                   "rpass": {"width": 1.165, "length": 11.29, "segments": 2},
                   "weak": {"finger": 0.57, "length": 3.85, "narrow_units": 2},
                   "logic_n": {"finger": 1.625, "length": 0.845}, "logic_p": {"finger": 1.105, "length": 0.755, "pass_units": 4},
                   "delay": {"finger": 0.97, "length": 1.63},
                   "cboost": {"side": 6.95}, "chold": {"side": 6.175}, "cdelay": {"side": 4.955}, "cbottom": {"side": 7.795}},
    # seed 10, whose risers cross both ways in the channel until the upper row is moved along
    "sampler_v5": {"switch": {"finger": 2.0},
                   "boost": {"finger": 1.085, "length": 0.555, "charge_units": 3, "top_units": 1},
                   "stack": {"finger": 1.185, "cascode_units": 3, "off_units": 4},
                   "pull": {"finger": 0.375, "length": 0.88, "kick_units": 4, "follow_units": 4},
                   "rpass": {"width": 1.865, "length": 6.9}, "weak": {"finger": 1.075, "length": 2.9, "input_units": 2},
                   "logic_n": {"finger": 1.075}, "logic_p": {"finger": 1.95, "pass_units": 1},
                   "delay": {"finger": 0.7, "length": 0.495},
                   "cboost": {"side": 11.285}, "chold": {"side": 12.785}, "cdelay": {"side": 6.925}, "cbottom": {"side": 2.39}},
}


def variant(name):
    def describe():
        sizing = copy.deepcopy(cells.read_sizing())
        for section, values in CHANGES[name].items():
            sizing[section].update(values)
        block = cells.sampler(sizing)
        block.pins = {}
        block.rename(name)
        return block
    return describe


ARRAYS = {}
BLOCKS = {name: (variant(name), floorplan.draw) for name in CHANGES}
