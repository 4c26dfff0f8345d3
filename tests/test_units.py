# spurtile's units against the kit's own PCells, both extracted by the kit's LVS deck.

import json
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from spurtile import build, kitlvs, layout, tech
from spurtile.layout import nm
from spurtile.passive import Capacitor, PassiveArray, Resistor
from spurtile.pattern import Device, MosArray

KIT_SCRIPT = Path(__file__).with_name("kit_pcell.py")
SPACING = nm(10.0)
TIME_LIMIT = 300

# finger width and length in um, or a resistor segment's and a MIM plate's width and length
SIZES = {
    "nmos": [(1.0, 0.13), (2.0, 1.0), (5.0, 8.0)],
    "pmos": [(1.0, 0.13), (2.0, 1.0), (5.0, 1.0)],
    "rppd": [(0.5, 0.5), (1.0, 4.0), (2.0, 12.5)],
    "cap_cmim": [(1.14, 1.145), (8.0, 8.0), (20.0, 6.5)],
}
KIT_NAMES = {"rppd": "rppd", "cap_cmim": "cmim"}

CLEAN_NETLIST = """\
* Extracted by KLayout with SG13G2 LVS runset on : 01/01/2026 00:00

.SUBCKT unit S D G VSS
M$1 S G D VSS sg13_lv_nmos L=0.13u W=2u AS=0.53p AD=0.53p PS=4.06u PD=4.06u
+ rfmode=0
.ENDS unit
"""


# comparison

def census(devices):
    return Counter((name, round(parameters["W"], 3), round(parameters["L"], 3)) for name, parameters in devices)


def compare(drawn, reference, names=("spurtile", "kit")):
    """Every (class, W, L) whose count differs between two device lists; empty when they agree."""
    ours, theirs = census(drawn), census(reference)
    differences = []
    for key in sorted(set(ours) | set(theirs)):
        if ours[key] != theirs[key]:
            name, width, length = key
            differences.append(f"{name} W={width:g} L={length:g}: "
                               f"{names[0]} {ours[key]}, {names[1]} {theirs[key]}")
    return differences


def expected(kind, sizes):
    if kind in KIT_NAMES:
        return [(kind, {"W": width, "L": length}) for width, length in sizes]
    return [(tech.DEVICES[kind], {"W": 2 * width, "L": length}) for width, length in sizes]


def unit(kind, index, width, length):
    name = f"unit_{kind}_{index}"
    if kind == "rppd":
        return PassiveArray(name=name, kind=kind, width=width, length=length, pattern=["R"],
                            devices={"R": Resistor("R1", plus="A", minus="B")})
    if kind == "cap_cmim":
        return PassiveArray(name=name, kind=kind, width=width, length=length, pattern=["C"],
                            devices={"C": Capacitor("C1", top="A", bottom="B")})
    return MosArray(name=name, polarity=kind, width=width, length=length, pattern=["A"],
                    devices={"A": Device("M1", drain="D", gate="G", source="S")})


# layouts

def draw_units(polarity, sizes, folder):
    """spurtile's units in one top cell, side by side; returns the GDS path and top cell name."""
    top_name = f"units_{polarity}"
    drawing = layout.new_layout()
    top = drawing.create_cell(top_name)
    x = 0
    for index, (width, length) in enumerate(sizes):
        cell = build.draw(drawing, unit(polarity, index, width, length)).cell
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x - box.left, -box.bottom))))
        x += box.width() + SPACING

    gds = folder / f"{top_name}.gds"
    layout.write_gds(drawing, top, str(gds))
    return gds, top_name


def draw_kit(polarity, sizes, folder):
    """The kit's PCells of the same sizes, drawn by klayout with the kit's library loaded."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's PCells cannot be loaded")
    program = shutil.which("klayout")
    if program is None:
        pytest.fail("klayout is not on PATH, so the kit's PCells cannot be drawn")

    top_name = f"kit_{polarity}"
    gds = folder / f"{top_name}.gds"
    if polarity in KIT_NAMES:
        cases = [(KIT_NAMES[polarity], {"w": f"{width:g}u", "l": f"{length:g}u"} | ({"b": 0} if polarity == "rppd" else {}))
                 for width, length in sizes]
    else:
        cases = [(polarity, {"w": f"{2 * width:g}u", "l": f"{length:g}u", "ng": "2"}) for width, length in sizes]
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(root, "ihp-sg13g2/libs.tech/klayout")),
                       KIT_TOP=top_name, KIT_GDS=str(gds), KIT_CASES=json.dumps(cases))
    done = subprocess.run([program, "-zz", "-r", str(KIT_SCRIPT)], env=environment, cwd=folder,
                          capture_output=True, text=True, timeout=TIME_LIMIT)
    if done.returncode != 0 or not gds.is_file():
        pytest.fail(f"klayout could not draw the kit's {polarity} PCells:\n{done.stdout}{done.stderr}")
    return gds, top_name


def extract(gds, top_name, folder):
    return kitlvs.run(gds, top_name, folder / f"lvs_{top_name}").devices()


# unit against PCell

@pytest.mark.parametrize("polarity", sorted(SIZES))
def test_unit_matches_kit_pcell(polarity, tmp_path):
    sizes = SIZES[polarity]
    drawn = extract(*draw_units(polarity, sizes, tmp_path), tmp_path)
    kit = extract(*draw_kit(polarity, sizes, tmp_path), tmp_path)

    assert compare(drawn, expected(polarity, sizes), ("spurtile", "expected")) == []
    assert compare(drawn, kit) == []


def test_compare_sees_length_difference(tmp_path):
    drawn = extract(*draw_units("nmos", [(2.0, 1.0)], tmp_path), tmp_path)
    kit = extract(*draw_kit("nmos", [(2.0, 2.0)], tmp_path), tmp_path)

    assert compare(drawn, kit) == ["sg13_lv_nmos W=4 L=1: spurtile 1, kit 0",
                                   "sg13_lv_nmos W=4 L=2: spurtile 0, kit 1"]


# garbled netlists

def test_clean_netlist_reads(tmp_path):
    path = tmp_path / "unit_extracted.cir"
    path.write_text(CLEAN_NETLIST)

    assert compare(kitlvs.read_devices(path), expected("nmos", [(1.0, 0.13)]), ("read", "expected")) == []


def test_device_line_without_nodes_raises(tmp_path):
    path = tmp_path / "unit_extracted.cir"
    path.write_text(CLEAN_NETLIST.replace("M$1 S G D VSS sg13_lv_nmos", "M$1 S G"))

    with pytest.raises(RuntimeError, match="four nodes"):
        kitlvs.read_devices(path)


def test_width_without_unit_fails_compare(tmp_path):
    # The reader takes a bare number as metres, so W=2 comes back as 2e6 um rather than an error.
    path = tmp_path / "unit_extracted.cir"
    path.write_text(CLEAN_NETLIST.replace("W=2u", "W=2"))

    assert compare(kitlvs.read_devices(path), expected("nmos", [(1.0, 0.13)]), ("read", "expected")) == [
        "sg13_lv_nmos W=2 L=0.13: read 0, expected 1",
        "sg13_lv_nmos W=2e+06 L=0.13: read 1, expected 0"]
