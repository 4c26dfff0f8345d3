from pathlib import Path

import klayout.db as db
import pytest

from blocks.opamp import cells
from spurtile import build, kitlvs, layout, mosarray, netlist, tech
from spurtile.pattern import Device, MosArray

regression = build.load(str(Path(__file__).parent / "cases" / "arrays.py"))


def compare(array, folder):
    drawing = layout.new_layout()
    drawn = build.draw(drawing, array)
    gds = folder / f"{array.name}.gds"
    layout.write_gds(drawing, drawn.cell, str(gds))
    return kitlvs.match(array, gds, folder)


def nets(path):
    extracted = db.Netlist()
    extracted.read(str(path), db.NetlistSpiceReader())
    circuit = next(extracted.each_circuit())
    return {net.name for net in circuit.each_net()}


@pytest.mark.parametrize("name", sorted(cells.ARRAYS))
def test_opamp_cells_match_in_kit_deck(name, tmp_path):
    assert compare(cells.ARRAYS[name](), tmp_path).matched


@pytest.mark.parametrize("name", sorted(regression.ARRAYS))
def test_regression_cells_match_in_kit_deck(name, tmp_path):
    assert compare(regression.ARRAYS[name](), tmp_path).matched


def test_deck_keeps_a_dummy_between_units(tmp_path):
    # its diffusions sit on the shared source and its gate on the rail, so the deck does not purge it
    result = compare(regression.dummy_between_nmos(), tmp_path)
    assert result.matched
    extracted = db.Netlist()
    extracted.read(str(result.extracted), db.NetlistSpiceReader())
    circuit = next(extracted.each_circuit())
    terminals = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(name).name for name in ("S", "G", "D")]
        terminals.append(tuple(nets))
    assert ("S", "VSS", "S") in terminals


def test_purged_drops_only_devices_on_one_net():
    cdl = ("MD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n"
           "MD2 S VSS S VSS sg13_lv_nmos w=1u l=1u ng=1\n"
           "MD3 S VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n")
    kept = kitlvs.purged(cdl).split()
    assert "MD1" not in kept and "MD2" in kept and "MD3" in kept


def boost(dummy=""):
    return MosArray(name="boost", polarity="pmos", width=2.0, length=0.5, pattern=["DAAD"],
                    devices={"A": Device("MB", drain="GATE", gate="CLKB", source="TOP")},
                    well="TOP", dummy=dummy, ports=["GATE", "CLKB", "TOP"] + ([] if dummy else ["VDD"]))


def test_declared_dummy_net(tmp_path):
    array = boost("TOP")
    dummies = [line.split() for line in netlist.subcircuit(array).splitlines() if line.startswith("XDUMMY")]
    assert len(dummies) == 2
    assert all(line[1:5] == ["TOP"] * 4 for line in dummies)
    assert "VDD" not in netlist.subcircuit(array)

    result = compare(array, tmp_path)
    assert result.matched
    assert nets(result.extracted) == {"GATE", "CLKB", "TOP"}


def test_default_dummy_net_reaches_the_layout(tmp_path):
    # with the rail left at VDD the dummies conduct from the well net, and the extraction shows it
    result = compare(boost(), tmp_path)
    assert result.matched
    assert "VDD" in nets(result.extracted)
    assert any(device[1]["W"] == pytest.approx(4.0) for device in result.devices())


def test_straps_have_equal_lengths():
    drawing = layout.new_layout()
    drawn = mosarray.draw(drawing, cells.pair())
    metal = drawn.canvas.region(tech.METAL1)
    ring = db.Region([polygon for polygon in metal.each() if polygon.holes()])
    heights = {polygon.bbox().height() for polygon in (metal - ring).each()}
    # diffusion stripes of both rows, then gate stubs with their pads
    assert len(heights) == 2


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitlvs.DeckError):
        compare(boost("TOP"), tmp_path)


def test_garbled_extraction_fails(tmp_path):
    path = tmp_path / "broken.cir"
    path.write_text(".SUBCKT broken A B\nM$1 A B sg13_lv_nmos L=1u W=\n")
    with pytest.raises(RuntimeError):
        kitlvs.read_devices(path)


def test_gds_named_apart_from_its_cell(tmp_path):
    drawing = layout.new_layout()
    drawn = mosarray.draw(drawing, boost("TOP"))
    gds = tmp_path / "sampler.boost.gds"
    layout.write_gds(drawing, drawn.cell, str(gds))
    result = kitlvs.run(gds, "boost", tmp_path / "run")
    assert result.extracted.name == "sampler_extracted.cir"
    assert {device[0] for device in result.devices()} == {"sg13_lv_pmos"}


def test_purged_drops_passives_only_with_every_terminal_on_one_net():
    cdl = ("RD1 VSS VSS VSS rppd w=1u l=4u b=0\n"
           "RD2 GUARD GUARD VSS rppd w=1u l=4u b=0\n"
           "CD1 VSS VSS cap_cmim w=8u l=8u\n"
           "CD2 T VSS cap_cmim w=8u l=8u\n")
    kept = kitlvs.purged(cdl).split()
    assert "RD1" not in kept and "CD1" not in kept and "RD2" in kept and "CD2" in kept
