"""Array descriptions and the pattern grammar shared by the netlister and the layout writer."""

from dataclasses import dataclass, field

from spurtile import tech

DUMMY = "D"
RAILS = {"nmos": "VSS", "pmos": "VDD"}


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclass
class MosArray:
    """A matched MOS array: a pattern of two-finger units and single-finger dummies.

    `well` is the body and guard-ring net (VSS for NMOS, VDD for PMOS unless declared), and `dummy`
    the net of every dummy gate and every dummy diffusion that no device shares."""

    name: str
    polarity: str
    width: float
    length: float
    pattern: list
    devices: dict
    well: str = ""
    dummy: str = ""
    kit: str = tech.KIT
    ports: list = field(default_factory=list)

    def __post_init__(self):
        self.pattern = as_rows(self.pattern)
        self.well = self.well or RAILS.get(self.polarity, "")
        self.dummy = self.dummy or RAILS.get(self.polarity, "")
        validate(self)
        if not self.ports:
            self.ports = default_ports(self)

    @property
    def model(self):
        return tech.DEVICES[self.polarity]

    def rows(self):
        return [row_fingers(self, index) for index in range(len(self.pattern))]


def as_rows(pattern):
    """A pattern as a list of row strings; a lone string is one row."""
    return [pattern] if isinstance(pattern, str) else list(pattern)


@dataclass(frozen=True)
class Finger:
    """One gate finger and the diffusions on its left and right."""

    letter: str
    unit: int
    gate: str
    left: str
    right: str


def _fail(array, message, row=None, column=None):
    where = f"pattern {array.pattern!r} of {array.name}"
    if row is not None:
        where += f", row {row}"
    if column is not None:
        where += f", column {column}"
    raise PatternError(f"{where}: {message}")


def validate(array):
    if array.kit != tech.KIT:
        _fail(array, f"kit {array.kit!r} is not on this machine; spurtile draws for {tech.KIT}")
    if array.polarity not in tech.DEVICES:
        _fail(array, f"polarity {array.polarity!r} is neither nmos nor pmos")
    if not array.pattern:
        _fail(array, "no rows")
    if round(array.width, 6) < round(tech.CNT_A + 2 * tech.CNT_C, 6) or round(array.length, 6) < tech.MIN_LENGTH:
        _fail(array, f"finger {array.width} x {array.length} um is below the contacted minimum")
    for name, value in (("width", array.width), ("length", array.length)):
        if abs(round(value / tech.GRID) * tech.GRID - value) > 1e-9:
            _fail(array, f"{name} {value} um is off the {tech.GRID} um grid")
    for letter, device in array.devices.items():
        if len(letter) != 1 or not letter.isalpha() or not letter.isupper() or letter == DUMMY:
            _fail(array, f"device letter {letter!r} must be one capital other than {DUMMY}")
        if not all((device.drain, device.gate, device.source)):
            _fail(array, f"device {letter} ({device.name}) lacks a net")
    length = len(array.pattern[0])
    for row, text in enumerate(array.pattern):
        if not text:
            _fail(array, "empty row", row)
        if len(text) != length:
            _fail(array, f"row has {len(text)} letters where row 0 has {length}", row)
        for column, letter in enumerate(text):
            if letter != DUMMY and letter not in array.devices:
                _fail(array, f"letter {letter!r} has no device or net", row, column)
        if all(letter == DUMMY for letter in text):
            _fail(array, "row holds dummies only", row)
    used = {letter for text in array.pattern for letter in text}
    for letter in array.devices:
        if letter not in used:
            _fail(array, f"device {letter} is not used")
    for row in range(len(array.pattern)):
        row_fingers(array, row)


def row_fingers(array, row):
    """Fingers of one row, left to right, with the nets of their diffusions."""
    text = array.pattern[row]
    slots = []
    for column, letter in enumerate(text):
        slots.extend([(letter, column)] * (1 if letter == DUMMY else 2))

    # diffusion nets: a device fixes its source and drain, a dummy takes what it shares
    diffusions = [None] * (len(slots) + 1)
    index = 0
    for column, letter in enumerate(text):
        if letter == DUMMY:
            index += 1
            continue
        device = array.devices[letter]
        for position, net in ((index, device.source), (index + 1, device.drain), (index + 2, device.source)):
            if diffusions[position] not in (None, net):
                _fail(array, f"device {letter} needs {net!r} on a diffusion that its neighbour puts on "
                      f"{diffusions[position]!r}", row, column)
            diffusions[position] = net
        index += 2
    diffusions = [array.dummy if net is None else net for net in diffusions]

    fingers = []
    for position, (letter, column) in enumerate(slots):
        gate = array.dummy if letter == DUMMY else array.devices[letter].gate
        fingers.append(Finger(letter, column, gate, diffusions[position], diffusions[position + 1]))
    return fingers


def default_ports(array):
    nets = []
    for device in array.devices.values():
        nets += [device.gate, device.drain, device.source]
    # the dummy net has a bus only where a dummy is drawn
    if any(DUMMY in row for row in array.pattern):
        nets.append(array.dummy)
    nets.append(array.well)
    return list(dict.fromkeys(net for net in nets if net))
