"""Resistor and capacitor arrays on the pattern grammar of the MOS arrays.

A letter of a resistor pattern is one rppd segment. The segments of one letter are joined in series
in reading order, row by row, from the device's first net to its second. A letter of a capacitor
pattern is one cap_cmim plate, and the plates of one letter are in parallel. A dummy (`D`) is a
segment or plate with both terminals on the dummy net."""

from dataclasses import dataclass, field

from spurtile import tech
from spurtile.pattern import DUMMY, PatternError, as_rows


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str


@dataclass
class PassiveArray:
    name: str
    kind: str
    width: float
    length: float
    pattern: list
    devices: dict
    body: str = "VSS"
    dummy: str = "VSS"
    kit: str = tech.KIT
    ports: list = field(default_factory=list)

    def __post_init__(self):
        self.pattern = as_rows(self.pattern)
        validate(self)
        if not self.ports:
            nets = []
            for device in self.devices.values():
                nets += list(_terminals(device))
            if DUMMY in self.letters():
                nets.append(self.dummy)
            if self.kind == "rppd":
                nets.append(self.body)
            self.ports = list(dict.fromkeys(nets))

    @property
    def model(self):
        return self.kind

    def letters(self):
        return [letter for row in self.pattern for letter in row]


def _terminals(device):
    return (device.plus, device.minus) if isinstance(device, Resistor) else (device.top, device.bottom)


def _fail(array, message):
    raise PatternError(f"pattern {array.pattern!r} of {array.name}: {message}")


def validate(array):
    if array.kit != tech.KIT:
        _fail(array, f"kit {array.kit!r} is not on this machine; spurtile draws for {tech.KIT}")
    if array.kind not in ("rppd", "cap_cmim"):
        _fail(array, f"kind {array.kind!r} is neither rppd nor cap_cmim")
    kind = Resistor if array.kind == "rppd" else Capacitor
    minimum = tech.RPPD_MIN_WIDTH if array.kind == "rppd" else tech.CMIM_MIN_SIDE
    if min(array.width, array.length) < minimum - 1e-9:
        _fail(array, f"unit {array.width} x {array.length} um is below the {minimum} um minimum")
    if array.kind == "cap_cmim" and array.width * array.length < tech.MIM_F - 1e-9:
        _fail(array, f"plate {array.width} x {array.length} um is below the {tech.MIM_F} um2 of MIM.f")
    for name, value in (("width", array.width), ("length", array.length)):
        if abs(round(value / tech.GRID) * tech.GRID - value) > 1e-9:
            _fail(array, f"{name} {value} um is off the {tech.GRID} um grid")
    if not array.pattern or any(not row for row in array.pattern):
        _fail(array, "empty row")
    if len({len(row) for row in array.pattern}) != 1:
        _fail(array, "rows differ in length")
    for letter, device in array.devices.items():
        if len(letter) != 1 or not letter.isupper() or letter == DUMMY:
            _fail(array, f"device letter {letter!r} must be one capital other than {DUMMY}")
        if not isinstance(device, kind):
            _fail(array, f"device {letter} is not a {kind.__name__.lower()}")
        if not all(_terminals(device)):
            _fail(array, f"device {letter} ({device.name}) lacks a net")
    used = set(array.letters())
    for letter in used - {DUMMY}:
        if letter not in array.devices:
            _fail(array, f"letter {letter!r} has no device")
    for letter in array.devices:
        if letter not in used:
            _fail(array, f"device {letter} is not used")


def instances(array):
    """(name, first net, second net, body) for every unit in reading order, dummies included."""
    rows = []
    count = {}
    total = {letter: array.letters().count(letter) for letter in array.devices}
    for letter in array.letters():
        if letter == DUMMY:
            count[DUMMY] = count.get(DUMMY, 0) + 1
            rows.append((f"DUMMY_{count[DUMMY]}", array.dummy, array.dummy, array.body))
            continue
        device = array.devices[letter]
        index = count.get(letter, 0) + 1
        count[letter] = index
        if isinstance(device, Capacitor):
            rows.append((f"{device.name}_{index}", device.top, device.bottom, array.body))
            continue
        first = device.plus if index == 1 else f"{device.name}_{index - 1}"
        second = device.minus if index == total[letter] else f"{device.name}_{index}"
        rows.append((f"{device.name}_{index}", first, second, array.body))
    return rows


def subcircuit(array, flavour="spice"):
    if flavour not in ("spice", "cdl"):
        raise ValueError(f"netlist flavour {flavour!r} is neither spice nor cdl")
    size = f"w={_um(array.width)} l={_um(array.length)}"
    lines = [f".subckt {array.name} {' '.join(array.ports)}"]
    for name, first, second, body in instances(array):
        if array.kind == "rppd":
            prefix = "X" if flavour == "spice" else "R"
            lines.append(f"{prefix}{name} {first} {second} {body} rppd {size} b=0")
        else:
            prefix = "X" if flavour == "spice" else "C"
            lines.append(f"{prefix}{name} {first} {second} cap_cmim {size}")
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"
