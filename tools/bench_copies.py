"""Copies of the op-amp's benches with another op-amp cell in place of opamp, for that cell's signoff."""

import argparse
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"^(X\S+(?:\s+\S+)+\s+)opamp(\s*)$", re.IGNORECASE)


def copy(deck, cell):
    """The deck's text with every op-amp instance on `cell`; a deck with none is refused."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{deck} has no title line")
    changed = 0
    for index, line in enumerate(lines):
        match = INSTANCE.match(line)
        if match:
            lines[index] = f"{match.group(1)}{cell}{match.group(2)}"
            changed += 1
    if not changed:
        raise ValueError(f"{deck} instantiates no opamp")
    lines[0] += f" ({cell} in place of opamp)"
    lines.insert(1, f"* written by tools/bench_copies.py from {deck}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        texts = {deck.name: copy(deck, args.cell) for deck in args.decks}
    except (OSError, ValueError) as error:
        print(f"bench_copies: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (args.out / name).write_text(text)
    print(f"bench_copies: {len(texts)} decks with {args.cell} in {args.out}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
