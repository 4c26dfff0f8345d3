"""Write the figure tables of doc/sampler.rst from a signoff run of signoff/sampler.toml.

`python3 doc/sampler_figures.py --run build/signoff/sampler --commit REV` replaces the part of
doc/sampler.rst between its two marker comments."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "sampler"))
import stress_pairs  # noqa: E402

BEGIN = ".. figures: written by doc/sampler_figures.py from a signoff run; do not edit"
END = ".. end of figures"
LIMITS = ROOT / "signoff" / "sampler.limits.toml"
STRESS = re.compile(r"^(stress_\w+) = ([-+0-9.eE]+)\s*$")


class FiguresError(ValueError):
    pass


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise FiguresError(f"{path} is missing; run signoff on signoff/sampler.toml first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise FiguresError(f"{path} does not hold signoff's value columns")
    return rows


def stress_peak(run, corner, netlist):
    """(figure, value, devices) of the largest probed pair in the stress run at one corner."""
    log = Path(run) / "spec" / "stress" / corner / "run.log"
    if not log.is_file():
        raise FiguresError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = STRESS.match(line.strip())
        if match and match.group(1) != "stress_v":
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise FiguresError(f"{log} holds no stress probes")
    name = max(found, key=found.get)
    first, second = name[len("stress_"):].upper().split("_", 1)
    devices = []
    for device, drain, gate, source in stress_pairs.devices(netlist):
        # the unit's instance name without the netlister's X and unit number
        unit = device.split(".")[-1][1:].rsplit("_", 1)[0]
        for tag, pair in (("gate-source", (gate, source)), ("gate-drain", (gate, drain)), ("drain-source", (drain, source))):
            if sorted(pair) == sorted((first, second)) and f"{unit} {tag}" not in devices:
                devices.append(f"{unit} {tag}")
    return f"{first} to {second}", found[name], devices


def tables(rows, run, commit, netlist):
    with open(LIMITS, "rb") as handle:
        specification = tomllib.load(handle)
    corners = [corner["name"] for corner in specification["corner"]]
    lines = [BEGIN, "", f"Figures of ``signoff run signoff/sampler.toml`` at commit {commit}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Netlist"]
    lines += [f"     - {corner}" for corner in corners]
    for spec in specification["spec"]:
        values = {row["where"]: row for row in rows if row["row"] == spec["name"]}
        # the area has one value for the cell, not one a corner, and the datasheet gives it with the layout
        if not set(values) & set(corners):
            continue
        limit = " to ".join(f"{spec[key]:g}" for key in ("min", "max") if key in spec)
        kind = "at least" if "min" in spec and "max" not in spec else "at most" if "max" in spec and "min" not in spec else ""
        stretch = " (stretch)" if spec.get("stretch") else ""
        netlists = sorted({row["netlist"] for row in values.values()})
        lines += [f"   * - {spec['name']}{stretch} ({spec['unit']})", f"     - {kind + ' ' if kind else ''}{limit}",
                  f"     - {', '.join(netlists)}"]
        lines += [f"     - {float(values[corner]['value']):.4g}" if corner in values else "     - " for corner in corners]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Largest pair",
              "     - Voltage (V)", "     - Devices"]
    for corner in corners:
        pair, value, devices = stress_peak(run, corner, netlist)
        lines += [f"   * - {corner}", f"     - {pair}", f"     - {value:.4f}", f"     - {', '.join(devices)}"]
    return lines + ["", END]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "sampler")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "spice" / "sampler.spice")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "sampler.rst")
    args = parser.parse_args(argv)
    try:
        text = args.doc.read_text().splitlines()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise FiguresError(f"{args.doc} must hold one pair of figure markers")
        written = tables(read_values(args.run), args.run, args.commit, args.netlist.read_text())
    except (OSError, FiguresError, stress_pairs.StressError) as error:
        print(f"sampler_figures: {error}", file=sys.stderr)
        return 1
    start, stop = text.index(BEGIN), text.index(END)
    args.doc.write_text("\n".join(text[:start] + written + text[stop + 1:]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
