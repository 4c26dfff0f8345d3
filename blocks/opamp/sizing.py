"""Sizing of the two-stage op-amp: ACM widths in whole units, the offset rule, headroom at every
corner, and compensation from ngspice operating points.

`make sizing` reruns it into build/sizing/opamp.toml. The committed blocks/opamp/sizing.toml is its
output, and `make` only reads it."""

import argparse
import copy
import math
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from blocks.opamp import cells, smallsignal
from spurtile import netlist
from spurtile.passive import PassiveArray, Resistor
from spurtile.pattern import MosArray
from spurtile.sizing import acm, characterise, spice

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "opamp.limits.toml"

# design choices
REFERENCE = 10e-6
LOAD = 2e-12
PAIR_LENGTH, PAIR_LEVEL = 4.0, 20.0
MIRROR_LENGTH, MIRROR_LEVEL = 0.5, 5.0
BIAS_LENGTH, BIAS_LEVEL = 8.0, 20.0
PAIR_UNITS, LOAD_UNITS = 4, 2
FINGER_STEP = 0.5
PLATE_SIDE = 8.0
PLATES, PLATE_STEP = (4, 40), 2
SEGMENTS = (1, 12)
SEGMENT_WIDTH, SEGMENT_LENGTH = 1.0, 4.0

# targets with guard bands for extraction
PHASE_MARGIN = 55.0 + 5.0
BANDWIDTH = 20.0 * 1.15
GAIN = 60.0 + 0.5
ERROR_LIMIT = 1.5
SUPPLY_LIMIT = 250e-6 - REFERENCE
HEADROOM_INPUTS = (0.4, 0.6, 0.9)
NOTES_ESTIMATE = 45.0

TERMINALS = "dgsb"
CHARGES = tuple(f"c{x}{y}" for x in TERMINALS for y in TERMINALS)
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgsol", "cgdol", "cjd", "cjs", "vds", "vdss") + CHARGES


class SizingError(RuntimeError):
    pass


def table(path=characterise.TABLE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def finger(width, fingers):
    """Finger width on FINGER_STEP that gives at least `width` over `fingers` fingers."""
    return max(FINGER_STEP, math.ceil(width / fingers / FINGER_STEP - 1e-9) * FINGER_STEP)


def initial(devices, tail_units, sink_units):
    """Widths from the inversion levels at tt, in whole units, with the offset rule."""
    typical = devices["tt"]
    nmos = lambda length: typical["nmos"][f"{length:g}"]["isq_na"] * 1e-9
    pmos = lambda length: typical["pmos"][f"{length:g}"]["isq_na"] * 1e-9

    tail = tail_units * REFERENCE
    pair_units, load_units = PAIR_UNITS, LOAD_UNITS
    pair_width = acm.width_for(tail / 2, PAIR_LEVEL, nmos(PAIR_LENGTH), PAIR_LENGTH)
    load_width = acm.width_for(tail / 2, MIRROR_LEVEL, pmos(MIRROR_LENGTH), MIRROR_LENGTH)
    bias_width = acm.width_for(REFERENCE, BIAS_LEVEL, nmos(BIAS_LENGTH), BIAS_LENGTH)

    # (W/L)6 / (W/L)3 = 2 (W/L)7 / (W/L)5, with M6 built from M3's unit
    m6_units = Fraction(2 * sink_units * load_units, tail_units)
    if m6_units.denominator != 1:
        raise SizingError(f"tail {tail_units} and sink {sink_units} units give M6 {m6_units} units")
    return {
        "reference": {"current_ua": round(REFERENCE * 1e6, 6)},
        "pair": {"length": PAIR_LENGTH, "finger": finger(pair_width, 2 * pair_units), "units": pair_units},
        "load": {"length": MIRROR_LENGTH, "finger": finger(load_width, 2 * load_units), "units": load_units},
        "m6": {"length": MIRROR_LENGTH, "finger": finger(load_width, 2 * load_units), "units": int(m6_units)},
        "bias": {"length": BIAS_LENGTH, "finger": finger(bias_width, 2), "reference_units": 1,
                 "tail_units": tail_units, "sink_units": sink_units},
        "rc": {"width": SEGMENT_WIDTH, "length": SEGMENT_LENGTH, "segments": 1},
        "cc": {"side": PLATE_SIDE, "plates": PLATES[0]},
    }


@dataclass(frozen=True)
class Placed:
    """One MOS device of the block, its nets as the block sees them, and its unit count."""

    name: str
    instance: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    units: int


def _devices(block, kind):
    """(instance, cell, device, unit count) for every device of the block's arrays of `kind`."""
    for instance in block.instances:
        cell = instance.cell
        if isinstance(cell, kind):
            for letter, device in cell.devices.items():
                yield instance, cell, device, sum(row.count(letter) for row in cell.pattern)


def placed(block):
    """Every MOS device of the block's arrays, read from the description."""
    found = {}
    for instance, cell, device, units in _devices(block, MosArray):
        nets = instance.nets
        found[device.name] = Placed(device.name, instance.name, cell.model, nets[device.drain],
                                    nets[device.gate], nets[device.source], nets[cell.well], units)
    return found


def passives(block, corner_table):
    """Rc and Cc of the block as (a, b, value) lists, valued from the corner's table."""
    sheet, ends = corner_table["rppd"]["sheet_ohm"], corner_table["rppd"]["ends_ohm_um"]
    per_area = corner_table["cap_cmim"]["ff_per_um2"] * 1e-15
    resistors, capacitors = [], []
    for instance, cell, device, units in _devices(block, PassiveArray):
        nets = instance.nets
        if isinstance(device, Resistor):
            value = units * (sheet * cell.length / cell.width + ends / cell.width)
            resistors.append((nets[device.plus], nets[device.minus], value))
        else:
            capacitors.append((nets[device.top], nets[device.bottom], units * cell.width * cell.length * per_area))
    return resistors, capacitors


def follower(sizing, corner, vin):
    """The follower at one input level, printing the operating point of one unit of each device."""
    block = cells.opamp(sizing)
    lines = [f"* op-amp follower at {corner.name}, input {vin:g} V", corner.header(), netlist.text(block),
             f"Vdd vdd 0 {corner.vdd:g}", "Iref vdd ibias 10u", f"Vin inp 0 {vin:g}",
             "Xdut inp out out ibias vdd 0 opamp", f"Cload out 0 {LOAD:g}",
             ".control", "op", "let idd = -i(vdd)", 'echo "idd = $&idd"', 'echo "out = $&v(out)"']
    for device in placed(block).values():
        path = f"n.xdut.x{device.instance.lower()}.x{device.name.lower()}_1.n{device.model}"
        for quantity in QUANTITIES:
            lines.append(f'echo "{device.name}.{quantity} = $&@{path}[{quantity}]"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Point:
    corner: str
    vin: float
    idd: float
    out: float
    devices: dict


def operating_point(sizing, corner, vin, folder):
    names = list(placed(cells.opamp(sizing)))
    expect = ["idd", "out"] + [f"{device}.{quantity}" for device in names for quantity in QUANTITIES]
    printed = spice.run(follower(sizing, corner, vin), Path(folder), expect)
    devices = {device: {quantity: printed[f"{device}.{quantity}"] for quantity in QUANTITIES}
               for device in names}
    return Point(corner.name, vin, printed["idd"], printed["out"], devices)


def small_signal(point, block):
    devices = []
    for name, device in placed(block).items():
        values, k = point.devices[name], device.units
        charge = tuple(tuple(k * values[f"c{x}{y}"] for y in TERMINALS) for x in TERMINALS)
        devices.append(smallsignal.Mos(
            name, device.drain, device.gate, device.source, device.body, k * values["gm"], k * values["gds"],
            k * values["gmb"], charge, k * values["cgsol"], k * values["cgdol"], k * values["cjs"], k * values["cjd"]))
    return devices


def loop_figures(point, block, resistors, capacitors):
    gains = smallsignal.loop_gain(small_signal(point, block), resistors, capacitors + [("OUT", "VSS", LOAD)])
    return smallsignal.figures(gains)


def loop(point, sizing, corner_table):
    block = cells.opamp(sizing)
    return loop_figures(point, block, *passives(block, corner_table))


def headroom(points):
    """Saturation margin of M1 and M2 at the top of the range, follower error at both ends, and
    M5's margin and current drop at the bottom, per corner."""
    found = {}
    for name, by_input in points.items():
        top, middle, bottom = by_input[0.9], by_input[0.6], by_input[0.4]
        pair = min(abs(top.devices[device]["vds"]) - top.devices[device]["vdss"] for device in ("M1", "M2"))
        tail = abs(bottom.devices["M5"]["vds"]) - bottom.devices["M5"]["vdss"]
        drop = 1.0 - abs(bottom.devices["M5"]["ids"]) / abs(middle.devices["M5"]["ids"])
        error = max(abs(point.out - vin) for vin, point in by_input.items())
        found[name] = {"pair_margin_v": pair, "tail_margin_v": tail, "tail_drop": drop, "error_mv": error * 1e3}
    return found


def evaluate(sizing, folder):
    points = {}
    for corner in spice.corners(LIMITS):
        points[corner.name] = {vin: operating_point(sizing, corner, vin, Path(folder) / f"{corner.name}_{vin:g}")
                               for vin in HEADROOM_INPUTS}
    return points


def with_compensation(sizing, plates, segments):
    trial = copy.deepcopy(sizing)
    trial["cc"]["plates"], trial["rc"]["segments"] = plates, segments
    return trial


def loops(sizing, points, devices):
    block = cells.opamp(sizing)
    return {name: loop_figures(by_input[0.6], block, *passives(block, devices[name]))
            for name, by_input in points.items()}


def compensate(sizing, points, devices):
    """Fewest Cc plates, then the Rc segments with the widest worst margin, that meet phase margin
    and bandwidth at every corner; None when no whole-unit choice does."""
    for plates in range(PLATES[0], PLATES[1] + 1, PLATE_STEP):
        best = None
        for segments in range(SEGMENTS[0], SEGMENTS[1] + 1):
            trial = with_compensation(sizing, plates, segments)
            try:
                found = loops(trial, points, devices)
            except smallsignal.LoopError:
                continue
            margin = min(item.pm_deg for item in found.values()) - PHASE_MARGIN
            bandwidth = min(item.ugb_mhz for item in found.values()) / BANDWIDTH - 1.0
            if margin < 0 or bandwidth < 0:
                continue
            score = min(margin / PHASE_MARGIN, bandwidth)
            if best is None or score > best[0]:
                best = (score, trial, found)
        if best is not None:
            return best[1], best[2]
    return None


def candidates():
    """Tail and sink units in rising supply current; both even so the bias row mirrors, and M6
    a whole number of M3's units."""
    for total in range(6, 25):
        for tail in (4, 6, 8):
            sink = total - tail
            if sink >= 2 and sink % 2 == 0 and (2 * sink * LOAD_UNITS) % tail == 0:
                yield tail, sink


def size(devices, work, log=print):
    attempts = []
    for tail_units, sink_units in candidates():
        sizing = initial(devices, tail_units, sink_units)
        points = evaluate(sizing, Path(work) / f"tail{tail_units}_sink{sink_units}")
        supply = max(point.idd for by_input in points.values() for point in by_input.values())
        if supply > SUPPLY_LIMIT:
            attempts.append({"tail_units": tail_units, "sink_units": sink_units,
                             "result": f"supply {supply * 1e6:.1f} uA"})
            log(f"tail {tail_units} sink {sink_units}: {attempts[-1]['result']}")
            break
        room = headroom(points)
        gain = min(loop(by_input[0.6], with_compensation(sizing, PLATES[0], 1), devices[name]).dc_gain_db
                   for name, by_input in points.items())
        reasons = []
        if min(item["pair_margin_v"] for item in room.values()) < 0:
            reasons.append("M1 or M2 out of saturation at 0.9 V")
        if max(item["error_mv"] for item in room.values()) > ERROR_LIMIT:
            reasons.append("follower error at 0.4 V or 0.9 V")
        if gain < GAIN:
            reasons.append(f"gain {gain:.2f} dB")
        found = None if reasons else compensate(sizing, points, devices)
        if found is None and not reasons:
            reasons.append("no Cc and Rc meet phase margin and bandwidth")
        attempts.append({"tail_units": tail_units, "sink_units": sink_units,
                         "result": "; ".join(reasons) or "met"})
        log(f"tail {tail_units} sink {sink_units}: {attempts[-1]['result']}")
        if not reasons:
            sizing, figures = found
            return {"sizing": sizing, "figures": figures, "points": points, "headroom": room,
                    "start": start_point(sizing, points, devices), "attempts": attempts}
    raise SizingError(f"no sizing meets the targets: {attempts}")


def start_point(sizing, points, devices):
    """The notes' start, Cc = (gm1 / gm6) CL and Rc = 1 / gm6 from the tt operating point, taken as
    exact values and evaluated at every corner."""
    block = cells.opamp(sizing)
    units = placed(block)
    point = points["tt"][0.6]
    gm1 = point.devices["M1"]["gm"] * units["M1"].units
    gm6 = point.devices["M6"]["gm"] * units["M6"].units
    capacitance, resistance = gm1 / gm6 * LOAD, 1.0 / gm6
    found = {}
    for name, by_input in points.items():
        try:
            found[name] = loop_figures(by_input[0.6], block, [("N2", "NC", resistance)],
                                       [("NC", "OUT", capacitance)])
        except smallsignal.LoopError as error:
            found[name] = str(error)
    return {"cc_pf": capacitance * 1e12, "rc_ohm": resistance, "figures": found}


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:.6g}" if "." in f"{value:.6g}" or "e" in f"{value:.6g}" else f"{value:.6g}.0"
    if isinstance(value, str):
        return '"' + value.replace('"', "'") + '"'
    return str(value)


def render(result):
    """sizing.toml: the sizes that `make` reads, then what the sizing predicted, for the record."""
    sizing = result["sizing"]
    lines = ["# Two-stage op-amp sizing.",
             "# Generated by blocks.opamp.sizing (make sizing) from spurtile/sizing/devices.toml; do not edit.",
             ""]
    for section in ("reference", "pair", "load", "m6", "bias", "rc", "cc"):
        lines.append(f"[{section}]")
        lines += [f"{key} = {_value(value)}" for key, value in sizing[section].items()]
        lines.append("")
    start = result["start"]
    lines += ["# the notes' start point, Cc = (gm1/gm6) CL and Rc = 1/gm6 at tt, before whole units",
              "[start]", f"cc_pf = {_value(round(start['cc_pf'], 4))}", f"rc_ohm = {_value(round(start['rc_ohm'], 1))}",
              f"notes_pm_deg = {_value(NOTES_ESTIMATE)}", ""]
    for name, figures in start["figures"].items():
        lines.append(f"[start.{name}]")
        if isinstance(figures, str):
            lines.append(f"failed = {_value(figures)}")
        else:
            lines += [f"dc_gain_db = {_value(round(figures.dc_gain_db, 2))}",
                      f"ugb_mhz = {_value(round(figures.ugb_mhz, 2))}",
                      f"pm_deg = {_value(round(figures.pm_deg, 2))}"]
        lines.append("")
    lines.append("# predicted at the committed sizes, per corner")
    for name, figures in result["figures"].items():
        room = result["headroom"][name]
        point = result["points"][name][0.6]
        lines.append(f"[predicted.{name}]")
        lines += [f"dc_gain_db = {_value(round(figures.dc_gain_db, 2))}",
                  f"ugb_mhz = {_value(round(figures.ugb_mhz, 2))}",
                  f"pm_deg = {_value(round(figures.pm_deg, 2))}",
                  f"idd_ua = {_value(round(point.idd * 1e6, 2))}",
                  f"pair_margin_v = {_value(round(room['pair_margin_v'], 4))}",
                  f"tail_margin_v = {_value(round(room['tail_margin_v'], 4))}",
                  f"tail_drop = {_value(round(room['tail_drop'], 4))}",
                  f"error_mv = {_value(round(room['error_mv'], 4))}", ""]
    lines.append("# tail and sink units tried, in order")
    for attempt in result["attempts"]:
        lines += ["[[attempt]]"] + [f"{key} = {_value(value)}" for key, value in attempt.items()] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the two-stage op-amp.")
    parser.add_argument("--out", default="build/sizing/opamp.toml")
    parser.add_argument("--work", default="build/sizing/opamp")
    args = parser.parse_args(argv)
    result = size(table(), args.work, log=lambda line: print(line, file=sys.stderr))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(render(result))
    print(f"sizing: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
