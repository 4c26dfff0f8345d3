"""The figure tables of the sampler's datasheet, from a made-up signoff run."""

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("sampler_figures", ROOT / "doc" / "sampler_figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

NETLIST = """.subckt sampler_x GATE VHOLD VIN VSS
XMS_1 VIN GATE VHOLD VSS sg13_lv_nmos w=3u l=0.13u ng=2
.ends sampler_x
.subckt sampler VIN VHOLD CLK VDD VSS
XSWITCH GATE VHOLD VIN VSS sampler_x
.ends sampler
"""
CORNERS = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def run_folder(tmp_path, logs):
    spec = tmp_path / "spec"
    spec.mkdir()
    rows = ["row,where,value,unit,netlist"] + [f"device_stress,{corner},1.2,V,schematic" for corner in CORNERS]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    for corner in CORNERS:
        folder = spec / "stress" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(logs.get(corner, "stress_gate_vhold = 1.2\nstress_gate_vin = 1.1\n"))
    return tmp_path


@pytest.mark.parametrize("order", [0, 1])
def test_largest_pair_is_taken_either_order(tmp_path, order):
    lines = ["stress_gate_vhold = 1.25", "stress_gate_vin = 1.31"]
    run = run_folder(tmp_path, {"tt": "\n".join(lines if order else lines[::-1]) + "\nstress_v = 1.31\n"})
    pair, value, devices = figures.stress_peak(run, "tt", NETLIST)
    assert (pair, value) == ("GATE to VIN", 1.31)
    assert devices == ["MS gate-drain"]


def test_tables_name_the_commit_and_every_corner(tmp_path):
    run = run_folder(tmp_path, {})
    lines = figures.tables(figures.read_values(run), run, "abc1234", NETLIST)
    assert lines[0] == figures.BEGIN and lines[-1] == figures.END
    assert any("abc1234" in line for line in lines)
    assert sum(line.strip() == "- 1.2" for line in lines) == len(CORNERS)


def test_missing_run_fails(tmp_path):
    with pytest.raises(figures.FiguresError, match="missing"):
        figures.read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("name,number\nx,1\n")
    with pytest.raises(figures.FiguresError, match="columns"):
        figures.read_values(tmp_path)


def test_log_without_probes_fails(tmp_path):
    run = run_folder(tmp_path, {"tt": "stress_v = 1.2\n"})
    with pytest.raises(figures.FiguresError, match="no stress probes"):
        figures.stress_peak(run, "tt", NETLIST)


def test_row_without_corner_values_is_left_out(tmp_path):
    run = run_folder(tmp_path, {})
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("area,the bounding box of sampler,10829.4,um2,layout\n")
    text = "\n".join(figures.tables(figures.read_values(run), run, "abc1234", NETLIST))
    assert "device_stress" in text and "area" not in text
