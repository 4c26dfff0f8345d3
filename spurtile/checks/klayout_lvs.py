"""The kit's KLayout LVS deck on each block's GDS against the netlister's CDL."""

import argparse
import sys
from pathlib import Path

from spurtile import kitlvs


def check(cell, gds, cdl, work):
    """(passed, line) for one cell. The deck's own purges are applied to the schematic first."""
    gds, cdl, work = Path(gds), Path(cdl), Path(work)
    for path in (gds, cdl):
        if not path.is_file():
            return False, f"{cell}: FAIL, no {path}"
    work.mkdir(parents=True, exist_ok=True)
    schematic = work / f"{cell}.cdl"
    schematic.write_text(kitlvs.purged(cdl.read_text()))
    try:
        result = kitlvs.run(gds, cell, work / "run", schematic)
    except kitlvs.DeckError as error:
        return False, f"{cell}: FAIL, {error}"
    if not result.matched:
        return False, f"{cell}: FAIL, the netlists do not match; see {work / 'run'}"
    return True, f"{cell}: match"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Match each block's GDS against its CDL in the kit's KLayout LVS deck.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    options = parser.parse_args(argv)
    passed = True
    for cell in options.cells:
        ok, line = check(cell, options.build / "gds" / f"{cell}.gds", options.build / "cdl" / f"{cell}.cdl",
                         options.build / "klayout_lvs" / cell)
        print(line)
        passed = passed and ok
    print("check-klayout-lvs: " + ("pass" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
