"""Sizing of the bootstrapped sampler: the switch and the boost capacitor from the on-resistance at
the slow hot corner, and the hold capacitor from kT/C noise, droop and the charge that the switch
leaves on it.

`python3 -m blocks.sampler.sizing --out build/sizing/sampler.toml` writes the sizing; the committed
blocks/sampler/sizing.toml is its output and `make` only reads it."""

import argparse
import copy
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from blocks.sampler import cells
from spurtile import layout, mosarray, netlist, tech
from spurtile.sizing import spice

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "sampler.limits.toml"
DEVICES = Path(spice.__file__).with_name("devices.toml")
BOLTZMANN = 1.380649e-23
BOOSTED = ("GATE", "TOP")

# circuit choices that the sizing keeps
FIXED = {
    "boost": {"finger": 0.5, "length": 0.13, "charge_units": 1, "top_units": 2, "pull_units": 1},
    "stack": {"finger": 0.3, "length": 0.13, "cascode_units": 2, "off_units": 2},
    "pull": {"finger": 0.3, "length": 0.13, "kick_units": 1, "follow_units": 1, "pass_units": 3, "wide_units": 3},
    # RPASS and CBOT were 8 um and a 5 um plate on the schematic; the layout's own 50 fF or so on
    # BOTTOM then let the bottom plate lag a falling input by 0.27 V, and the gate ran 1.34 V above it
    "rpass": {"width": 0.5, "length": 3.0, "segments": 1},
    "weak": {"finger": 0.3, "length": 2.0, "input_units": 1, "narrow_units": 1},
    "logic_n": {"finger": 0.3, "length": 0.13},
    "logic_p": {"finger": 0.6, "length": 0.13, "pass_units": 3},
    "delay": {"finger": 0.3, "length": 1.0},
    "cdelay": {"side": 10.0},
    "cbottom": {"side": 3.0},
}
SWITCH_LENGTH = 0.13
SWITCH_UNITS = 2
FINGERS = tuple(round(1.0 + 0.25 * step, 2) for step in range(9))
BOOST_SIDES = tuple(round(10.0 + 0.5 * step, 1) for step in range(41))
HOLD_SIDES = tuple(round(8.0 + 0.25 * step, 2) for step in range(69))
HOLD_PLATES = 4
LEVELS = (0.4, 0.65, 0.9)
SWEEP = (0.4, 1.4, 0.005)
CHARGE_QUANTITIES = ("cgs", "cgd", "cgsol", "cgdol", "vth")

# targets; the wiring allowance is the extracted layout's capacitance on the boosted node, about 53 fF,
# with a margin
WORST = "ss_hot"
RON_TARGET = 220.0
RON_LIMIT = 250.0
WIRING = 55e-15
NOISE_RMS = 0.1e-3
DROOP_SHARE = 0.1
GAIN_SHARE = 0.6
HOLD_TIME = 500e-9
DROOP_LIMIT = 1e-3
GAIN_LIMIT = 0.005
PEDESTAL_LIMIT = 1e-3


class SizingError(RuntimeError):
    pass


def corners():
    return spice.corners(LIMITS)


def densities():
    with open(DEVICES, "rb") as handle:
        table = tomllib.load(handle)
    try:
        return {corner.name: table[corner.name]["cap_cmim"]["ff_per_um2"] * 1e-15 for corner in corners()}
    except KeyError as error:
        raise SizingError(f"{DEVICES} has no cap_cmim density for corner {error}") from error


def sizing_for(finger, boost_side=14.0, hold_side=25.0):
    sizing = copy.deepcopy(FIXED)
    sizing["switch"] = {"finger": finger, "length": SWITCH_LENGTH, "units": SWITCH_UNITS}
    sizing["cboost"] = {"side": boost_side}
    sizing["chold"] = {"side": hold_side}
    return sizing


def mos_devices(block):
    """(name, model, nets, width, length, fingers) of every MOS unit of the block, on block nets,
    with nets in drain, gate, source, body order."""
    found = []
    for instance in block.instances:
        array = instance.cell
        if not hasattr(array, "polarity"):
            continue
        for name, drain, gate, source, body, width, fingers in netlist.instances(array):
            nets = tuple(instance.nets[net] for net in (drain, gate, source, body))
            found.append((f"{instance.name}_{name}", array.model, nets, width, array.length, fingers))
    return found


def track_voltages(level, vdd):
    """Net voltages late in track, with the boosted nets left out."""
    high = {"VDD", "CLK", "CASC", "SLOW1", "SLOW2", "EN", "NORM"}
    low = {"VSS", "CLKB", "CLKBD", "CLKBDD", "ENB"}
    follow = {"VIN", "VHOLD", "BOTTOM", "PGATE"}
    voltages = {net: vdd for net in high} | {net: 0.0 for net in low} | {net: level for net in follow}
    return voltages


def millivolts(level):
    return f"{round(level * 1000)}mv"


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def capacitance_deck(corner, level, boosted):
    """Small-signal capacitance of the boosted node (GATE and TOP, with the boost well) at the track
    operating point, one copy of the attached devices for each switch finger. The boost capacitor
    is left out, since it is what the sizing chooses."""
    vdd = corner.vdd
    voltages = track_voltages(level, vdd)
    lines = [f"* boosted node capacitance at {corner.name}, VIN {level:g} V", corner.header()]
    lines += [f"V{net.lower()} b_{net.lower()} 0 {value:g}" for net, value in sorted(voltages.items())]
    for index, finger in enumerate(FINGERS):
        block = cells.sampler(sizing_for(finger))
        lines.append(f"Vn{index} n{index} 0 dc {level + boosted[index]:g} ac 1")
        for name, model, nets, width, length, fingers in mos_devices(block):
            if not set(nets) & set(BOOSTED):
                continue
            mapped = [f"n{index}" if net in BOOSTED else f"b_{net.lower()}" for net in nets]
            lines.append(f"X{name}_{index} {' '.join(mapped)} {model} w={_um(width)} l={_um(length)} ng={fingers}")
    lines += [".control", "op", "ac lin 1 1meg 1meg"]
    for index in range(len(FINGERS)):
        lines += [f"let c{index} = imag(-i(vn{index})) / (2 * pi * 1e6)", f'echo "c{index} = $&c{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistance_deck(corner, level):
    """On-resistance of the switch of each finger against its gate voltage, with 1 mV across it and
    its body on VSS."""
    start, stop, step = SWEEP
    lines = [f"* switch on-resistance at {corner.name}, VIN {level:g} V", corner.header(),
             f"Vg g 0 {level + start:g}", f"Vs s 0 {level - 0.0005:g}"]
    for index, finger in enumerate(FINGERS):
        lines.append(f"Vd{index} d{index} 0 {level + 0.0005:g}")
        for unit in range(SWITCH_UNITS):
            lines.append(f"XS{index}_{unit} d{index} g s 0 sg13_lv_nmos w={_um(2 * finger)} "
                         f"l={_um(SWITCH_LENGTH)} ng=2")
    currents = " ".join(f"i(vd{index})" for index in range(len(FINGERS)))
    lines += [".control", "set wr_singlescale", f"dc Vg {level + start:g} {level + stop:g} {step:g}",
              f"wrdata ron.dat {currents}", "echo done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def charge_deck(corner, level, boosted):
    """The switch of each finger late in track and its dummy early in hold, for the charge left on
    the hold node."""
    vdd = corner.vdd
    lines = [f"* switch charge at {corner.name}, VIN {level:g} V", corner.header(), f"Vl l 0 {level:g}",
             f"Vh h 0 {vdd:g}", ".control", "op"]
    devices = []
    for index, finger in enumerate(FINGERS):
        devices += [f"Vg{index} g{index} 0 {level + boosted[index]:g}",
                    f"XS{index} l g{index} l 0 sg13_lv_nmos w={_um(2 * finger)} l={_um(SWITCH_LENGTH)} ng=2",
                    f"XD{index} l h l 0 sg13_lv_nmos w={_um(2 * finger)} l={_um(SWITCH_LENGTH)} ng=2"]
        for device in ("s", "d"):
            for quantity in CHARGE_QUANTITIES:
                lines.append(f'echo "{device}{index}.{quantity} = $&@n.x{device}{index}.nsg13_lv_nmos[{quantity}]"')
    lines[4:4] = devices
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(corner, sizing):
    """The hold node in hold with VIN at the far end of the range, both ways, through the switch
    array as the netlister writes it."""
    array = cells.switch(sizing)
    vdd = corner.vdd
    lines = [f"* hold node leakage at {corner.name}", corner.header(), netlist.text(array).strip()]
    for index, (vin, vhold) in enumerate(((0.4, 0.9), (0.9, 0.4))):
        nets = {"GATE": "0", "CLKBDD": f"h{index}", "VIN": f"i{index}", "VHOLD": f"o{index}", "VSS": "0"}
        lines += [f"Vh{index} h{index} 0 {vdd:g}", f"Vi{index} i{index} 0 {vin:g}", f"Vo{index} o{index} 0 {vhold:g}",
                  f"X{index} {' '.join(nets[port] for port in array.ports)} {array.name}"]
    lines += [".control", "op"] + [f'echo "leak{index} = $&i(vo{index})"' for index in range(2)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != count + 1:
        raise SizingError(f"{path}: expected {count} swept currents")
    return data[:, 0], data[:, 1:]


def resistances(corner, level, work):
    folder = Path(work) / f"ron_{corner.name}_{level:g}"
    spice.run(resistance_deck(corner, level), folder, ["done"])
    gates, currents = read_table(folder / "ron.dat", len(FINGERS))
    return gates, 1e-3 / np.abs(currents)


def ron_at(table, index, gate):
    """On-resistance of finger `index` at a gate voltage, from the swept table."""
    gates, values = table
    if not gates[0] <= gate <= gates[-1]:
        raise SizingError(f"gate voltage {gate:.3f} V lies outside the swept {gates[0]:.2f} to {gates[-1]:.2f} V")
    return float(np.interp(gate, gates, values[:, index]))


def boosted_voltage(boost, parasitic, level, vdd):
    """Gate-source voltage of the switch late in track. The top plate starts at VDD and the gate at
    VSS, and every parasitic is taken to a node that does not move with VIN."""
    return (boost * vdd - parasitic * level) / (boost + parasitic)


def allowance(boost, parasitic, level, vdd, table, index):
    """Extra capacitance on the boosted node that brings the switch to the on-resistance limit."""
    gates, values = table
    column = values[:, index]
    if column[-1] > RON_LIMIT:
        return 0.0
    gate = float(np.interp(-RON_LIMIT, -column, gates))
    source = gate - level
    extra = (boost * (vdd - source) - parasitic * (source + level)) / (source + level)
    return max(0.0, extra)


def diode_parameters(name="doutcaparea_mod"):
    """Area and sidewall junction parameters of the kit's n-well to substrate diode, with no
    spacing term (xds = 0)."""
    path = Path(os.environ.get("PDK_ROOT", ""), tech.KIT, "libs.tech", "ngspice", "models", "diodes.lib")
    if not path.is_file():
        raise SizingError(f"the kit's diode models are missing: {path}")
    text = path.read_text()
    found = re.search(rf"\.model\s+{name}\b(.*?)(?=\n\.|\Z)", text, re.DOTALL | re.IGNORECASE)
    if not found:
        raise SizingError(f"{path} has no model {name}")
    values = {}
    for key, expression in re.findall(r"\+\s*(\w+)\s*=\s*'?([^'\n]+)'?", found.group(1)):
        try:
            values[key.lower()] = float(eval(expression, {"__builtins__": {}}, {"xds": 0.0, "sqrt": math.sqrt}))
        except (SyntaxError, NameError, ZeroDivisionError) as error:
            raise SizingError(f"{path}: cannot read {key} = {expression} of {name}") from error
    missing = [key for key in ("cj", "mj", "vj", "cjsw", "mjsw", "php") if key not in values]
    if missing:
        raise SizingError(f"{path}: {name} lacks {', '.join(missing)}")
    return values


def well_geometry(sizing):
    """Area in um2 and perimeter in um of the boost array's n-well, as the layout writer draws it."""
    drawing = layout.new_layout()
    drawn = mosarray.draw(drawing, cells.boost(sizing))
    well = drawn.canvas.region(tech.NWELL).merged()
    if well.is_empty():
        raise SizingError("the boost array has no n-well")
    unit = drawing.dbu
    return well.area() * unit * unit, well.perimeter() * unit


def junction(area, perimeter, bias, parameters):
    """The well's junction capacitance at a reverse bias, from the area and sidewall terms."""
    p = parameters
    return (area * p["cj"] / (1 + bias / p["vj"]) ** p["mj"]
            + perimeter * p["cjsw"] / (1 + bias / p["php"]) ** p["mjsw"])


def pedestal_charge(printed, index, vdd, level, boosted):
    """Charge left on the hold node by the switch of finger `index`, positive when the hold node rises.

    The switch leaves half its channel charge and couples the rest of its gate fall, from VIN plus
    its threshold to VSS, through its overlap. The dummy then takes its overlap and channel charge
    from the hold node."""
    value = lambda device, quantity: printed[f"{device}{index}.{quantity}"]
    channel = (value("s", "cgs") + value("s", "cgd")) * max(0.0, boosted - value("s", "vth")) * SWITCH_UNITS
    overlap = value("s", "cgsol") * (level + value("s", "vth")) * SWITCH_UNITS
    units = SWITCH_UNITS // 2
    dummy_channel = (value("d", "cgs") + value("d", "cgd")) * max(0.0, vdd - level - value("d", "vth")) * units
    dummy_overlap = (value("d", "cgsol") + value("d", "cgdol")) * vdd * units
    return -(0.5 * channel + overlap) + dummy_channel + dummy_overlap


def size(work, log=print, workers=4):
    work = Path(work)
    table = corners()
    names = [corner.name for corner in table]
    if WORST not in names:
        raise SizingError(f"{LIMITS} has no corner {WORST}")
    density = densities()
    pool = ThreadPoolExecutor(workers)

    # switch on-resistance against gate voltage, every corner and level
    jobs = {(corner.name, level): pool.submit(resistances, corner, level, work) for corner in table for level in LEVELS}
    ron = {key: job.result() for key, job in jobs.items()}

    # boosted node capacitance, first at a boost near VDD, then again at the predicted boost
    guess = {(corner.name, level): [0.9 * corner.vdd] * len(FINGERS) for corner in table for level in LEVELS}

    def parasitics(boosts, tag):
        jobs = {}
        for corner in table:
            for level in LEVELS:
                folder = work / f"cap_{tag}_{corner.name}_{level:g}"
                expect = [f"c{index}" for index in range(len(FINGERS))]
                jobs[corner.name, level] = pool.submit(
                    spice.run, capacitance_deck(corner, level, boosts[corner.name, level]), folder, expect)
        return {key: [job.result()[f"c{index}"] for index in range(len(FINGERS))] for key, job in jobs.items()}

    parasitic = parasitics(guess, "guess")

    # the boost well's junction at the track top-plate voltage, plus the wiring allowance
    area, perimeter = well_geometry(sizing_for(FINGERS[0]))
    parameters = diode_parameters()

    def predict(finger_index, side):
        boosts, figures = {}, {}
        for corner in table:
            boost = density[corner.name] * side * side
            for level in LEVELS:
                source = boosted_voltage(boost, parasitic[corner.name, level][finger_index], level, corner.vdd)
                boosts[corner.name, level] = source
                figures[corner.name, level] = ron_at(ron[corner.name, level], finger_index, level + source)
        return boosts, figures

    # the least boost plate for each finger, then the hold plate that its charge needs
    corner = next(entry for entry in table if entry.name == WORST)
    options = []
    for index, finger in enumerate(FINGERS):
        for side in BOOST_SIDES:
            boosts, figures = predict(index, side)
            level = max(LEVELS, key=lambda value: figures[WORST, value])
            spare = allowance(density[WORST] * side * side, parasitic[WORST, level][index], level, corner.vdd,
                              ron[WORST, level], index)
            well = junction(area, perimeter, level + boosts[WORST, level], parameters)
            if figures[WORST, level] <= RON_TARGET and spare >= well + WIRING:
                options.append((index, finger, side, figures[WORST, level], spare, well))
                break
    if not options:
        raise SizingError(f"no switch finger up to {FINGERS[-1]} um and boost plate up to {BOOST_SIDES[-1]} um "
                          f"reaches {RON_TARGET:g} ohm at {WORST} with room for the well and wiring")

    # hold capacitor: noise, droop and the charge that the switch leaves
    hottest = max(table, key=lambda entry: entry.temp)
    noise = BOLTZMANN * (hottest.temp + 273.15) / NOISE_RMS ** 2
    ends = (LEVELS[0], LEVELS[-1])
    span = ends[1] - ends[0]
    least = min(density.values())
    vdd = {entry.name: entry.vdd for entry in table}

    def hold_for(option):
        index, finger, side = option[:3]
        boosts, _ = predict(index, side)
        sizing = sizing_for(finger, side)
        leak_jobs = [pool.submit(spice.run, leakage_deck(entry, sizing), work / f"leak_{finger:g}_{entry.name}",
                                 ["leak0", "leak1"]) for entry in table]
        leak = max(abs(value) for job in leak_jobs for value in job.result().values())
        droop = leak * HOLD_TIME / (DROOP_SHARE * DROOP_LIMIT)
        charge_jobs = {(entry.name, level): pool.submit(
            spice.run, charge_deck(entry, level, [boosts[entry.name, level]] * len(FINGERS)),
            work / f"charge_{finger:g}_{entry.name}_{level:g}",
            [f"{device}{index}.{quantity}" for device in "sd" for quantity in CHARGE_QUANTITIES])
            for entry in table for level in ends}
        charges = {key: pedestal_charge(job.result(), index, vdd[key[0]], key[1], boosts[key])
                   for key, job in charge_jobs.items()}
        slope = max(abs(charges[name, ends[1]] - charges[name, ends[0]]) for name in names)
        gain = slope / (GAIN_SHARE * GAIN_LIMIT * span)
        needed = max(noise, droop, gain)
        hold_side = next((value for value in HOLD_SIDES if HOLD_PLATES * least * value * value >= needed), None)
        return hold_side, leak, droop, gain, charges

    holds = [hold_for(option) for option in options]
    feasible = [number for number, hold in enumerate(holds) if hold[0] is not None]
    if not feasible:
        raise SizingError(f"every switch needs more hold capacitance than {HOLD_PLATES} plates of "
                          f"{HOLD_SIDES[-1]} um give")
    best = min(feasible, key=lambda number: options[number][2] ** 2 + HOLD_PLATES * holds[number][0] ** 2)
    index, finger, side, worst, spare, well = options[best]
    hold_side, leak, droop, gain, charges = holds[best]
    for option, hold in zip(options, holds):
        log(f"  finger {option[1]} um: boost plate {option[2]} um, hold plates of {hold[0] or 'too large'} um")

    # the chosen design's capacitance again at its own boost, and its allowance from that
    boosts, _ = predict(index, side)
    parasitic = parasitics({key: [boosts[key]] * len(FINGERS) for key in boosts}, "final")
    pool.shutdown()
    boosts, figures = predict(index, side)
    level = max(LEVELS, key=lambda value: figures[WORST, value])
    spare = allowance(density[WORST] * side * side, parasitic[WORST, level][index], level, corner.vdd,
                      ron[WORST, level], index)
    well = junction(area, perimeter, level + boosts[WORST, level], parameters)
    worst = figures[WORST, level]
    log(f"switch {SWITCH_UNITS} x 2 fingers of {finger} um, boost plate {side} um: {worst:.1f} ohm at {WORST}, "
        f"allowance {spare * 1e15:.1f} fF against {well * 1e15:.1f} fF of well junction")
    log(f"hold plates {HOLD_PLATES} x {hold_side} um: noise needs {noise * 1e12:.3f} pF, droop {droop * 1e12:.3f} pF, "
        f"gain {gain * 1e12:.3f} pF")
    hold = {name: HOLD_PLATES * density[name] * hold_side ** 2 for name in names}

    sizing = sizing_for(finger, side, hold_side)
    predicted = {}
    for corner in table:
        entry = {f"ron_{millivolts(level)}_ohm": round(figures[corner.name, level], 1) for level in LEVELS}
        entry |= {f"boost_{millivolts(level)}_v": round(boosts[corner.name, level], 4) for level in LEVELS}
        entry["parasitic_ff"] = round(parasitic[corner.name, LEVELS[-1]][index] * 1e15, 2)
        for level in ends:
            entry[f"pedestal_{millivolts(level)}_mv"] = round(charges[corner.name, level] / hold[corner.name] * 1e3, 3)
        entry["gain_error_pct"] = round((charges[corner.name, ends[1]] - charges[corner.name, ends[0]])
                                        / hold[corner.name] / span * 100, 3)
        predicted[corner.name] = entry
    pedestal = max(abs(charges[key]) for key in charges)
    sizing["boost_node"] = {
        "allowance_ff": round(spare * 1e15, 1), "well_junction_ff": round(well * 1e15, 1),
        "wiring_ff": round((spare - well) * 1e15, 1), "well_area_um2": round(area, 2),
        "well_perimeter_um": round(perimeter, 2)}
    sizing["hold"] = {
        "noise_pf": round(noise * 1e12, 4), "droop_pf": round(droop * 1e12, 4), "gain_pf": round(gain * 1e12, 4),
        "pedestal_pf": round(pedestal / PEDESTAL_LIMIT * 1e12, 3), "leakage_pa": round(leak * 1e12, 2)}
    sizing["predicted"] = predicted
    return sizing


ORDER = ("switch", "boost", "stack", "pull", "rpass", "weak", "logic_n", "logic_p", "delay", "cboost", "chold",
         "cdelay", "cbottom", "boost_node", "hold")


def write(sizing, path):
    lines = ["# Sizing of the bootstrapped sampler.",
             "# Generated by blocks.sampler.sizing (make sizing) from the kit's models; do not edit.",
             "# boost_node: capacitance that the boosted node may gain before the switch reaches 250 ohm at",
             f"# {WORST} with VIN at 0.9 V, and the part of it that the boost well's junction takes.",
             "# hold: the least hold capacitance for each aim; pedestal_pf is what a 1 mV pedestal would need."]
    for section in ORDER:
        lines += ["", f"[{section}]"] + [f"{key} = {value!r}" for key, value in sizing[section].items()]
    for corner, figures in sizing["predicted"].items():
        lines += ["", f"[predicted.{corner}]"] + [f"{key} = {value!r}" for key, value in figures.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sizing/sampler.toml")
    parser.add_argument("--work", default="build/sizing/sampler")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        sizing = size(args.work, log=lambda line: print(line, file=sys.stderr), workers=args.workers)
    except (SizingError, spice.SpiceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    write(sizing, args.out)
    print(f"sizing: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
