"""Fits the ACM model to the kit's lv MOS devices, and measures rppd and cap_cmim, at every corner.

Run `python3 -m spurtile.sizing.characterise --limits LIMITS --out FILE`, where LIMITS is the
specification whose corners are wanted. The committed table beside this module is its output."""

import argparse
import sys
from pathlib import Path

import numpy as np

from spurtile.sizing import acm, spice

TABLE = Path(__file__).with_name("devices.toml")
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH = 10.0
FINGERS = 2
VDS = 0.4
STEP = 0.005
RESISTOR_WIDTH = 1.0
RESISTOR_LENGTHS = (5.0, 20.0)
CAPACITOR_SIDE = 10.0


class FitError(RuntimeError):
    pass


def mos_deck(corner):
    """Every length of both polarities on one gate sweep. PMOS devices are drawn from VSS downwards."""
    lines = [f"* ACM characterisation at {corner.name}", corner.header(), "Vgs g 0 0", "Egp gp 0 g 0 -1",
             f"Vdn dn 0 {VDS}", f"Vdp dp 0 {-VDS}"]
    vectors = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"Vn{index} dn dn{index} 0")
        lines.append(f"XN{index} dn{index} g 0 0 sg13_lv_nmos w={WIDTH}u l={length}u ng={FINGERS}")
        lines.append(f"Vp{index} dp{index} dp 0")
        lines.append(f"XP{index} dp{index} gp 0 0 sg13_lv_pmos w={WIDTH}u l={length}u ng={FINGERS}")
        vectors += [f"i(vn{index})", f"i(vp{index})"]
    lines += [".control", "set wr_singlescale", f"dc Vgs 0 1.2 {STEP}",
              f"wrdata mos.dat {' '.join(vectors)}", "echo done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def passive_deck(corner):
    lines = [f"* rppd and cap_cmim at {corner.name}", corner.header(), "Vr r 0 0.1"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"Vr{index} r r{index} 0")
        lines.append(f"XR{index} r{index} 0 0 rppd w={RESISTOR_WIDTH}u l={length}u b=0")
    side = CAPACITOR_SIDE
    lines += ["Vc c 0 dc 0.6 ac 1", f"XC c 0 cap_cmim w={side}u l={side}u",
              ".control", "op"]
    for index in range(len(RESISTOR_LENGTHS)):
        lines.append(f"let r{index} = 0.1 / i(vr{index})")
        lines.append(f'echo "r{index} = $&r{index}"')
    lines += ["ac lin 1 1meg 1meg", "let c = imag(-i(vc)) / (2 * pi * 1e6)",
              'echo "c = $&c"', ".endc", ".end", ""]
    return "\n".join(lines)


def fit(vgs, current, temp):
    """Slope factor and specific current from gm/ID against ID in saturation.

    n comes from the weak-inversion peak of gm/ID. Each moderate-inversion point then gives an
    inversion level through gm/ID = (gm/ID)max * 2 / (1 + sqrt(1 + i)), and IS = ID / i; the median
    of those is taken."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.size < 20 or vgs.shape != current.shape:
        raise FitError("too few sweep points to fit")
    useful = current > 1e-12
    if useful.sum() < 20:
        raise FitError("the device carries no current over the sweep")
    vgs, current = vgs[useful], current[useful]
    ratio = np.gradient(np.log(current), vgs)
    peak = float(ratio.max())
    thermal = acm.thermal_voltage(temp)
    slope = 1.0 / (peak * thermal)
    if not 1.0 < slope < 3.0:
        raise FitError(f"slope factor {slope:.3f} is out of reason")

    relative = ratio / peak
    moderate = (relative > 0.3) & (relative < 0.8) & (np.arange(vgs.size) > int(np.argmax(ratio)))
    if moderate.sum() < 5:
        raise FitError("the sweep does not reach moderate inversion")
    level = (2.0 / relative[moderate] - 1.0) ** 2 - 1.0
    specific = float(np.median(current[moderate] / level))
    return slope, specific


def characterise(corner, folder):
    folder = Path(folder)
    spice.run(mos_deck(corner), folder / "mos", expect=["done"])
    data = np.loadtxt(folder / "mos" / "mos.dat")
    if data.ndim != 2 or data.shape[1] != 1 + 2 * len(LENGTHS):
        raise FitError(f"unexpected columns in {folder / 'mos' / 'mos.dat'}")
    vgs = data[:, 0]
    table = {"nmos": {}, "pmos": {}}
    for index, length in enumerate(LENGTHS):
        squares = WIDTH / length
        for column, polarity in ((1 + 2 * index, "nmos"), (2 + 2 * index, "pmos")):
            slope, specific = fit(vgs, data[:, column], corner.temp)
            table[polarity][f"{length:g}"] = {"n": round(slope, 4),
                                               "isq_na": round(specific / squares * 1e9, 3)}

    figures = spice.run(passive_deck(corner), folder / "passive", expect=["r0", "r1", "c"])
    short, long = RESISTOR_LENGTHS
    sheet = (figures["r1"] - figures["r0"]) / ((long - short) / RESISTOR_WIDTH)
    ends = figures["r0"] - sheet * short / RESISTOR_WIDTH
    table["rppd"] = {"sheet_ohm": round(sheet, 2), "ends_ohm_um": round(ends * RESISTOR_WIDTH, 2)}
    table["cap_cmim"] = {"ff_per_um2": round(figures["c"] / CAPACITOR_SIDE ** 2 * 1e15, 5)}
    return table


def write(tables, path):
    lines = ["# ACM fit of the kit's lv MOS devices, rppd and cap_cmim per corner.",
             "# Generated by spurtile.sizing.characterise; do not edit.",
             f"# MOS: W = {WIDTH:g} um in {FINGERS} fingers, |VDS| = {VDS:g} V, bulk on source.", ""]
    for name, table in tables.items():
        for polarity in ("nmos", "pmos"):
            for length, entry in table[polarity].items():
                lines.append(f'[{name}.{polarity}."{length}"]')
                lines.append(f"n = {entry['n']}")
                lines.append(f"isq_na = {entry['isq_na']}")
                lines.append("")
        lines.append(f"[{name}.rppd]")
        lines += [f"{key} = {value}" for key, value in table["rppd"].items()]
        lines.append("")
        lines.append(f"[{name}.cap_cmim]")
        lines += [f"{key} = {value}" for key, value in table["cap_cmim"].items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", type=Path, required=True, help="specification that names the corners")
    parser.add_argument("--out", default="build/sizing/devices.toml")
    parser.add_argument("--work", default="build/sizing/characterise")
    args = parser.parse_args(argv)
    tables = {}
    for corner in spice.corners(args.limits):
        tables[corner.name] = characterise(corner, Path(args.work) / corner.name)
        print(f"{corner.name}: done", file=sys.stderr)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write(tables, args.out)


if __name__ == "__main__":
    main()
