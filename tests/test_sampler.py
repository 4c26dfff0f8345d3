"""The sampler's description, its netlist and its sizing."""

import tomllib

import numpy as np
import pytest

from blocks.sampler import cells, sizing
from spurtile import build, netlist
from spurtile.sizing import spice

from conftest import ROOT

# every device of the circuit with its drain, gate, source and body
CIRCUIT = {
    "MS": ("VIN", "GATE", "VHOLD", "VSS"),
    "MSD": ("VHOLD", "CLKBDD", "VHOLD", "VSS"),
    "MBT": ("GATE", "PGATE", "TOP", "TOP"),
    "MBP": ("PGATE", "GATE", "TOP", "TOP"),
    "MBC": ("VDD", "GATE", "TOP", "TOP"),
    "MCAS": ("GATE", "VDD", "CASC", "VSS"),
    "MOFF": ("BOTTOM", "CLKB", "CASC", "VSS"),
    "MKICK": ("PGATE", "CLK", "BOTTOM", "VSS"),
    "MFOLLOW": ("PGATE", "GATE", "BOTTOM", "VSS"),
    "MPASSN": ("VIN", "EN", "PASS", "VSS"),
    "MPASSP": ("VIN", "ENB", "PASS", "VDD"),
    "MWIDE": ("VSS", "CLKBD", "BOTTOM", "VSS"),
    "MIN": ("VIN", "GATE", "BOTTOM", "VSS"),
    "MNARROW": ("VSS", "CLKB", "BOTTOM", "VSS"),
    "MLIFT": ("CASC", "CLKB", "VDD", "VDD"),
    "MINVN": ("CLKB", "CLK", "VSS", "VSS"),
    "MINVP": ("CLKB", "CLK", "VDD", "VDD"),
    "MSLOW1N": ("SLOW1", "CLKB", "VSS", "VSS"),
    "MSLOW1P": ("SLOW1", "CLKB", "VDD", "VDD"),
    "MDLY1N": ("CLKBD", "SLOW1", "VSS", "VSS"),
    "MDLY1P": ("CLKBD", "SLOW1", "VDD", "VDD"),
    "MSLOW2N": ("SLOW2", "CLKBD", "VSS", "VSS"),
    "MSLOW2P": ("SLOW2", "CLKBD", "VDD", "VDD"),
    "MDLY2N": ("CLKBDD", "SLOW2", "VSS", "VSS"),
    "MDLY2P": ("CLKBDD", "SLOW2", "VDD", "VDD"),
    "MNOR1N": ("EN", "CLKB", "VSS", "VSS"),
    "MNOR2N": ("EN", "CLKBD", "VSS", "VSS"),
    "MNOR1P": ("NORM", "CLKB", "VDD", "VDD"),
    "MNOR2P": ("EN", "CLKBD", "NORM", "VDD"),
    "MENBN": ("ENB", "EN", "VSS", "VSS"),
    "MENBP": ("ENB", "EN", "VDD", "VDD"),
}
CAPACITORS = {"CB": ("TOP", "BOTTOM"), "CH": ("VHOLD", "VSS"), "CD1": ("SLOW1", "VSS"), "CD2": ("SLOW2", "VSS"),
              "CBOT": ("BOTTOM", "VSS")}
RESISTORS = {"RPASS": ("PASS", "BOTTOM")}


def placed():
    """(instance, array, unit name, nets) of every drawn MOS unit, on block nets."""
    found = []
    for instance in cells.sampler().instances:
        if hasattr(instance.cell, "polarity"):
            for name, *nets, _, _ in netlist.instances(instance.cell):
                found.append((instance.name, instance.cell, name, tuple(instance.nets[net] for net in nets)))
    return found


def test_netlist_holds_every_device_with_its_nets():
    devices = {}
    for _, _, name, nets in placed():
        if not name.startswith("DUMMY"):
            devices.setdefault(name.rsplit("_", 1)[0], set()).add(nets)
    assert set(devices) == set(CIRCUIT)
    for name, nets in CIRCUIT.items():
        assert devices[name] == {nets}, name

    plates, resistors = {}, {}
    for instance in cells.sampler().instances:
        for device in getattr(instance.cell, "devices", {}).values():
            if getattr(instance.cell, "kind", "") == "cap_cmim":
                plates[device.name] = (instance.nets[device.top], instance.nets[device.bottom])
            elif getattr(instance.cell, "kind", "") == "rppd":
                resistors[device.name] = (instance.nets[device.plus], instance.nets[device.minus])
    assert plates == CAPACITORS
    assert resistors == RESISTORS


def test_cancelling_dummy_is_half_the_switch():
    units = [name.rsplit("_", 1)[0] for _, _, name, _ in placed() if not name.startswith("DUMMY")]
    assert units.count("MS") == 2 * units.count("MSD")
    with pytest.raises(ValueError, match="even unit count"):
        cells.switch(dict(cells.read_sizing(), switch={"finger": 1.5, "length": 0.13, "units": 3}))


def test_odd_stack_is_refused():
    with pytest.raises(ValueError, match="even unit count"):
        cells.stack(dict(cells.read_sizing(), stack={"finger": 0.3, "length": 0.13, "cascode_units": 2, "off_units": 3}))


def test_boost_well_and_dummies_sit_on_the_top_plate():
    boost = cells.boost()
    assert boost.well == "TOP" and boost.dummy == "TOP"
    dummies = [nets for instance, _, name, nets in placed() if instance == "BOOST" and name.startswith("DUMMY")]
    assert dummies and all(set(nets) == {"TOP"} for nets in dummies)


def test_no_rail_dummy_beside_the_cascode_node():
    # CASC is kicked above VDD at the hold edge, so no device with its gate on a rail may touch it
    for _, _, name, (drain, gate, source, _) in placed():
        if "CASC" in (drain, source):
            assert name.split("_")[0] in ("MCAS", "MOFF", "MLIFT"), name


def test_netlist_is_kit_devices_only():
    text = netlist.text(cells.sampler())
    for line in text.splitlines():
        if not line or line.startswith((".subckt", ".ends")):
            continue
        assert line.startswith("X"), line
        assert line.split()[-1] in cells.arrays() or any(model in line for model in ("sg13_lv_nmos", "sg13_lv_pmos",
                                                                                      "cap_cmim", "rppd")), line
        assert " m=" not in line


def test_every_array_is_signed_off_as_a_cell():
    config = tomllib.loads((ROOT / "signoff" / "sampler.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(cells.arrays())
    assert sorted(cells.ARRAYS) == sorted(cells.arrays())


def test_block_without_floorplan_writes_netlists_only(tmp_path):
    blocks = {"sampler": (cells.sampler, None)}
    build.build({}, tmp_path / "gds", tmp_path / "spice", tmp_path / "cdl", blocks, tmp_path / "lef")
    assert (tmp_path / "spice" / "sampler.spice").is_file() and (tmp_path / "cdl" / "sampler.cdl").is_file()
    assert not list((tmp_path / "gds").iterdir()) and not (tmp_path / "lef").exists()


# sizing arithmetic by hand

def test_boost_by_charge_sharing():
    # 300 fF charged to 1.2 V shares onto 30 fF at VSS, with VIN at 0.5 V
    assert sizing.boosted_voltage(300e-15, 30e-15, 0.5, 1.2) == pytest.approx((0.36 - 0.015) / 0.33)


def test_allowance_is_where_the_boost_meets_the_limit():
    # a switch that reaches 250 ohm at a gate-source voltage of exactly 1.0 V, with VIN at 0.5 V
    sources = np.linspace(0.6, 1.6, 101)
    table = (0.5 + sources, (1.0 / (0.008 * (sources - 0.5)))[:, None])
    extra = sizing.allowance(300e-15, 30e-15, 0.5, 1.2, table, 0)
    assert extra > 0
    assert sizing.boosted_voltage(300e-15, 30e-15 + extra, 0.5, 1.2) == pytest.approx(1.0, abs=1e-3)
    # a switch that never gets below the limit leaves no allowance
    assert sizing.allowance(300e-15, 30e-15, 0.5, 1.2, (table[0], table[1] * 100), 0) == 0.0


def test_junction_by_hand():
    parameters = {"cj": 1e-15, "mj": 0.5, "vj": 1.0, "cjsw": 1e-16, "mjsw": 0.5, "php": 1.0}
    # 100 um2 and 40 um at 3 V reverse bias: both terms halve
    assert sizing.junction(100, 40, 3.0, parameters) == pytest.approx((100e-15 + 4e-15) / 2)


def test_diode_parameters_come_from_the_kit():
    values = sizing.diode_parameters()
    assert values["cj"] == pytest.approx(70.13e-18)
    assert values["cjsw"] == pytest.approx(471.3008e-18)


def test_missing_diode_model_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.diode_parameters()


def test_garbled_diode_model_fails(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "diodes.lib").write_text(".model doutcaparea_mod d\n+cj=70e-18\n+mj=(0.3\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="cannot read mj"):
        sizing.diode_parameters()


def test_gate_outside_the_sweep_fails():
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.ron_at((np.array([1.0, 2.0]), np.array([[100.0], [50.0]])), 0, 2.5)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "ron.dat"
    path.write_text("1.0 2.0\n1.1 2.1\n")
    with pytest.raises(sizing.SizingError, match="swept currents"):
        sizing.read_table(path, 3)


def test_sizing_reproduces_committed_file(tmp_path):
    out = tmp_path / "sizing.toml"
    assert sizing.main(["--out", str(out), "--work", str(tmp_path / "runs"), "--workers", "2"]) == 0
    built = tomllib.loads(out.read_text())
    committed = tomllib.loads(cells.SIZING.read_text())
    for section in sizing.ORDER:
        if section in ("boost_node", "hold"):
            for name, value in committed[section].items():
                assert built[section][name] == pytest.approx(value, rel=0.01, abs=0.11), (section, name)
        else:
            assert built[section] == committed[section], section
    for corner, figures in committed["predicted"].items():
        for name, value in figures.items():
            assert built["predicted"][corner][name] == pytest.approx(value, rel=0.005, abs=0.01), (corner, name)


def test_predicted_on_resistance_against_ron_bench(tmp_path):
    # the sizing's charge-sharing estimate at tt, 0.9 V, against the transient ron bench
    predicted = cells.read_sizing()["predicted"]["tt"]
    deck = spice.bench(ROOT / "benches" / "sampler" / "ron.sp", spice.corner("tt", sizing.LIMITS),
                       netlist.text(cells.sampler()))
    printed = spice.run(deck, tmp_path, expect=["ron_0", "ron_5", "ron_10", "ron_max_ohm"])
    assert printed["ron_10"] == pytest.approx(predicted["ron_900mv_ohm"], rel=0.15)
    assert printed["ron_0"] == pytest.approx(predicted["ron_400mv_ohm"], rel=0.15)
    assert printed["ron_0"] < printed["ron_5"] < printed["ron_10"] == printed["ron_max_ohm"]


def test_well_area_is_the_drawn_boost_array():
    # the n-well is the outermost layer of sampler_boost, so its area is the cell's bounding box
    import klayout.db as db

    committed = cells.read_sizing()["boost_node"]
    drawing = db.Layout()
    drawing.read(str(ROOT / "build" / "gds" / "sampler_boost.gds"))
    box = drawing.top_cell().bbox()
    assert committed["well_area_um2"] == pytest.approx(box.width() * box.height() * drawing.dbu ** 2, rel=1e-3)
    assert committed["well_perimeter_um"] == pytest.approx(2 * (box.width() + box.height()) * drawing.dbu, rel=1e-3)
