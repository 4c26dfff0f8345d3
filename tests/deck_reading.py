"""Reading bench decks in tests: numbers, source lines and breakpoint grids, and grids made wrong on purpose."""

import re

UNITS = {"n": 1e-9, "u": 1e-6, "p": 1e-12, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([npu]?)", text)
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * UNITS[found.group(2)]


def source(deck, name):
    """The joined text of one source line, continuations included."""
    lines, found = deck.splitlines(), []
    for index, line in enumerate(lines):
        if line.split() and line.split()[0].lower() == name.lower():
            found.append(line)
            for extra in lines[index + 1:]:
                if not extra.startswith("+"):
                    break
                found.append(extra[1:])
            break
    if not found:
        raise ValueError(f"the deck has no source {name}")
    return " ".join(found)


def grids(deck):
    """The breakpoint grids of a deck (sources named Vgrid*) as (start, stop, spacing), in seconds."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("vgrid"):
            continue
        values = [number(value) for value in re.search(r"pulse\((.*)\)", line).group(1).split()]
        delay, rise, fall, width, period, count = values[2:8]
        found.append((delay, delay + count * period, max(rise, fall, width, period - rise - fall - width)))
    return found


def covered(windows, start, stop, spacing):
    """Whether one grid spans start to stop with its points at most `spacing` apart."""
    return any(first <= start + 1e-15 and last >= stop - 1e-15 and step <= spacing + 1e-18
               for first, last, step in windows)


def broken_grids(deck, wider):
    """The deck with its first grid dropped, one pulse short, and with each pulse corner `wider` later."""
    first = next(line for line in deck.splitlines() if line.lower().startswith("vgrid"))
    values = re.search(r"pulse\((.*)\)", first).group(1).split()
    shorter = values[:7] + [str(int(values[7]) - 1)]
    # the rise, width and fall each longer by `wider`, and the period by four times that, so that the
    # points lie `wider` further apart
    widened = values[:3] + [f"{(number(value) + wider * (1 if index < 3 else 4)) * 1e12:g}p"
                            for index, value in enumerate(values[3:7])] + values[7:]
    changed = {"drop": deck.replace(first + "\n", ""),
               "short": deck.replace(first, first.replace(" ".join(values), " ".join(shorter))),
               "wide": deck.replace(first, first.replace(" ".join(values), " ".join(widened)))}
    assert all(text != deck for text in changed.values())
    return changed
