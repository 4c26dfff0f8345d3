"""ngspice runs for sizing: the kit's models at a named corner, one thread, figures read back."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from spurtile import tech

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?|nan|inf|-inf)(?:\s+\w+\s*=.*)?\s*$")
ERROR = re.compile(r"^(error\b|.*\berror:|.*fatal|.*could not find|.*unknown subckt|.*no such vector"
                   r"|.*doAnalyses: |.*simulation\(s\) aborted|.*measure .* failed)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    def header(self):
        return "\n".join([
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerRES.lib res_{self.res}",
            f".lib cornerCAP.lib cap_{self.cap}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ])


def corners(limits):
    """The corners of a specification file, in its order."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = [Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                    entry.get("res", "typ"), entry.get("cap", "typ"))
             for entry in table.get("corner", [])]
    if not found:
        raise SpiceError(f"{limits} names no corner")
    return found


def corner(name, limits):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise SpiceError(f"no corner {name!r} in {limits}")


def spiceinit():
    return tech.kit_file("libs.tech/ngspice/.spiceinit", ".spiceinit", SpiceError)


def run(deck, folder, expect=(), osdi=()):
    """Run `deck` in `folder` and return every `name = number` it printed. `osdi` lists compiled
    Verilog-A models to load beside the kit's.

    A run fails when ngspice exits non-zero, prints an error, or leaves out a name in `expect`."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
        for model in osdi:
            if not Path(model).is_file():
                raise SpiceError(f"the compiled model {model} is missing")
            handle.write(f"osdi '{Path(model).resolve()}'\n")
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder}")
    for line in log.splitlines():
        if ERROR.match(line.strip()):
            raise SpiceError(f"ngspice reported in {folder}: {line.strip()}")

    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} in {folder}")
    return figures


def bench(path, corner, netlist_text, replace=None):
    """A bench deck with the corner's models and the cell's netlist put in after its title line."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SpiceError(f"{path} has no title line")
    body = "\n".join(lines[1:])
    for old, new in (replace or {}).items():
        body = body.replace(old, new)
    return "\n".join([lines[0], corner.header(), netlist_text, body, ""])
