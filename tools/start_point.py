"""Run the loop testbench on the op-amp with the course notes' start point, Cc = (gm1/gm6) CL and
Rc = 1/gm6, drawn as one cap_cmim plate and one rppd segment of those values at tt."""

import argparse
import copy
import math
import sys
from pathlib import Path

from blocks.opamp import cells
from blocks.opamp import sizing as opamp
from spurtile import netlist, tech
from spurtile.sizing import spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")


def grid(value):
    return round(round(value / tech.GRID) * tech.GRID, 3)


def start_sizing(sizing, typical):
    start = sizing["start"]
    changed = copy.deepcopy(sizing)
    width = changed["rc"]["width"]
    sheet, ends = typical["rppd"]["sheet_ohm"], typical["rppd"]["ends_ohm_um"]
    changed["rc"].update(segments=1, length=grid((start["rc_ohm"] - ends / width) * width / sheet))
    side = math.sqrt(start["cc_pf"] * 1e-12 / (typical["cap_cmim"]["ff_per_um2"] * 1e-15))
    changed["cc"].update(plates=1, side=grid(side))
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default="build/start_point")
    args = parser.parse_args(argv)
    sizing = cells.read_sizing()
    devices = opamp.table()
    changed = start_sizing(sizing, devices["tt"])
    resistors, capacitors = opamp.passives(cells.opamp(changed), devices["tt"])
    resistance, capacitance = resistors[0][2], capacitors[0][2]
    print(f"start point: Rc {changed['rc']['length']} um long ({resistance:.0f} ohm), "
          f"Cc {changed['cc']['side']} um square ({capacitance * 1e12:.3f} pF) at tt")
    text = netlist.text(cells.opamp(changed))
    for name in CORNERS:
        deck = spice.bench(ROOT / "benches" / "opamp" / "loop.sp", spice.corner(name, opamp.LIMITS), text)
        figures = spice.run(deck, Path(args.work) / name, expect=["dc_gain_db", "ugb_mhz", "pm_deg"])
        print(f"{name}: dc_gain_db = {figures['dc_gain_db']:.2f}, ugb_mhz = {figures['ugb_mhz']:.2f}, "
              f"pm_deg = {figures['pm_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
