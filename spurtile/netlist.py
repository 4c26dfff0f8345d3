"""SPICE from an array description alone, one instance per drawn unit."""

from spurtile.pattern import DUMMY


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def instances(array):
    """(name, drain, gate, source, body, width, fingers) for every unit, dummies included."""
    rows = []
    count = {}
    for row in array.rows():
        position = 0
        while position < len(row):
            finger = row[position]
            if finger.letter == DUMMY:
                # both diffusions as drawn: a dummy between two units shares a net on each side
                drain, source = finger.left, finger.right
                if drain == array.dummy:
                    drain, source = source, drain
                count[DUMMY] = count.get(DUMMY, 0) + 1
                rows.append((f"DUMMY_{count[DUMMY]}", drain, finger.gate, source, array.well,
                             array.width, 1))
                position += 1
                continue
            device = array.devices[finger.letter]
            count[device.name] = count.get(device.name, 0) + 1
            rows.append((f"{device.name}_{count[device.name]}", device.drain, device.gate, device.source,
                         array.well, 2 * array.width, 2))
            position += 2
    return rows


def subcircuit(array, flavour="spice"):
    """The array as a subcircuit. The kit's ngspice models are subcircuits (X lines), while its
    KLayout LVS deck reads MOS devices only from M lines, so "cdl" writes those."""
    if flavour not in ("spice", "cdl"):
        raise ValueError(f"netlist flavour {flavour!r} is neither spice nor cdl")
    lines = [f".subckt {array.name} {' '.join(array.ports)}"]
    for name, drain, gate, source, body, width, fingers in instances(array):
        name = ("X" if flavour == "spice" else "M") + name
        lines.append(f"{name} {drain} {gate} {source} {body} {array.model} "
                     f"w={_um(width)} l={_um(array.length)} ng={fingers}")
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def write(array, path, flavour="spice"):
    text = f"* {array.name}: written by spurtile.netlist from its array description\n" + subcircuit(array, flavour)
    with open(path, "w") as handle:
        handle.write(text)
    return text
