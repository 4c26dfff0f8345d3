"""Write the op-amp datasheet from a signoff run, its 300-sample Monte Carlo and the loop bench's data at tt,
with a section on the compact op-amp from its own runs."""

import argparse
import csv
import json
import math
import re
import string
import sys
import textwrap
from pathlib import Path

import numpy as np

from spurtile import values

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
LOOP_COLUMNS = ["frequency", "gain_db", "phase_deg"]
COMMIT = re.compile(r"[0-9a-f]{7,40}")
WORKING_TREE = "working-tree"

# The Bode plot's readout is held to the loop bench's own measures at tt. ngspice interpolates
# linearly in frequency and we interpolate in log frequency, which differ far less than these.
LOOP_TOLERANCE = {"dc_gain": 0.1, "unity_gain_bandwidth": 0.01, "phase_margin": 0.5}
LOOP_ROWS = {"dc_gain": "loop.dc_gain_db", "unity_gain_bandwidth": "loop.ugb_mhz", "phase_margin": "loop.pm_deg"}
GAIN_FREQUENCY = 10.0
BODE_CORNER = "tt"
CELL_FIGURES = {"area_um2", "width_um", "height_um"}
RANGE_LEVELS = 9


class DatasheetError(Exception):
    pass


def read_toml(path):
    return values.read_toml(path, DatasheetError)


def read_config(root, path):
    """The configuration with its included limits: corners, spec rows by name, faults and the top cell."""
    config = read_toml(Path(root, path))
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_toml(Path(root, include)).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    corners = [corner["name"] for corner in config.get("corner", [])]
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    if not corners or not specs:
        raise DatasheetError(f"{path} and its includes name no corner or no spec row")
    if BODE_CORNER not in corners:
        raise DatasheetError(f"{path} has no corner {BODE_CORNER} for the Bode plot")
    for name, figure in LOOP_ROWS.items():
        if specs.get(name, {}).get("figure") != figure:
            raise DatasheetError(f"{path} has no row {name} with figure {figure}")
    tops = [cell for cell in config.get("cell", []) if cell.get("lef")]
    if len(tops) != 1:
        raise DatasheetError(f"{path} must give exactly one cell with a LEF, found {len(tops)}")
    return {"corners": corners, "specs": specs, "faults": config.get("fault", []), "top": tops[0],
            "library": config.get("library", {}).get("cells", [])}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# signoff's tables

def read_table(path, specs):
    """Rows of spec/table.md by spec name. The table names a row by its `about` text."""
    by_about = {spec.get("about"): name for name, spec in specs.items()}
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_row(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_COLUMNS)}")
    rows = {}
    for number_, line in enumerate(lines[2:], 3):
        cells = split_row(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number_}: expected {len(TABLE_COLUMNS)} columns, got {len(cells)}")
        entry = dict(zip(TABLE_COLUMNS, cells))
        name = by_about.get(entry["Row"])
        if name is None:
            raise DatasheetError(f"{path}:{number_}: no spec row is about {entry['Row']!r}")
        if name in rows:
            raise DatasheetError(f"{path}:{number_}: row {name} is listed twice")
        if entry["Unit"] != specs[name].get("unit"):
            raise DatasheetError(f"{path}:{number_}: row {name} is in {entry['Unit']}, not {specs[name].get('unit')}")
        rows[name] = entry
    missing = [name for name in specs if name not in rows]
    if missing:
        raise DatasheetError(f"{path}: no line for the rows {', '.join(missing)}")
    return rows


def split_row(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(path, specs, corners):
    """Every figure of spec/values.csv as (row, corner, condition, value). A whole-cell figure, such as
    the area, has no corner."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    figures = []
    for line_number, fields in enumerate(reader, 2):
        where = f"{path}:{line_number}"
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{where}: expected {len(VALUE_COLUMNS)} fields, got {len(fields)}")
        name, place, value, unit, netlist = fields
        if name not in specs:
            raise DatasheetError(f"{where}: no spec row {name!r}")
        if unit != specs[name].get("unit"):
            raise DatasheetError(f"{where}: row {name} is in {unit!r}, not {specs[name].get('unit')}")
        if netlist != "layout":
            raise DatasheetError(f"{where}: row {name} was taken on the {netlist} netlist, not the extracted layout")
        corner, condition = split_place(place, corners)
        if corner is None and not is_cell_figure(specs[name]):
            raise DatasheetError(f"{where}: {place!r} names no corner of the specification")
        figures.append((name, corner, condition, number(value, where)))
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def is_cell_figure(spec):
    return spec["figure"].rpartition(".")[2] in CELL_FIGURES


def split_place(place, corners):
    """('ss_hot', 'vin=0.4') from 'ss_hot vin=0.4', ('tt', '3sigma of 30 samples') from the offset rows."""
    head, _, rest = place.partition(",")
    corner, _, condition = head.strip().partition(" ")
    if corner not in corners:
        return None, place
    return corner, (condition or rest).strip()


def per_corner(figures, name, corners):
    """{condition: {corner: [values]}} of one row; each of `corners` must be there for every condition."""
    found = {}
    for row, corner, condition, value in figures:
        if row == name and corner is not None:
            found.setdefault(condition, {}).setdefault(corner, []).append(value)
    for condition, values in found.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            label = f"{name}, {condition}" if condition else name
            raise DatasheetError(f"row {label} has no figure at {', '.join(missing)}")
    return found


def spread(values, label):
    """The mean minus and plus three sigma, which signoff writes as two figures of one place."""
    if len(values) != 2:
        raise DatasheetError(f"{label} has {len(values)} figures, expected the two ends of the 3-sigma spread")
    return min(values), max(values)


# loop gain at tt

def read_loop(path):
    """Frequency, gain in dB and phase in degrees, as the loop bench writes them with wrdata."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != LOOP_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {' '.join(LOOP_COLUMNS)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(LOOP_COLUMNS):
            raise DatasheetError(f"{path}:{line_number}: expected {len(LOOP_COLUMNS)} columns, got {len(fields)}")
        rows.append([number(field, f"{path}:{line_number}") for field in fields])
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two frequencies")
    frequency, gain, phase = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DatasheetError(f"{path}: the frequencies are not positive and rising")
    return frequency, gain, phase


def readout(frequency, gain, phase):
    """DC gain at 10 Hz, unity-gain frequency in MHz at the first fall through 0 dB, and phase margin."""
    logs = np.log10(frequency)
    if not frequency[0] <= GAIN_FREQUENCY <= frequency[-1]:
        raise DatasheetError(f"the loop data do not reach {GAIN_FREQUENCY:g} Hz")
    dc_gain = float(np.interp(math.log10(GAIN_FREQUENCY), logs, gain))
    falls = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if len(falls) == 0:
        raise DatasheetError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain[index] / (gain[index] - gain[index + 1])
    log_unity = logs[index] + share * (logs[index + 1] - logs[index])
    unity_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return {"dc_gain": dc_gain, "unity_gain_bandwidth": 10 ** log_unity / 1e6, "phase_margin": 180 + float(unity_phase)}


def check_readout(found, figures):
    """The Bode plot's readout against the loop bench's measures at tt."""
    for name, tolerance in LOOP_TOLERANCE.items():
        values = [value for row, corner, _, value in figures if row == name and corner == BODE_CORNER]
        if len(values) != 1:
            raise DatasheetError(f"the run has {len(values)} figures of {name} at {BODE_CORNER}, expected one")
        measured = values[0]
        allowed = tolerance * abs(measured) if name == "unity_gain_bandwidth" else tolerance
        if abs(found[name] - measured) > allowed:
            raise DatasheetError(f"the loop data give {name} {found[name]:.4g} at {BODE_CORNER}, "
                                 f"the run measured {measured:.4g}")


def bode_plot(frequency, gain, phase, found, out, note):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 5.5), dpi=100)
    unity = found["unity_gain_bandwidth"] * 1e6
    upper.semilogx(frequency, gain, color="tab:blue")
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(f"Loop gain of the follower at {BODE_CORNER}, extracted layout, 2 pF load")
    lower.semilogx(frequency, phase, color="tab:red")
    lower.axhline(-180, color="grey", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.axvline(unity, color="grey", linestyle="--", linewidth=0.8)
        axes.grid(True, which="both", linewidth=0.3)
    upper.annotate(f"{found['unity_gain_bandwidth']:.1f} MHz", (unity, 0), textcoords="offset points",
                   xytext=(6, 8))
    lower.annotate(f"phase margin {found['phase_margin']:.1f} deg", (unity, found["phase_margin"] - 180),
                   textcoords="offset points", xytext=(-6, -10), horizontalalignment="right",
                   verticalalignment="top")
    figure.tight_layout()

    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        # no software tag, so that the same data give the same file
        figure.savefig(out, format="png", metadata={"Software": None, "Comment": note})
    except OSError as error:
        raise DatasheetError(f"cannot write {out}: {error.strerror}") from None
    finally:
        pyplot.close(figure)


# layout, faults and verdict

def lef_size(root, path):
    for line in read_text(Path(root, path)).splitlines():
        match = re.fullmatch(r"\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line)
        if match:
            return number(match[1], path), number(match[2], path)
    raise DatasheetError(f"{path} has no SIZE line")


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    for key in ("version", "verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def fault_rows(config, report, run):
    """Each [[fault]] with what it must fail and what signoff found. A fault that survives on a spec
    row gets signoff's account of that row from the fault's own run."""
    checks = report["checks"]
    if config["faults"] and "faults" not in checks:
        raise DatasheetError("the run's report has no faults check")
    items = {item["name"]: item for item in checks.get("faults", {}).get("items", [])}
    rows = []
    for fault in config["faults"]:
        name = fault["name"]
        if name not in items:
            raise DatasheetError(f"the run's report has no item for fault {name}")
        item = items[name]
        target = fault.get("fails") or f"{fault.get('command')} says '{fault.get('says')}'"
        if item["status"] == "pass":
            result = f"caught: {item['text'].removeprefix('caught by ')}"
        elif target.startswith("spec:"):
            row = target.removeprefix("spec:")
            faulted = read_report(Path(run, "faults", name, "run", "report.json"))
            texts = [entry["text"] for entry in faulted["checks"].get("spec", {}).get("items", [])
                     if entry.get("name") == row]
            if len(texts) != 1:
                raise DatasheetError(f"the run of fault {name} has {len(texts)} items of {row}, expected one")
            result = (f"survives: under the fault {row} is {texts[0]}, against "
                      f"{format_value(report['figures'][f'spec.{row}'])} without it")
        else:
            result = f"survives: {item['text']}"
        rows.append((name, target, result))
    return rows


# formatting

def format_value(value):
    """Four significant digits in plain decimals, thousands grouped."""
    if value == 0:
        return "0"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:,.{digits}f}"


def list_table(header, rows, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"{indent}   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines)


def limit_text(entry):
    return f"{entry['Limit']} {entry['Unit']}"


def spec_table(specs, table, stretch):
    rows = []
    for name, spec in specs.items():
        if bool(spec.get("stretch")) != stretch:
            continue
        entry = table[name]
        rows.append([name, limit_text(entry), f"{entry['Worst']} {entry['Unit']}", entry["Where"], entry["Status"]])
    return list_table(["Row", "Limit", "Worst", "Where", "Status"], rows)


def corner_table(specs, figures, corners):
    rows = []
    for name, spec in specs.items():
        for condition, values in per_corner(figures, name, spec.get("corners", corners)).items():
            label = f"{name} ({spec['unit']}{', ' + condition if condition else ''})"
            cells = []
            for corner in corners:
                if corner not in values:
                    cells.append("")
                elif len(values[corner]) == 1:
                    cells.append(format_value(values[corner][0]))
                else:
                    low, high = spread(values[corner], f"row {name} at {corner}")
                    cells.append(f"{format_value(low)} to {format_value(high)}")
            rows.append([label] + cells)
    return list_table(["Row"] + corners, rows)


def monte_carlo(mc, specs, corners):
    """The offset row's spread at each corner of a longer run, its sample count and its corners. The run
    may hold fewer corners than the specification, but at least one."""
    figures = [figure for figure in read_values(Path(mc, "spec", "values.csv"), specs, corners)
               if figure[0] == "offset"]
    corners = [corner for corner in corners if any(figure[1] == corner for figure in figures)]
    if not corners:
        raise DatasheetError("the Monte Carlo run has no offset figure at any corner")
    found = per_corner(figures, "offset", corners)
    if len(found) != 1:
        raise DatasheetError(f"the Monte Carlo run has {len(found)} kinds of offset figure, expected one")
    condition, values = next(iter(found.items()))
    match = re.fullmatch(r"3sigma of (\d+) samples", condition)
    if not match:
        raise DatasheetError(f"the Monte Carlo run's offset is {condition!r}, not a 3-sigma spread")
    rows = []
    for corner in corners:
        low, high = spread(values[corner], f"the Monte Carlo offset at {corner}")
        rows.append([corner, format_value(low), format_value(high)])
    bench = specs["offset"]["figure"].partition(".")[0]
    table = read_table(Path(mc, "spec", "table.md"),
                       {name: spec for name, spec in specs.items() if spec["figure"].startswith(bench + ".")})
    return (int(match[1]), table["offset"], list_table(["Corner", "mean - 3 sigma (mV)", "mean + 3 sigma (mV)"], rows),
            corners)


def follower_range(folder, corners):
    """(bow, span) in mV of the follower error at each corner from a range run over several input levels:
    the largest distance from the line through the lowest and highest level, and highest less lowest."""
    path = Path(folder, "spec", "values.csv")
    found = {}
    for number_, entry in enumerate(csv.DictReader(read_text(path).splitlines()), 2):
        if list(entry) != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: the columns are {list(entry)}, not {VALUE_COLUMNS}")
        match = re.fullmatch(r"(\w+) vin=([0-9.]+)", entry["where"] or "")
        if entry["row"] != "input_range" or not match:
            raise DatasheetError(f"{path}:{number_}: {entry['row']} at {entry['where']!r} is not an input_range figure")
        level = number(match[2], f"{path}:{number_}")
        found.setdefault(match[1], {})[level] = number(entry["value"], f"{path}:{number_}")
    figures = {}
    for corner in corners:
        levels = found.get(corner, {})
        if len(levels) < RANGE_LEVELS:
            raise DatasheetError(f"{path}: {len(levels)} input levels at {corner}, fewer than {RANGE_LEVELS}")
        low, high = min(levels), max(levels)
        slope = (levels[high] - levels[low]) / (high - low)
        bow = max(abs(error - levels[low] - slope * (level - low)) for level, error in levels.items())
        figures[corner] = (bow, max(levels.values()) - min(levels.values()))
    return figures


def range_table(wide, compact, corners):
    rows = [[corner, format_value(wide[corner][0]), format_value(wide[corner][1]), format_value(compact[corner][0]),
             format_value(compact[corner][1])] for corner in corners]
    return list_table(["Corner", "opamp bow (mV)", "opamp span (mV)", "opamp_compact bow (mV)",
                       "opamp_compact span (mV)"], rows)


def area_split(report, config):
    """The top cell's area shared among its MOS and resistor arrays, its capacitor arrays and the rest,
    which is routing, gaps and the outer ring."""
    figures = report["figures"]
    top = config["top"]["name"]
    areas = {}
    for cell in config["library"] + [top]:
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"the run's report has no area of {cell}")
        areas[cell] = figures[f"{cell}.area_um2"]
    capacitors = sum(area for cell, area in areas.items() if cell != top and cell.endswith("_cc"))
    devices = sum(area for cell, area in areas.items() if cell != top and not cell.endswith("_cc"))
    whole = areas[top]
    rest = whole - devices - capacitors
    if rest < 0:
        raise DatasheetError(f"the arrays of {top} cover {devices + capacitors:.1f} um2, more than its {whole:.1f} um2")
    rows = [[label, format_value(value), f"{100 * value / whole:.0f}"]
            for label, value in (("MOS and resistor arrays with their rings", devices), ("Cc", capacitors),
                                 ("routing, gaps and the outer ring", rest), ("whole cell", whole))]
    return list_table(["Part", "Area (um2)", "Share (%)"], rows)


def device_table(path):
    """The compact op-amp's devices from its sizing file, with the currents of its mirror ratios."""
    sizing = read_toml(path)
    try:
        pair, load, m6, bias, rc, cc = (sizing[key] for key in ("pair", "load", "m6", "bias", "rc", "cc"))
        unit = sizing["reference"]["current_ua"] / bias["reference_units"]
        tail, sink = unit * bias["tail_units"], unit * bias["sink_units"]

        def width(size, units):
            return format_value(2 * size["finger"] * units)

        def rows(size):
            count = size.get("rows", 1)
            return "one row" if count == 1 else f"{count} rows"

        rows = [
            ["M1, M2", "sg13_lv_nmos", f"{width(pair, pair['units'])}/{format_value(pair['length'])} each",
             f"{pair['units']} units of 2 x {format_value(pair['finger'])} um per device", f"{format_value(tail / 2)} uA each"],
            ["M3, M4", "sg13_lv_pmos", f"{width(load, load['units'])}/{format_value(load['length'])} each",
             f"{load['units']} units of 2 x {format_value(load['finger'])} um per device", f"{format_value(tail / 2)} uA each"],
            ["M6", "sg13_lv_pmos", f"{width(m6, m6['units'])}/{format_value(m6['length'])}",
             f"{m6['units']} units of 2 x {format_value(m6['finger'])} um in {rows(m6)}", f"{format_value(sink)} uA"],
            ["M8, M5, M7", "sg13_lv_nmos",
             ", ".join(f"{width(bias, bias[key])}/{format_value(bias['length'])}"
                       for key in ("reference_units", "tail_units", "sink_units")),
             f"{bias['reference_units']}, {bias['tail_units']} and {bias['sink_units']} units of 2 x "
             f"{format_value(bias['finger'])} um in {rows(bias)}",
             f"{format_value(unit * bias['reference_units'])}, {format_value(tail)} and {format_value(sink)} uA"],
            ["Rc", "rppd", f"{rc['segments']} segment of {format_value(rc['width'])}/{format_value(rc['length'])}",
             "between dummy segments", ""],
            ["Cc", "cap_cmim", f"{cc['plates']} plate of {format_value(cc['side'])} x {format_value(cc['side'])}",
             "", ""],
        ]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} lacks {error} for the device table") from None
    return list_table(["Device", "Kit device", "W/L (um)", "Drawn as", "Design current"], rows)


def verdict_text(report):
    open_items = []
    for check_name, check in report["checks"].items():
        for item in check.get("items", []):
            if item.get("status") == "fail":
                open_items.append(f"{check_name} {item['name']}")
    text = f"SIGNOFF {report['verdict']}"
    return f"{text}, open: {', '.join(open_items)}" if open_items else text


def fields(options):
    config = read_config(options.root, options.config)
    specs, corners = config["specs"], config["corners"]
    run = Path(options.run)
    report = read_report(run / "report.json")
    table = read_table(run / "spec" / "table.md", specs)
    figures = read_values(run / "spec" / "values.csv", specs, corners)

    for name in specs:
        if not any(row == name for row, *_ in figures):
            raise DatasheetError(f"the run has no figure of row {name}")

    frequency, gain, phase = read_loop(run / "spec" / "loop" / BODE_CORNER / "loop_gain.txt")
    found = readout(frequency, gain, phase)
    check_readout(found, figures)

    top = config["top"]
    width, height = lef_size(options.root, top["lef"])
    area = report["figures"].get(f"{top['name']}.area_um2")
    wiring = report["figures"].get(f"{top['name']}.wiring_fF")
    if area is None or wiring is None:
        raise DatasheetError(f"the run's report has no area or wiring figure of {top['name']}")

    run_name = "on a working tree" if options.commit == WORKING_TREE else f"at commit {options.commit}"
    values = {
        "run": run_name,
        "signoff_version": report["version"],
        "verdict": verdict_text(report),
        "width": f"{width:.2f}",
        "height": f"{height:.2f}",
        "area": format_value(area),
        "wiring": format_value(wiring),
        "binding_table": spec_table(specs, table, stretch=False),
        "stretch_table": spec_table(specs, table, stretch=True),
        "corner_table": corner_table(specs, figures, corners),
        "fault_table": list_table(["Fault", "Must fail", "Result"], [list(row) for row in fault_rows(config, report, run)]),
        "loop_corner": BODE_CORNER,
        "loop_gain": format_value(found["dc_gain"]),
        "loop_unity": format_value(found["unity_gain_bandwidth"]),
        "loop_margin": format_value(found["phase_margin"]),
        "bode": Path(options.bode).name,
    }
    if options.mc:
        samples, worst, table_text, sampled = monte_carlo(options.mc, specs, corners)
        where = "at each corner" if sampled == corners else "at " + ", ".join(sampled)
        flag = "" if sampled == corners else " --corner " + ",".join(sampled)
        text = (f"``make mc`` (``signoff sim {options.config} dc --samples {samples}{flag}``) {run_name} gave these "
                f"spreads with {samples} samples {where}, against {specs['offset']['samples']} in the "
                f"signoff run. The end "
                f"furthest from zero is {worst['Worst']} mV at {worst['Where'].split(',')[0]}.")
        values["mc_text"] = textwrap.fill(text, 100, break_on_hyphens=False) + "\n\n" + table_text
    else:
        values["mc_text"] = "The longer Monte Carlo run (``make mc``) was not run for this build."
    values["area_split"] = area_split(report, config)
    return values, (frequency, gain, phase, found)


def compact_section(options):
    """The compact op-amp's section, from its own signoff run and template, and its Bode plot."""
    compact = argparse.Namespace(**vars(options))
    compact.config, compact.run, compact.mc = options.compact_config, options.compact_run, options.compact_mc
    compact.bode = options.compact_bode
    values, loop = fields(compact)
    values["devices"] = device_table(Path(options.root, options.compact_sizing))
    if options.range_wide and options.range_compact:
        corners = read_config(options.root, options.compact_config)["corners"]
        values["range_table"] = range_table(follower_range(options.range_wide, corners),
                                            follower_range(options.range_compact, corners), corners)
    else:
        values["range_table"] = "The range runs at nine levels (``make range``) were not run for this build."
    template = string.Template(read_text(options.compact_template))
    try:
        return template.substitute(values), loop
    except KeyError as error:
        raise DatasheetError(f"{options.compact_template} asks for {error.args[0]!r}, which the generator does not know") from None


def write(options):
    if options.commit != WORKING_TREE and not COMMIT.fullmatch(options.commit or ""):
        raise DatasheetError(f"{options.commit!r} is not a commit hash or {WORKING_TREE}")
    template = string.Template(read_text(options.template))
    values, (frequency, gain, phase, found) = fields(options)
    compact = None
    if options.compact_run:
        values["compact"], compact = compact_section(options)
    else:
        values["compact"] = "The compact op-amp's runs were not given to this build's datasheet."
    try:
        text = template.substitute(values)
    except KeyError as error:
        raise DatasheetError(f"{options.template} asks for {error.args[0]!r}, which the generator does not know") from None
    except ValueError as error:
        raise DatasheetError(f"{options.template}: {error}") from None

    note = f"generated by doc/make_datasheet.py from the loop bench of a signoff run, commit {options.commit}"
    bode_plot(frequency, gain, phase, found, options.bode, note)
    if compact:
        bode_plot(*compact, options.compact_bode, note.replace("a signoff run", "the compact op-amp's signoff run"))
    out = Path(options.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        raise DatasheetError(f"cannot write {out}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--config", default="signoff/opamp.toml")
    parser.add_argument("--run", required=True, help="the folder of `signoff run`, such as build/signoff/opamp")
    parser.add_argument("--mc", help="the folder of `make mc`, such as build/signoff/opamp.sim.dc")
    parser.add_argument("--commit", required=True,
                        help=f"the commit that the runs were made at, or {WORKING_TREE} for a tree with changes")
    parser.add_argument("--template", default="doc/opamp.rst.in")
    parser.add_argument("--out", default="doc/opamp.rst")
    parser.add_argument("--bode", default="doc/opamp_bode.png")
    parser.add_argument("--compact-config", default="signoff/opamp_compact.toml")
    parser.add_argument("--compact-run", help="the folder of the compact op-amp's `signoff run`")
    parser.add_argument("--compact-mc", help="the folder of the compact op-amp's 300-sample run")
    parser.add_argument("--compact-template", default="doc/opamp_compact.rst.in")
    parser.add_argument("--compact-sizing", default="blocks/opamp/sizing_compact.toml")
    parser.add_argument("--compact-bode", default="doc/opamp_compact_bode.png")
    parser.add_argument("--range-wide", help="the folder of the op-amp's range run at nine levels")
    parser.add_argument("--range-compact", help="the folder of the compact op-amp's range run at nine levels")
    options = parser.parse_args(argv)
    try:
        write(options)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {options.out} and {options.bode} from {options.run} at commit {options.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
