"""Run each block's crossing corners (signoff/crossings/*.toml) and write doc/crossings.rst and
doc/crossings.csv from the runs."""

import argparse
import csv
import io
import subprocess
import sys
from pathlib import Path

from spurtile import values

CONFIGS = Path("signoff") / "crossings"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CSV_COLUMNS = ["block", "case", "row", "where", "value", "unit", "limit", "status"]
TITLES = {"opamp": "Op-amp", "sampler": "Sampler"}


class CrossingError(Exception):
    pass


def read_toml(path):
    return values.read_toml(path, CrossingError)


def read_config(root, path):
    """The block's crossing cases (the corners of the file itself, not of its include), its benches
    and the spec rows of the included limits."""
    config = read_toml(Path(root, path))
    include = config.get("include")
    if not isinstance(include, str):
        raise CrossingError(f"{path} must include the block's limits file")
    limits = read_toml(Path(root, include))
    cases = config.get("corner", [])
    if not cases:
        raise CrossingError(f"{path} gives no crossing corner")
    locked = {corner["name"] for corner in limits.get("corner", [])}
    repeated = [case["name"] for case in cases if case["name"] in locked]
    if repeated:
        raise CrossingError(f"{path}: {', '.join(repeated)} is a corner of the specification already")
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not benches:
        raise CrossingError(f"{path} names no bench")
    specs = {spec["name"]: spec for spec in limits.get("spec", [])}
    return {"block": Path(path).stem, "name": config.get("name", Path(path).stem), "cases": cases,
            "benches": benches, "specs": specs}


def simulate(root, path, config, out):
    """signoff sim of every bench at every crossing case, the mismatch rows left out."""
    command = ["signoff", "sim", str(path), *config["benches"],
               "--corner", ",".join(case["name"] for case in config["cases"]), "--samples", "0", "--out", str(out)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (Path(root, out)).mkdir(parents=True, exist_ok=True)
    Path(root, out, "make_crossings.log").write_text(done.stdout + done.stderr)
    # signoff sim exits 1 when a row is missed, which is what the study looks for; a bench that did not
    # run leaves its case without figures, and judge refuses that
    if done.returncode not in (0, 1):
        raise CrossingError(f"{' '.join(command)} exited with {done.returncode}; see {out}/make_crossings.log")
    return Path(root, out)


def number(text, where):
    return values.number(text, where, CrossingError)


def read_values(path, config):
    """(case, row, where, value) for every line of a run's spec/values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}") from None
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUE_COLUMNS:
        raise CrossingError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    cases = {case["name"] for case in config["cases"]}
    found = []
    for line, fields in enumerate(reader, 2):
        where = f"{path}:{line}"
        if len(fields) != len(VALUE_COLUMNS):
            raise CrossingError(f"{where}: expected {len(VALUE_COLUMNS)} fields, got {len(fields)}")
        row, place, value, unit, netlist = fields
        spec = config["specs"].get(row)
        if spec is None:
            raise CrossingError(f"{where}: no spec row {row!r}")
        if unit != spec.get("unit"):
            raise CrossingError(f"{where}: row {row} is in {unit!r}, not {spec.get('unit')!r}")
        if netlist != "layout":
            raise CrossingError(f"{where}: row {row} was taken on the {netlist} netlist, not the extracted one")
        case = place.split(" ")[0]
        if case not in cases:
            raise CrossingError(f"{where}: {place!r} names no crossing case")
        found.append((case, row, place, number(value, where)))
    if not found:
        raise CrossingError(f"{path} holds no figure")
    return found


def margin(spec, value):
    """Distance inside the row's nearer bound; negative outside it."""
    bounds = []
    if "min" in spec:
        bounds.append(value - spec["min"])
    if "max" in spec:
        bounds.append(spec["max"] - value)
    if not bounds:
        raise CrossingError(f"row {spec['name']} has no bound")
    return min(bounds)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def judge(figures, config):
    """The worst figure of each case and row, with its status; every case must have every row."""
    worst = {}
    for case, row, place, value in figures:
        spec = config["specs"][row]
        key = (case, row)
        if key not in worst or margin(spec, value) < margin(spec, worst[key][1]):
            worst[key] = (place, value)
    rows = sorted({row for _, row in worst}, key=list(config["specs"]).index)
    missing = [f"{case['name']} {row}" for case in config["cases"] for row in rows if (case["name"], row) not in worst]
    if missing:
        raise CrossingError(f"{config['name']}: no figure for {', '.join(missing)}")
    judged = []
    for case in config["cases"]:
        for row in rows:
            place, value = worst[(case["name"], row)]
            spec = config["specs"][row]
            status = "met" if margin(spec, value) >= 0 else "missed"
            if spec.get("stretch"):
                status = f"stretch, {status}"
            judged.append({"block": config["block"], "case": case["name"], "row": row, "where": place,
                           "value": value, "unit": spec.get("unit", ""), "limit": limit_text(spec),
                           "status": status})
    return judged


def misses(judged):
    return sorted({f"crossings:{entry['block']}:{entry['case']}" for entry in judged if entry["status"] == "missed"})


def csv_text(judged):
    handle = io.StringIO()
    handle.write("# generated by doc/make_crossings.py (make crossings); do not edit\n")
    writer = csv.DictWriter(handle, CSV_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for entry in judged:
        writer.writerow(dict(entry, value=f"{entry['value']:.6g}"))
    return handle.getvalue()


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def section(config, judged):
    title = TITLES.get(config["block"], config["block"])
    lines = [title, "-" * len(title), ""]
    lines += table(["Case", "MOS", "Resistors and MIM", "Temperature", "VDD"],
                   [[case["name"], case["process"], case.get("res", "typ"), f"{case['temp']:g} C", f"{case['vdd']:g} V"]
                    for case in config["cases"]])
    rows = list(dict.fromkeys(entry["row"] for entry in judged))
    units = {entry["row"]: entry["unit"] for entry in judged}
    limits = {entry["row"]: entry["limit"] for entry in judged}
    header = ["Case"] + [f"{row} ({units[row]})" for row in rows] + ["Status"]
    body = [["limit"] + [limits[row] for row in rows] + [""]]
    for case in config["cases"]:
        entries = [entry for entry in judged if entry["case"] == case["name"]]
        missed = [entry["row"] for entry in entries if entry["status"] == "missed"]
        stretch = [entry["row"] for entry in entries if entry["status"] == "stretch, missed"]
        status = f"missed: {', '.join(missed)}" if missed else "met"
        if stretch:
            status += f"; stretch missed: {', '.join(stretch)}"
        body.append([case["name"]] + [f"{entry['value']:.4g}" for entry in entries] + [status])
    lines += table(header, body)
    listed = misses(judged)
    if listed:
        lines += ["These cases miss a row and are listed on signoff/pending: "
                  + ", ".join(f"``{row}``" for row in listed) + ".", ""]
    else:
        lines += ["No row is missed at any crossing case.", ""]
    return lines


INTRODUCTION = """\
.. Generated by doc/make_crossings.py from the runs of make crossings; do not edit, rerun make crossings.

Crossing corners
================

The specification's corners pair each MOS corner with the passives' corner that goes the same way,
at 1.2 V. The crossing cases here go past that: slow and cold, slow and hot, and fast and hot at a
supply 10 percent low (1.08 V), and slow MOS devices with fast resistors and MIM capacitors, and the
reverse, at both ends of the temperature range. Each block's shortest benches run once at each case
on the extracted netlist. CI never runs them.

A figure is the worst of its bench's points at that case, judged against the locked limit. A
stretch row is printed and gates nothing, as in sign-off. The op-amp's offset mismatch row is left out
(``--samples 0``), so its offset column is the systematic offset. The op-amp's psrr, noise, swing,
step and cmrr benches and the sampler's stress bench are not run here, so those rows, device_stress
among them, are not judged at these cases.
"""


def render(sections, run, command):
    lines = [INTRODUCTION, f"The tables were made by ``{command}`` at {run}.", ""]
    for part in sections:
        lines += part
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".")
    parser.add_argument("--commit", required=True, help=f"the commit of the runs, or {values.WORKING_TREE}")
    parser.add_argument("--runs", default="build/crossings", help="folder of the runs, one per block")
    parser.add_argument("--read-only", action="store_true", help="read the runs that are there and simulate nothing")
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--csv", default="doc/crossings.csv")
    options = parser.parse_args(argv)
    try:
        run = values.run_name(options.commit, CrossingError)
        paths = sorted(Path(options.root, CONFIGS).glob("*.toml"))
        if not paths:
            raise CrossingError(f"no configuration in {CONFIGS}")
        sections, judged = [], []
        for path in paths:
            relative = path.relative_to(options.root)
            config = read_config(options.root, relative)
            out = Path(options.runs) / config["block"]
            if not options.read_only:
                simulate(options.root, relative, config, out)
            entries = judge(read_values(Path(options.root, out, "spec", "values.csv"), config), config)
            sections.append(section(config, entries))
            judged += entries
        text = render(sections, run, "make crossings")
    except CrossingError as error:
        print(f"crossings: {error}; nothing was written", file=sys.stderr)
        return 2
    Path(options.root, options.out).write_text(text)
    Path(options.root, options.csv).write_text(csv_text(judged))
    missed = misses(judged)
    print(f"crossings: {options.out} and {options.csv}, {len(judged)} figures, "
          + (f"missed at {', '.join(missed)}" if missed else "no row missed"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
