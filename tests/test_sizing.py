"""The op-amp sizing: ACM fit and equations, the small-signal loop, and the committed files."""

import math
import tomllib

import numpy as np
import pytest

from blocks.opamp import sizing as opamp, smallsignal
from spurtile.sizing import acm, characterise, spice

from conftest import ROOT


def acm_curve(slope, specific, temp, vgs):
    """ID of the ACM model in saturation against VGS, by its inverse VP - VS = phit (sqrt(1+i) - 2 + ln(sqrt(1+i) - 1))."""
    thermal = acm.thermal_voltage(temp)
    levels = np.logspace(-4, 3, 4000)
    root = np.sqrt(1 + levels)
    pinch = thermal * (root - 2 + np.log(root - 1))
    return specific * np.interp(vgs / slope, pinch - pinch[0] + vgs[0] / slope, levels)


def test_fit_recovers_slope_and_specific_current():
    vgs = np.arange(0.0, 1.2, 0.005)
    current = acm_curve(1.3, 2e-7, 27.0, vgs)
    slope, specific = characterise.fit(vgs, current, 27.0)
    assert slope == pytest.approx(1.3, rel=0.02)
    assert specific == pytest.approx(2e-7, rel=0.1)


@pytest.mark.parametrize("vgs, current", [(np.arange(5) * 0.1, np.ones(5) * 1e-6),
                                           (np.arange(0, 1.2, 0.005), np.zeros(240)),
                                           (np.arange(0, 1.2, 0.005), np.full(240, np.nan))])
def test_fit_refuses_short_dead_or_garbled_sweeps(vgs, current):
    with pytest.raises(characterise.FitError):
        characterise.fit(vgs, current, 27.0)


def test_acm_hand_values():
    # at i = 3, gm/ID is two thirds of its weak-inversion value; VDsat = phit (2 + 3)
    thermal = acm.thermal_voltage(27.0)
    assert thermal == pytest.approx(0.025865, rel=1e-4)
    assert acm.gm(1e-6, 3.0, 1.25, 27.0) == pytest.approx(2 / 3 * 1e-6 / (1.25 * thermal), rel=1e-9)
    assert acm.saturation_voltage(3.0, 27.0) == pytest.approx(5 * thermal, rel=1e-9)
    assert acm.width_for(10e-6, 20.0, 200e-9, 8.0) == pytest.approx(20.0, rel=1e-9)


def test_acm_gm_against_ngspice(tmp_path):
    # one point: NMOS 20/8 um at 5 uA, tt; the fitted ACM gm must land within 10 percent
    table = opamp.table()["tt"]["nmos"]["8"]
    current, width, length = 5e-6, 20.0, 8.0
    level = acm.inversion(current, table["isq_na"] * 1e-9, width, length)
    predicted = acm.gm(current, level, table["n"], 27.0)
    corner = spice.corner("tt", opamp.LIMITS)
    deck = "\n".join(["* gm of one diode-connected device", corner.header(), f"Id 0 d {current:g}",
                      f"XM d d 0 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=2",
                      ".control", "op", 'echo "gm = $&@n.xm.nsg13_lv_nmos[gm]"',
                      'echo "id = $&@n.xm.nsg13_lv_nmos[ids]"', ".endc", ".end", ""])
    printed = spice.run(deck, tmp_path, expect=["gm", "id"])
    assert printed["id"] == pytest.approx(current, rel=1e-3)
    assert predicted == pytest.approx(printed["gm"], rel=0.10)


def test_loop_of_one_pole_by_hand():
    # a single stage gm into R || C: gain gm R, unity crossing near gm / (2 pi C), 90 degrees margin
    stage = smallsignal.Mos("M1", "OUT", "INN", "VSS", "VSS", 1e-3, 0.0, 0.0,
                            tuple(tuple(0.0 for _ in range(4)) for _ in range(4)), 0.0, 0.0, 0.0, 0.0)
    gains = smallsignal.loop_gain([stage], [("OUT", "VDD", 1e5)], [("OUT", "VSS", 1e-12)])
    figures = smallsignal.figures(gains)
    assert figures.dc_gain_db == pytest.approx(40.0, abs=0.01)
    assert figures.ugb_mhz == pytest.approx(1e-3 / (2 * math.pi * 1e-12) / 1e6, rel=0.01)
    assert figures.pm_deg == pytest.approx(90.6, abs=0.5)


def test_loop_that_never_falls_fails():
    stage = smallsignal.Mos("M1", "OUT", "INN", "VSS", "VSS", 1e-3, 0.0, 0.0,
                            tuple(tuple(0.0 for _ in range(4)) for _ in range(4)), 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(smallsignal.LoopError):
        smallsignal.figures(smallsignal.loop_gain([stage], [("OUT", "VDD", 1e5)], [], np.logspace(0, 3, 10)))


def test_committed_sizing_obeys_offset_rule():
    sizing = tomllib.loads((ROOT / "blocks" / "opamp" / "sizing.toml").read_text())
    bias, load, m6 = sizing["bias"], sizing["load"], sizing["m6"]
    assert m6["length"] == load["length"] and m6["finger"] == load["finger"]
    assert m6["units"] * bias["tail_units"] == 2 * bias["sink_units"] * load["units"]


def test_committed_sizing_meets_its_targets():
    sizing = tomllib.loads((ROOT / "blocks" / "opamp" / "sizing.toml").read_text())
    predicted = sizing["predicted"]
    assert set(predicted) == {corner.name for corner in spice.corners(opamp.LIMITS)}
    assert min(item["pm_deg"] for item in predicted.values()) >= opamp.PHASE_MARGIN
    assert min(item["ugb_mhz"] for item in predicted.values()) >= opamp.BANDWIDTH
    assert min(item["dc_gain_db"] for item in predicted.values()) >= opamp.GAIN
    assert min(item["pair_margin_v"] for item in predicted.values()) >= 0.0
    assert max(item["error_mv"] for item in predicted.values()) <= opamp.ERROR_LIMIT
    assert max(item["idd_ua"] for item in predicted.values()) <= opamp.SUPPLY_LIMIT * 1e6


def test_characterisation_reproduces_committed_table(tmp_path):
    out = tmp_path / "devices.toml"
    characterise.main(["--limits", str(opamp.LIMITS), "--out", str(out), "--work", str(tmp_path / "runs")])
    built = tomllib.loads(out.read_text())
    committed = tomllib.loads(characterise.TABLE.read_text())
    assert built.keys() == committed.keys()
    for corner, table in committed.items():
        for kind, entries in table.items():
            for key, entry in entries.items():
                values = entry if isinstance(entry, dict) else {key: entry}
                other = built[corner][kind][key] if isinstance(entry, dict) else {key: built[corner][kind][key]}
                for name, value in values.items():
                    assert other[name] == pytest.approx(value, rel=1e-3), (corner, kind, key, name)


def test_sizing_reproduces_committed_file(tmp_path):
    # make sizing writes to build/; the build itself only reads the committed file
    out = tmp_path / "sizing.toml"
    assert opamp.main(["--out", str(out), "--work", str(tmp_path / "runs")]) == 0
    built = tomllib.loads(out.read_text())
    committed = tomllib.loads((ROOT / "blocks" / "opamp" / "sizing.toml").read_text())
    for section in ("reference", "pair", "load", "m6", "bias", "rc", "cc"):
        assert built[section] == committed[section], section
    for corner, figures in committed["predicted"].items():
        for name, value in figures.items():
            assert built["predicted"][corner][name] == pytest.approx(value, rel=0.005, abs=1e-3), (corner, name)


def test_predicted_loop_against_bench(tmp_path):
    # the loop bench at tt against the sizing's own small-signal model, from the committed files
    from blocks.opamp import cells
    from spurtile import netlist

    predicted = tomllib.loads((ROOT / "blocks" / "opamp" / "sizing.toml").read_text())["predicted"]["tt"]
    deck = spice.bench(ROOT / "benches" / "opamp" / "loop.sp", spice.corner("tt", opamp.LIMITS),
                       netlist.text(cells.opamp()))
    printed = spice.run(deck, tmp_path, expect=["dc_gain_db", "ugb_mhz", "pm_deg"])
    assert printed["dc_gain_db"] == pytest.approx(predicted["dc_gain_db"], abs=1.0)
    assert printed["ugb_mhz"] == pytest.approx(predicted["ugb_mhz"], rel=0.10)
    assert printed["pm_deg"] == pytest.approx(predicted["pm_deg"], abs=6.0)


def test_run_fails_on_a_missing_figure(tmp_path):
    deck = "* nothing printed\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="printed no"):
        spice.run(deck, tmp_path, expect=["vos_mv"])


def test_run_fails_on_an_unknown_model(tmp_path):
    deck = "* bad model\nV1 a 0 1\nX1 a 0 0 0 nokit_nmos w=1u l=1u\n.control\nop\necho \"x = 1\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, expect=["x"])


def test_bench_without_title_fails(tmp_path):
    path = tmp_path / "untitled.sp"
    path.write_text("Vdd vdd 0 {vdd}\n.end\n")
    with pytest.raises(spice.SpiceError, match="title"):
        spice.bench(path, spice.corner("tt", opamp.LIMITS), "")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="no corner"):
        spice.corner("nokit_corner", opamp.LIMITS)


def test_predicted_follower_error_against_range_bench(tmp_path):
    # the headroom figure of the sizing is the largest follower error over 0.4, 0.6 and 0.9 V at tt
    from blocks.opamp import cells
    from spurtile import netlist

    predicted = tomllib.loads((ROOT / "blocks" / "opamp" / "sizing.toml").read_text())["predicted"]["tt"]
    errors = []
    for vin in (0.4, 0.6, 0.9):
        deck = spice.bench(ROOT / "benches" / "opamp" / "range.sp", spice.corner("tt", opamp.LIMITS),
                           netlist.text(cells.opamp()), replace={".param vin = 0.6": f".param vin = {vin}"})
        errors.append(spice.run(deck, tmp_path / f"vin{vin}", expect=["error_mv"])["error_mv"])
    assert max(abs(error) for error in errors) == pytest.approx(predicted["error_mv"], rel=0.02, abs=0.01)
    assert all(error < 0 for error in errors)


def test_figure_named_error_is_not_an_ngspice_error(tmp_path):
    # the range bench prints error_mv, which once read as an ngspice error
    deck = '* a figure named error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho "error_mv = -0.5"\n.endc\n.end\n'
    assert spice.run(deck, tmp_path, expect=["error_mv"]) == {"error_mv": -0.5}


def test_offset_rule_refuses_a_fractional_m6():
    # 6 tail and 4 sink units would ask for 8/3 of M3's units in M6
    with pytest.raises(opamp.SizingError, match="M6"):
        opamp.initial(opamp.table(), 6, 4)


def test_candidates_keep_the_bias_row_and_m6_whole():
    found = list(opamp.candidates())
    assert found[0] == (4, 2)
    totals = [tail + sink for tail, sink in found]
    assert totals == sorted(totals)
    for tail, sink in found:
        assert tail % 2 == 0 and sink % 2 == 0 and (2 * sink * opamp.LOAD_UNITS) % tail == 0


def point(vin, out, m1_vds, m2_vds, m5_ids):
    devices = {name: {"vds": 0.5, "vdss": 0.1, "ids": 1e-5} for name in ("M3", "M4", "M6", "M7", "M8")}
    devices["M1"] = {"vds": m1_vds, "vdss": 0.1, "ids": 3e-5}
    devices["M2"] = {"vds": m2_vds, "vdss": 0.1, "ids": 3e-5}
    devices["M5"] = {"vds": 0.2, "vdss": 0.15, "ids": m5_ids}
    return opamp.Point("tt", vin, 2e-4, out, devices)


@pytest.mark.parametrize("m1, m2", [(0.15, 0.25), (0.25, 0.15)])
def test_headroom_takes_the_worse_input_device_either_way(m1, m2):
    points = {"tt": {0.4: point(0.4, 0.4003, 0.5, 0.5, 4e-5), 0.6: point(0.6, 0.6001, 0.4, 0.4, 6e-5),
                     0.9: point(0.9, 0.8994, m1, m2, 6e-5)}}
    found = opamp.headroom(points)["tt"]
    assert found["pair_margin_v"] == pytest.approx(0.05)
    assert found["error_mv"] == pytest.approx(0.6)
    assert found["tail_drop"] == pytest.approx(1 / 3)


def test_first_crossing_is_taken_where_the_gain_peaks_back():
    frequencies = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    gains = np.array([100.0, 2.0, 0.5, 2.0, 0.1], dtype=complex)
    assert smallsignal.figures(gains, frequencies).ugb_mhz < 100e-6


def test_start_point_drawn_at_the_notes_values():
    # one segment and one plate whose table values at tt give the notes' Rc and Cc
    from blocks.opamp import cells
    from tools import start_point

    sizing = cells.read_sizing()
    typical = opamp.table()["tt"]
    changed = start_point.start_sizing(sizing, typical)
    resistors, capacitors = opamp.passives(cells.opamp(changed), typical)
    assert [(a, b) for a, b, _ in resistors] == [("N2", "NC")] and [(a, b) for a, b, _ in capacitors] == [("NC", "OUT")]
    resistance, capacitance = resistors[0][2], capacitors[0][2]
    assert changed["rc"]["segments"] == 1 and changed["cc"]["plates"] == 1
    assert resistance == pytest.approx(sizing["start"]["rc_ohm"], rel=0.01)
    assert capacitance * 1e12 == pytest.approx(sizing["start"]["cc_pf"], rel=0.01)
    assert sizing["rc"]["segments"] > 1 and sizing["cc"]["plates"] > 1


def test_devices_and_nets_come_from_the_description():
    # the model follows the description: every device with its block nets and unit count
    from blocks.opamp import cells

    sizing = cells.read_sizing()
    found = opamp.placed(cells.opamp(sizing))
    assert sorted(found) == ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]
    assert (found["M2"].drain, found["M2"].gate, found["M2"].source, found["M2"].body) == ("N2", "INP", "TAIL", "VSS")
    assert (found["M6"].drain, found["M6"].gate, found["M6"].body, found["M6"].model) == ("OUT", "N2", "VDD", "sg13_lv_pmos")
    assert found["M6"].units == sizing["m6"]["units"] and found["M7"].units == sizing["bias"]["sink_units"]
    assert found["M1"].instance == "PAIR" and found["M8"].instance == "BIAS"
