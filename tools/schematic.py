"""SPICE netlists of the project's xschem testbenches, made with the kit's xschemrc."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from spurtile import tech

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "blocks"


class SchematicError(RuntimeError):
    pass


def xschemrc():
    return tech.kit_file("libs.tech/xschem/xschemrc", "xschemrc", SchematicError)


def netlist(schematic, folder, library=LIBRARY):
    """Netlist `schematic` into `folder` and return the text. The project's blocks are a symbol
    library beside the kit's, so a testbench places opamp/opamp.sym."""
    if not shutil.which("xschem"):
        raise SchematicError("xschem is not on PATH")
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError(f"the schematic {schematic} is missing")
    folder = Path(folder).resolve()
    output = folder / (schematic.stem + ".spice")
    if output.exists():
        output.unlink()

    # xschem exits 1 without a netlist where HOME has no .xschem folder, so each run gets its own HOME
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK=tech.KIT, XSCHEM_USER_LIBRARY_PATH=str(library))
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
                           "--tcl", "set undo_type memory", "-o", str(folder),
                           "--netlist_filename", output.name, str(schematic)],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise SchematicError(f"xschem exited with {done.returncode} on {schematic}: {done.stderr.strip()[-300:]}")
    if not output.is_file():
        raise SchematicError(f"xschem wrote no netlist for {schematic}")
    text = output.read_text()

    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise SchematicError(f"{schematic}: a symbol was not found ({missing[0].strip('* ')})")
    elements = [line for line in text.splitlines() if line.strip() and line[0] not in "*.+"]
    if not elements:
        raise SchematicError(f"{schematic} netlisted to no element, so it was not read")
    return text


def symbol_pins(text):
    """The pin names in the order of a symbol's SPICE format, the names of its pin boxes, and the
    cell that it netlists as."""
    found = re.search(r'format="@name ((?:@@\w+ )+)(\w+)"', text)
    order = re.findall(r"@@(\w+)", found.group(1)) if found else []
    boxes = re.findall(r"^B 5 [-0-9. ]+\{name=(\w+) dir=\w+\}", text, re.MULTILINE)
    return order, boxes, found.group(2) if found else None
