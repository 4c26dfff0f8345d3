"""The letters of a pattern read back from the positions and nets of the extracted devices.

Each extracted device is given the letter of the description whose nets it carries: a MOS finger by its
gate and its two diffusions, a cap_cmim plate by its top and bottom nets, and an rppd segment by the
string of segments it belongs to, from one named net through unnamed joints to the next. Rows are read
from the top down and fingers from left to right. Devices with every terminal on one net are dropped by
the kit's extraction, so they are left out of the pattern's side as well."""

from collections import Counter
from dataclasses import dataclass

from spurtile import passive
from spurtile.passive import PassiveArray
from spurtile.pattern import DUMMY, MosArray

UNKNOWN = "?"


@dataclass(frozen=True)
class Finger:
    """One expected finger, segment or plate of a pattern: its letter and terminal nets."""

    letter: str
    nets: tuple

    @property
    def aside(self):
        return len(set(self.nets)) == 1


def expected_rows(array):
    """The expected fingers of every row, in the netlister's terminal order, dummies included."""
    if isinstance(array, MosArray):
        return [[Finger(finger.letter, (finger.left, finger.gate, finger.right, array.well)) for finger in row]
                for row in array.rows()]
    columns = len(array.pattern[0])
    units = passive.instances(array)
    found = []
    for row_index, row in enumerate(array.pattern):
        fingers = []
        for letter, (_, first, second, body) in zip(row, units[row_index * columns:(row_index + 1) * columns]):
            nets = (first, second) if array.kind == "cap_cmim" else (first, second, body)
            fingers.append(Finger(letter, nets))
        found.append(fingers)
    return found


def _named(net):
    return not net.startswith("$")


def stand_ins(array):
    """The letter that each letter is read as, and a note for every group read as one.

    Letters whose devices carry the same nets cannot be told apart in an extraction, so each is read as
    the first of its group. A MOS device with its gate on the dummy net and diffusions that a dummy could
    have is read as a dummy."""
    if isinstance(array, MosArray):
        shared = {array.dummy} | {device.source for device in array.devices.values()}
    counts = Counter(array.letters()) if isinstance(array, PassiveArray) else None
    keys = {}
    for letter in sorted(array.devices):
        device = array.devices[letter]
        if isinstance(array, MosArray):
            nets = frozenset((device.drain, device.source))
            keys[letter] = DUMMY if device.gate == array.dummy and nets <= shared else (device.gate, nets)
        elif array.kind == "cap_cmim":
            keys[letter] = (device.top, device.bottom)
        else:
            keys[letter] = (frozenset((device.plus, device.minus)), counts[letter])
    first, read_as = {DUMMY: DUMMY}, {DUMMY: DUMMY}
    for letter, key in keys.items():
        read_as[letter] = first.setdefault(key, letter)
    notes = []
    for key, letter in first.items():
        group = [other for other in keys if keys[other] == key]
        if letter == DUMMY and group:
            notes.append(f"{', '.join(group)} read as dummies, whose nets they share")
        elif len(group) > 1:
            notes.append(f"{', '.join(group)} read as {letter}, since they share every net")
    return keys, read_as, notes


def _by_nets(array, keys, read_as):
    """Letter of an extracted MOS finger or cap_cmim plate, from its nets."""
    def letter(device):
        if isinstance(array, MosArray):
            drain, gate, source, _ = device.nets
            key = (gate, frozenset((drain, source)))
        else:
            key = tuple(device.nets[:2])
        found = [other for other, value in keys.items() if value == key]
        if found:
            return read_as[found[0]]
        return DUMMY if isinstance(array, MosArray) and device.nets[1] == array.dummy else UNKNOWN
    return letter


def _resistor_letters(array, devices, keys, read_as):
    """Letters of rppd segments: each string runs between named nets through unnamed joints."""
    strings = {key: read_as[letter] for letter, key in keys.items()}

    at = {}
    for index, device in enumerate(devices):
        for net in device.nets[:2]:
            at.setdefault(net, []).append(index)
    letters = [UNKNOWN] * len(devices)
    seen = set()
    for start, device in enumerate(devices):
        first, second = device.nets[:2]
        if start in seen:
            continue
        if first == second == array.dummy:
            letters[start] = DUMMY
            seen.add(start)
            continue
        if not (_named(first) or _named(second)):
            continue
        chain, net, current = [start], first if _named(first) else second, start
        ends = [net]
        seen.add(start)
        while True:
            nets = devices[current].nets[:2]
            net = nets[1] if nets[0] == net else nets[0]
            if _named(net):
                ends.append(net)
                break
            following = [index for index in at[net] if index != current]
            if len(following) != 1 or following[0] in seen:
                ends = None
                break
            current = following[0]
            chain.append(current)
            seen.add(current)
        letter = strings.get((frozenset(ends), len(chain)), UNKNOWN) if ends else UNKNOWN
        for index in chain:
            letters[index] = letter
    return letters


def rows_of(devices):
    """Extracted devices grouped into rows by their y, from the top down, each row left to right."""
    rows = {}
    for device in devices:
        rows.setdefault(round(device.position[1], 3), []).append(device)
    return [sorted(rows[y], key=lambda device: device.position[0]) for y in sorted(rows, reverse=True)]


def units(letters):
    """A row of finger letters written as the pattern writes it, a letter for each two-finger unit."""
    text, index = "", 0
    while index < len(letters):
        if letters[index] != DUMMY and index + 1 < len(letters) and letters[index + 1] == letters[index]:
            text += letters[index]
            index += 2
        else:
            text += letters[index] if letters[index] in (DUMMY, UNKNOWN) else letters[index].lower()
            index += 1
    return text


def read(array, devices):
    """The rows read back from the extracted `devices` (with positions), the mismatches against the
    pattern (one line for each row that differs) and the notes of letters read as one."""
    visible = [device for device in devices if len(set(device.nets)) > 1]
    keys, read_as, notes = stand_ins(array)
    if isinstance(array, PassiveArray) and array.kind == "rppd":
        found = _resistor_letters(array, visible, keys, read_as)
        letter = {id(device): name for device, name in zip(visible, found)}
    else:
        name = _by_nets(array, keys, read_as)
        letter = {id(device): name(device) for device in visible}

    wanted = [[read_as[finger.letter] for finger in row if not finger.aside] for row in expected_rows(array)]
    wanted = [row for row in wanted if row]
    read_rows = [[letter[id(device)] for device in row] for row in rows_of(visible)]
    mos = isinstance(array, MosArray)
    show = units if mos else "".join
    problems = []
    if len(read_rows) != len(wanted):
        problems.append(f"{len(read_rows)} rows read back where the pattern has {len(wanted)} with devices that "
                        f"the extraction keeps")
    for index, (got, want) in enumerate(zip(read_rows, wanted)):
        if got != want:
            problems.append(f"row {index} reads {show(got)} where the pattern gives {show(want)}")
    return [show(row) for row in read_rows], problems, notes


def aside(array):
    """How many of the pattern's devices have every terminal on one net."""
    return sum(finger.aside for row in expected_rows(array) for finger in row)

