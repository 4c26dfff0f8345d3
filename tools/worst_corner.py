"""The corner at which a spec row of a signoff run came out worst, read from its report."""

import argparse
import json
import re
import sys
from pathlib import Path

PLACE = re.compile(r"\) at ([a-z][a-z0-9_]*)\b")


class ReportError(ValueError):
    pass


def worst_corner(path, row):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    items = [item for item in report.get("checks", {}).get("spec", {}).get("items", []) if item.get("name") == row]
    if len(items) != 1:
        raise ReportError(f"{path} has {len(items)} spec items named {row}, expected one")
    match = PLACE.search(items[0].get("text", ""))
    if not match:
        raise ReportError(f"{path}: the {row} item names no corner: {items[0].get('text')!r}")
    return match[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path)
    parser.add_argument("row")
    args = parser.parse_args(argv)
    try:
        print(worst_corner(args.report, args.row))
    except ReportError as error:
        print(f"worst_corner: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
