"""Capacitance that extraction puts on the sampler's boosted node, against the sizing's allowance.

The boosted node is GATE and TOP, joined through MBT in track. A capacitor between the two is inside
the node and takes no charge from the boost. Every other capacitor on either net counts, and is told
apart by the far net: those that sit near VIN in track (BOTTOM, VHOLD, VIN, PASS) take less charge
than those on a rail or a clock."""

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BOOSTED = ("GATE", "TOP")
FOLLOWING = ("BOTTOM", "VHOLD", "VIN", "PASS")
SIZING = Path(__file__).with_name("sizing.toml")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class ParasiticError(ValueError):
    pass


@dataclass
class Boosted:
    """Femtofarads from the boosted node to each far net."""

    far: dict = field(default_factory=dict)

    @property
    def total(self):
        return sum(self.far.values())

    @property
    def following(self):
        return sum(value for net, value in self.far.items() if net in FOLLOWING)

    @property
    def fixed(self):
        return self.total - self.following


def value(text):
    """A SPICE number in farads, such as 2.9e-15 or 2.9f."""
    word = text.lower()
    for suffix, scale in UNITS.items():
        if word.endswith(suffix) and not word.endswith("meg"):
            try:
                return float(word[:-1]) * scale
            except ValueError:
                break
    try:
        return float(word)
    except ValueError as error:
        raise ParasiticError(f"{text!r} is not a capacitance") from error


def read(text):
    """The boosted node's capacitors in a flat extracted netlist."""
    found = Boosted()
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ParasiticError(f"line {number}: a capacitor needs two nets and a value: {line.strip()!r}")
        first, second = words[1].upper(), words[2].upper()
        seen.update((first, second))
        if (first in BOOSTED) == (second in BOOSTED):
            continue
        far = second if first in BOOSTED else first
        found.far[far] = found.far.get(far, 0.0) + value(words[3]) * 1e15
    missing = [net for net in BOOSTED if net not in seen]
    if missing:
        raise ParasiticError(f"the netlist holds no capacitor on {', '.join(missing)}, so it is not the sampler's "
                             f"extraction with its inner nets labelled")
    return found


def allowance(path=SIZING):
    with open(path, "rb") as handle:
        node = tomllib.load(handle)["boost_node"]
    return node["allowance_ff"], node["well_junction_ff"], node["wiring_ff"]


def report(boosted, limits):
    allowed, well, wiring = limits
    lines = [f"{net}: {femto:.2f} fF" for net, femto in sorted(boosted.far.items(), key=lambda item: -item[1])]
    lines += [f"boosted node: {boosted.total:.1f} fF, {boosted.fixed:.1f} fF of it to rails and clocks and "
              f"{boosted.following:.1f} fF to nets near VIN",
              f"sizing: {allowed:.1f} fF to 250 ohm, of which {well:.1f} fF for the well junction, which extraction "
              f"leaves out, and {wiring:.1f} fF for wiring"]
    within = boosted.total <= wiring
    lines.append(f"extracted {boosted.total:.1f} fF against {wiring:.1f} fF of wiring allowance: "
                 + ("within" if within else f"over by {boosted.total - wiring:.1f} fF"))
    return within, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="the sampler's extracted netlist, such as "
                        "build/signoff/sampler/netlists/sampler.spice")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    options = parser.parse_args(argv)
    try:
        boosted = read(options.netlist.read_text())
    except (OSError, ParasiticError) as error:
        print(f"parasitics: FAIL, {error}")
        return 1
    within, lines = report(boosted, allowance(options.sizing))
    print("\n".join(lines))
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
