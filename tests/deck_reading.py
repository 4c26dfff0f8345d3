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


def stimulus(deck):
    """The input's corners and the clock's track phases, in seconds."""
    text = source(deck, "Vin")
    inside = re.search(r"pwl\((.*)\)", text).group(1).split()
    points = [(number(inside[index]), number(inside[index + 1])) for index in range(0, len(inside), 2)]
    clock = re.search(r"pulse\((.*)\)", source(deck, "Vclk")).group(1).split()
    delay, rise, fall, width, period = (number(value) for value in (clock[2], clock[3], clock[4], clock[5], clock[6]))
    return points, (delay, rise, fall, width, period)


def jumps(points, clock):
    """Every input change as (kind, start, from, to, edge), where kind tells the phase it falls in."""
    delay, rise, fall, width, period = clock
    found = []
    for (start, before), (end, after) in zip(points, points[1:]):
        if before == after:
            continue
        phase = (start - delay) % period
        kind = "track" if rise <= phase and phase + (end - start) <= rise + width else "hold"
        found.append((kind, start, before, after, end - start))
    return found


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


def broken_grids(deck, wider, name=None):
    """The deck with one grid (the source `name`, or else the first) dropped, one pulse short, and with
    each pulse corner `wider` later."""
    first = next(line for line in deck.splitlines() if line.split() and line.lower().startswith("vgrid")
                 and (name is None or line.split()[0] == name))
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
