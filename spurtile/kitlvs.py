"""Runs the kit's KLayout LVS deck, for extraction alone or against a CDL netlist."""

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from spurtile import netlist, tech

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
TIME_LIMIT = 600


class DeckError(RuntimeError):
    pass


@dataclass
class Result:
    matched: bool
    extracted: Path
    log: str

    def devices(self):
        return read_devices(self.extracted)


def deck():
    return tech.kit_file(DECK, "LVS deck", DeckError)


def python():
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).is_file():
        raise DeckError("PYTHON_EXE does not name the Python that runs the kit's decks")
    return exe


def run(gds, topcell, folder, netlist=None, options=()):
    """Extract `topcell` of `gds`, and compare with `netlist` when one is given."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    argv = [python(), str(deck()), f"--layout={Path(gds).resolve()}", f"--run_dir={folder}",
            f"--topcell={topcell}", "--run_mode=deep", *options]
    argv.append(f"--netlist={Path(netlist).resolve()}" if netlist else "--net_only")

    # the deck names its outputs after the GDS file up to its first dot
    extracted = folder / f"{Path(gds).name.split('.')[0]}_extracted.cir"
    extracted.unlink(missing_ok=True)
    try:
        done = subprocess.run(argv, capture_output=True, text=True, timeout=TIME_LIMIT, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise DeckError(f"the kit's LVS deck did not finish {topcell} in {TIME_LIMIT} s") from error
    log = done.stdout + done.stderr
    (folder / "deck.out").write_text(log)

    if not extracted.is_file():
        raise DeckError(f"the kit's LVS deck wrote no netlist for {topcell}; see {folder / 'deck.out'}")
    status = re.findall(r"\|\s*Status\s*\|\s*(\w+)", log)
    if not status:
        raise DeckError(f"no status line in the kit's LVS output for {topcell}; see {folder / 'deck.out'}")
    if netlist is None:
        return Result(False, extracted, log)
    outcome = re.findall(r"Comparison mode: (PASS|FAIL)", log)
    if not outcome:
        raise DeckError(f"no comparison outcome in the kit's LVS output for {topcell}; see {folder / 'deck.out'}")
    return Result(outcome[-1] == "PASS", extracted, log)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PASSIVE_NODES = {"r": 3, "c": 2}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise RuntimeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def joined(text):
    """(line number, line) of a SPICE text with every `+` continuation joined to the line it continues."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("+"):
            lines.append((number, line))
        elif lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            raise RuntimeError(f"line {number}: a continuation with no line before it")
    return lines


def parameters(words, where):
    """{name: value} of `key=value` words, names in lower case; a word without a value is an error."""
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        if not value:
            raise RuntimeError(f"{where}: parameter {word!r} has no value")
        try:
            found[key.lower()] = number(value)
        except RuntimeError as error:
            raise RuntimeError(f"{where}: {error}") from error
    return found


def _passive(line):
    """(class, parameters) of an extracted rppd or cap_cmim line, W and L in um."""
    words = line.split()
    nodes = PASSIVE_NODES[words[0][0].lower()]
    if len(words) < nodes + 2 or "=" in "".join(words[1:nodes + 2]):
        raise RuntimeError(f"{words[0]}: a {words[0][0].upper()} line needs {nodes} nodes and a model: {line!r}")
    found = {key.upper(): value for key, value in parameters(words[nodes + 2:], words[0]).items()}
    for key in ("W", "L"):
        if key not in found:
            raise RuntimeError(f"{words[0]}: no {key} on {line!r}")
        found[key] *= 1e6
    return words[nodes + 1].lower(), found


def read_devices(path):
    """(class, parameters) of each device in an extracted netlist; lengths in um.

    Devices are counted once per circuit, not once per placement, which suits flat cells only. The
    deck writes rppd and cap_cmim as R and C lines with a model and no value, which KLayout's own
    reader refuses, so we read those lines here and pass the rest to it."""
    found, rest = [], []
    for _, line in joined(Path(path).read_text()):
        if line[:1].lower() in PASSIVE_NODES:
            found.append(_passive(line))
        else:
            rest.append(line)

    netlist = db.Netlist()
    with tempfile.TemporaryDirectory() as scratch:
        others = Path(scratch, "mos.cir")
        others.write_text("\n".join(rest) + "\n")
        netlist.read(str(others), db.NetlistSpiceReader())
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            parameters = {definition.name: device.parameter(definition.name)
                          for definition in device.device_class().parameter_definitions()}
            found.append((device.device_class().name.lower(), parameters))
    return found


def purged(cdl):
    """A CDL netlist less the devices whose terminals all sit on one net: four for a MOS device, two
    and the body for an rppd segment, two for a cap_cmim plate.

    The kit's deck purges those devices from the layout side (an edge dummy on the rail, a dummy
    segment on the body net, a dummy plate), so a schematic compared with it must leave them out too.
    A dummy between two units, with its diffusions on the shared source and its gate on the rail, is
    kept by the deck, and so is a dummy segment on a net other than its body."""
    terminals = {"m": 4, "r": 3, "c": 2}
    kept = []
    for line in cdl.splitlines():
        words = line.split()
        count = terminals.get(line[:1].lower())
        if count and len(words) > count + 1 and len(set(words[1:count + 1])) == 1:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def match(array, gds, folder):
    """Compare the drawn `gds` of `array` with its netlister CDL, purged as the deck purges."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cdl = folder / f"{array.name}.cdl"
    cdl.write_text(purged(netlist.text(array, "cdl")))
    return run(gds, array.name, folder / "run", cdl)
