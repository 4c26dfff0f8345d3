"""doc/make_datasheet.py on small runs written here, with two corners and a two-pole loop."""

import importlib.util
import json
import math
import shutil
import struct
import subprocess
import sys
import zlib

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "doc" / "make_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = ["tt", "ss_hot"]

# A two-pole loop, 1000 (60 dB) with poles at 1 kHz and 10 MHz. By hand, with x = f / 1 MHz, the unity
# gain is where x^2 (1 + 0.01 x^2) = 1, so x^2 = (sqrt(1.04) - 1) / 0.02 = 0.990195 and the loop
# crosses 0 dB at 0.99509 MHz. The phase there is -atan(995.09) - atan(0.099509) = -89.9424 - 5.6826
# degrees, which leaves 84.375 degrees of margin. At 10 Hz the gain is 60 - 10 log10(1.0001) dB.
GAIN = 1000.0
POLES = (1e3, 1e7)
HAND = {"dc_gain": 59.99957, "unity_gain_bandwidth": 0.99509, "phase_margin": 84.375}

LIMITS = """kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 50
unit = "dB"
about = "loop gain at 10 Hz"

[[spec]]
name = "unity_gain_bandwidth"
figure = "loop.ugb_mhz"
min = 0.5
unit = "MHz"
about = "where the loop gain falls to 0 dB"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "phase margin at the unity-gain frequency"

[[spec]]
name = "offset"
figure = "dc.vos_mv"
min = -6
max = 6
unit = "mV"
samples = 30
statistic = "3sigma"
about = "offset, 3 sigma"

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 250
unit = "uA"
about = "supply current"

[[spec]]
name = "area"
figure = "block.area_um2"
max = 3000
unit = "um2"
stretch = true
about = "bounding box"
"""

CONFIG = """include = "signoff/block.limits.toml"

[[cell]]
name = "block"
layout = "build/gds/block.gds"
schematic = "build/spice/block.spice"
lef = "lef/block.lef"

[[fault]]
name = "caught_one"
patch = "tests/faults/caught_one.patch"
fails = "spec:offset"

[[fault]]
name = "survivor"
patch = "tests/faults/survivor.patch"
fails = "spec:phase_margin"
"""

TEMPLATE = """Block, ${run}, ${verdict}, signoff ${signoff_version}

${width} x ${height} um, ${area} um2, ${wiring} fF

binding
${binding_table}

stretch
${stretch_table}

corners
${corner_table}

${bode} at ${loop_corner}: ${loop_gain} dB, ${loop_unity} MHz, ${loop_margin} deg

${mc_text}

${fault_table}
"""

TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def loop_data(phase_sign=1.0, points_per_decade=100):
    frequency = np.logspace(0, 9, 9 * points_per_decade + 1)
    response = GAIN / ((1 + 1j * frequency / POLES[0]) * (1 + 1j * frequency / POLES[1]))
    gain = 20 * np.log10(np.abs(response))
    phase = phase_sign * np.degrees(np.unwrap(np.angle(response)))
    return frequency, gain, phase


def loop_text(frequency, gain, phase):
    lines = [" frequency         gain_db           phase_deg        "]
    lines += [f" {f:.10e} {g: .10e} {p: .10e} " for f, g, p in zip(frequency, gain, phase)]
    return "\n".join(lines) + "\n"


def measured(**changes):
    """The figures at tt that the loop bench would print for the two-pole loop, with changes."""
    found = datasheet.readout(*loop_data())
    return {name: changes.get(name, value) for name, value in found.items()}


def values_csv(loop, offset_tt=(-3.1, 3.0), offset_hot=(-3.5, 3.3), netlist="layout", extra=""):
    rows = ["row,where,value,unit,netlist"]
    rows += [f"dc_gain,tt,{loop['dc_gain']},dB,{netlist}", "dc_gain,ss_hot,58.2,dB," + netlist]
    rows += [f"unity_gain_bandwidth,tt,{loop['unity_gain_bandwidth']},MHz,{netlist}",
             "unity_gain_bandwidth,ss_hot,0.71,MHz," + netlist]
    rows += [f"phase_margin,tt,{loop['phase_margin']},deg,{netlist}", "phase_margin,ss_hot,61.5,deg," + netlist]
    for corner, (low, high) in (("tt", offset_tt), ("ss_hot", offset_hot)):
        rows += [f'offset,"{corner}, 3sigma of 30 samples",{low},mV,{netlist}',
                 f'offset,"{corner}, 3sigma of 30 samples",{high},mV,{netlist}']
    rows += ["supply_current,tt,195.2,uA," + netlist, "supply_current,ss_hot,193.6,uA," + netlist]
    rows += ["area,the bounding box of block,2841.6,um2," + netlist]
    return "\n".join(rows) + "\n" + extra


def table_md():
    return TABLE_HEAD + "".join([
        "| loop gain at 10 Hz | at least 50 | 58.2 | dB | ss_hot | 58.2 | 60 | met |\n",
        "| where the loop gain falls to 0 dB | at least 0.5 | 0.71 | MHz | ss_hot | 0.71 | 0.995 | met |\n",
        "| phase margin at the unity-gain frequency | at least 55 | 61.5 | deg | ss_hot | 61.5 | 84.37 | met |\n",
        "| offset, 3 sigma | at least -6, at most 6 | -3.5 | mV | ss_hot, 3sigma of 30 samples | -3.5 | 3.3 | met |\n",
        "| supply current | at most 250 | 195.2 | uA | tt | 193.6 | 195.2 | met |\n",
        "| bounding box | at most 3000 | 2841.6 | um2 | the bounding box of block | 2841.6 | 2841.6 | met (stretch) |\n",
    ])


def report(faults=None):
    faults = faults if faults is not None else [
        {"name": "caught_one", "status": "pass", "text": "caught by spec:offset: 7.1 mV (at most 6) at ss_hot"},
        {"name": "survivor", "status": "fail", "pending": "listed",
         "text": "no item of spec:phase_margin went from pass to fail"},
    ]
    return {
        "version": "1.6c", "verdict": "OPEN",
        "figures": {"block.area_um2": 2841.6, "block.wiring_fF": 123.456, "spec.phase_margin": 61.5},
        "checks": {
            "spec": {"items": [{"name": "phase_margin", "status": "pass", "text": "61.5 deg"}]},
            "faults": {"items": faults, "status": "open"},
        },
    }


def mc_values(low_high=((-3.2, 3.1), (-3.6, 3.4)), samples=300):
    rows = ["row,where,value,unit,netlist"]
    for corner, (low, high) in zip(CORNERS, low_high):
        rows += [f'offset,"{corner}, 3sigma of {samples} samples",{low},mV,layout',
                 f'offset,"{corner}, 3sigma of {samples} samples",{high},mV,layout']
    rows += ["supply_current,tt,195.2,uA,layout", "supply_current,ss_hot,193.6,uA,layout"]
    return "\n".join(rows) + "\n"


def mc_table():
    return TABLE_HEAD + "".join([
        "| offset, 3 sigma | at least -6, at most 6 | -3.6 | mV | ss_hot, 3sigma of 300 samples | -3.6 | 3.4 | met |\n",
        "| supply current | at most 250 | 195.2 | uA | tt | 193.6 | 195.2 | met |\n",
    ])


@pytest.fixture
def project(tmp_path):
    """A project root with a configuration, a LEF, a template, a signoff run and a Monte Carlo run."""
    files = {
        "signoff/block.limits.toml": LIMITS,
        "signoff/block.toml": CONFIG,
        "lef/block.lef": "MACRO block\n  CLASS BLOCK ;\n  SIZE 61.200 BY 46.430 ;\nEND block\n",
        "doc/block.rst.in": TEMPLATE,
        "run/report.json": json.dumps(report()),
        "run/spec/table.md": table_md(),
        "run/spec/values.csv": values_csv(measured()),
        "run/spec/loop/tt/loop_gain.txt": loop_text(*loop_data()),
        "run/faults/survivor/run/report.json": json.dumps({
            "version": "1.6c", "verdict": "FAIL", "figures": {},
            "checks": {"spec": {"items": [{"name": "phase_margin", "status": "pass",
                                           "text": "63.2 deg (at least 55) at ff_hot"}]}}}),
        "mc/spec/values.csv": mc_values(),
        "mc/spec/table.md": mc_table(),
    }
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def generate(project, commit="1a2b3c4", mc=True, template="doc/block.rst.in"):
    arguments = ["--root", str(project), "--config", "signoff/block.toml", "--run", str(project / "run"),
                 "--commit", commit, "--template", str(project / template),
                 "--out", str(project / "out" / "block.rst"), "--bode", str(project / "out" / "block_bode.png")]
    if mc:
        arguments += ["--mc", str(project / "mc")]
    return datasheet.main(arguments)


def written(project):
    return (project / "out" / "block.rst").read_text()


def refused(project, capsys, *words, **options):
    assert generate(project, **options) == 1
    message = capsys.readouterr().err
    for word in words:
        assert word in message, message
    assert not (project / "out").exists()


# normal operation

def test_datasheet_is_written(project):
    assert generate(project) == 0
    text = written(project)
    assert text.startswith("Block, at commit 1a2b3c4, SIGNOFF OPEN, open: faults survivor, signoff 1.6c")
    assert "61.20 x 46.43 um, 2,842 um2, 123.5 fF" in text
    assert (project / "out" / "block_bode.png").is_file()


def test_binding_and_stretch_rows_come_from_the_table(project):
    generate(project)
    binding = written(project).split("\nbinding\n")[1].split("\nstretch\n")[0]
    stretch = written(project).split("\nstretch\n")[1].split("\ncorners\n")[0]
    assert "   * - dc_gain\n     - at least 50 dB\n     - 58.2 dB\n     - ss_hot\n     - met" in binding
    assert "- area" not in binding
    assert "   * - area\n     - at most 3000 um2\n     - 2841.6 um2" in stretch
    assert "dc_gain" not in stretch


def test_every_corner_is_tabled(project):
    generate(project)
    text = written(project)
    assert "   * - phase_margin (deg)\n     - 84.37\n     - 61.50" in text
    assert "   * - offset (mV, 3sigma of 30 samples)\n     - -3.100 to 3.000\n     - -3.500 to 3.300" in text


def test_monte_carlo_section(project):
    generate(project)
    text = written(project)
    assert "``make mc`` (``signoff sim signoff/block.toml dc --samples 300``) at commit 1a2b3c4" in text
    assert "is -3.6 mV at ss_hot" in text
    assert "   * - ss_hot\n     - -3.600\n     - 3.400" in text


def test_monte_carlo_left_out_is_said(project):
    assert generate(project, mc=False) == 0
    assert "was not run for this build" in written(project)


def test_working_tree_is_named(project):
    assert generate(project, commit="working-tree") == 0
    assert written(project).startswith("Block, on a working tree,")


def test_faults_are_tabled_with_signoff_words(project):
    generate(project)
    text = written(project)
    assert "   * - caught_one\n     - spec:offset\n     - caught: spec:offset: 7.1 mV (at most 6) at ss_hot" in text
    assert "survives: under the fault phase_margin is 63.2 deg (at least 55) at ff_hot, against 61.50 without it" in text


def test_bode_plot_names_its_generator(project):
    generate(project)
    data = (project / "out" / "block_bode.png").read_bytes()
    comments, offset = [], 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        assert struct.unpack(">I", data[offset + 8 + length:offset + 12 + length])[0] == zlib.crc32(kind + body)
        if kind == b"tEXt":
            comments.append(body)
        offset += 12 + length
    assert comments == [b"Comment\0generated by doc/make_datasheet.py from the loop bench of a signoff run, "
                        b"commit 1a2b3c4"]


def test_runs_repeat(project):
    generate(project)
    first = (project / "out" / "block_bode.png").read_bytes(), written(project)
    generate(project)
    assert ((project / "out" / "block_bode.png").read_bytes(), written(project)) == first


# the loop readout against a hand calculation and the bench's own measures

def test_readout_matches_the_hand_calculation():
    found = datasheet.readout(*loop_data())
    assert found["dc_gain"] == pytest.approx(HAND["dc_gain"], abs=1e-3)
    assert found["unity_gain_bandwidth"] == pytest.approx(HAND["unity_gain_bandwidth"], rel=2e-4)
    assert found["phase_margin"] == pytest.approx(HAND["phase_margin"], abs=0.01)


def test_readout_takes_the_first_fall_through_zero():
    # a gain that dips below 0 dB near 1 kHz, comes back and falls again
    frequency = np.logspace(0, 6, 601)
    gain = np.where(frequency < 1e3, 10.0, np.where(frequency < 3e3, -5.0, np.where(frequency < 1e5, 5.0, -20.0)))
    phase = -np.log10(frequency) * 20
    found = datasheet.readout(frequency, gain, phase)
    assert found["unity_gain_bandwidth"] < 1.1e-3


def test_readout_without_a_crossing_fails():
    frequency, gain, phase = loop_data()
    with pytest.raises(datasheet.DatasheetError, match="never falls"):
        datasheet.readout(frequency[:300], gain[:300], phase[:300])


@pytest.mark.parametrize("name, inside, outside", [
    ("dc_gain", 0.09, 0.11),
    ("phase_margin", 0.45, 0.55),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_readout_tolerance_in_degrees_and_db(project, capsys, name, inside, outside, sign):
    hand = measured()[name]
    (project / "run/spec/values.csv").write_text(values_csv(measured(**{name: hand + sign * inside})))
    assert generate(project) == 0
    shutil.rmtree(project / "out")
    (project / "run/spec/values.csv").write_text(values_csv(measured(**{name: hand + sign * outside})))
    refused(project, capsys, f"the loop data give {name}")


@pytest.mark.parametrize("sign", [1, -1])
def test_readout_tolerance_in_frequency(project, capsys, sign):
    hand = measured()["unity_gain_bandwidth"]
    (project / "run/spec/values.csv").write_text(values_csv(measured(unity_gain_bandwidth=hand * (1 + sign * 0.009))))
    assert generate(project) == 0
    shutil.rmtree(project / "out")
    (project / "run/spec/values.csv").write_text(values_csv(measured(unity_gain_bandwidth=hand * (1 + sign * 0.011))))
    refused(project, capsys, "the loop data give unity_gain_bandwidth")


def test_phase_of_the_wrong_sense_fails(project, capsys):
    (project / "run/spec/loop/tt/loop_gain.txt").write_text(loop_text(*loop_data(phase_sign=-1)))
    refused(project, capsys, "the loop data give phase_margin")


def test_doubled_frequency_fails(project, capsys):
    frequency, gain, phase = loop_data()
    (project / "run/spec/loop/tt/loop_gain.txt").write_text(loop_text(frequency * 2, gain, phase))
    refused(project, capsys, "unity_gain_bandwidth")


# the spread, which picks the lower and the upper end

@pytest.mark.parametrize("pair", [(-3.5, 3.3), (3.3, -3.5)])
def test_spread_takes_both_ends_in_either_order(project, pair):
    (project / "run/spec/values.csv").write_text(values_csv(measured(), offset_hot=pair))
    assert generate(project) == 0
    assert "- -3.500 to 3.300" in written(project)


@pytest.mark.parametrize("pair", [((-3.2, 3.1), (-3.6, 3.4)), ((3.1, -3.2), (3.4, -3.6))])
def test_monte_carlo_spread_in_either_order(project, pair):
    (project / "mc/spec/values.csv").write_text(mc_values(pair))
    generate(project)
    assert "   * - tt\n     - -3.200\n     - 3.100\n   * - ss_hot\n     - -3.600\n     - 3.400" in written(project)


def test_spread_of_three_figures_fails(project, capsys):
    extra = 'offset,"tt, 3sigma of 30 samples",1.0,mV,layout\n'
    (project / "run/spec/values.csv").write_text(values_csv(measured(), extra=extra))
    refused(project, capsys, "row offset at tt has 3 figures")


# missing and garbled inputs

@pytest.mark.parametrize("name", ["run/report.json", "run/spec/table.md", "run/spec/values.csv",
                                  "run/spec/loop/tt/loop_gain.txt", "mc/spec/values.csv", "mc/spec/table.md",
                                  "run/faults/survivor/run/report.json", "lef/block.lef", "doc/block.rst.in",
                                  "signoff/block.limits.toml"])
def test_missing_input_fails(project, capsys, name):
    (project / name).unlink()
    refused(project, capsys, "cannot read", name.split("/")[-1])


@pytest.mark.parametrize("name, text, words", [
    ("run/report.json", "{not json", "not valid JSON"),
    ("run/report.json", json.dumps({"version": "1.6c"}), "has no verdict"),
    ("run/spec/table.md", "| Row | Worst |\n|---|---|\n", "the header is not"),
    ("run/spec/table.md", table_md() + "| something else | at most 1 | 2 | V | tt | 2 | 2 | met |\n",
     "no spec row is about"),
    ("run/spec/table.md", table_md().replace("| 58.2 | dB |", "| 58.2 | V |"), "row dc_gain is in V"),
    ("run/spec/table.md", TABLE_HEAD + table_md().splitlines(keepends=True)[2], "no line for the rows"),
    ("run/spec/values.csv", values_csv(measured()).replace("195.2", "19x.2"), "'19x.2' is not a number"),
    ("run/spec/values.csv", values_csv(measured()).replace("195.2", "nan"), "not a finite number"),
    ("run/spec/values.csv", values_csv(measured(), extra="noise,tt,3,nV,layout\n"), "no spec row 'noise'"),
    ("run/spec/values.csv", values_csv(measured(), netlist="schematic"), "on the schematic netlist"),
    ("run/spec/values.csv", values_csv(measured()).replace("ss_hot,193.6", "ff_hot,193.6"), "names no corner"),
    ("run/spec/values.csv", values_csv(measured()).replace("supply_current,ss_hot", "supply_current,tt"),
     "row supply_current has no figure at ss_hot"),
    ("run/spec/values.csv", "row,where,value\n", "the header is not"),
    ("run/spec/values.csv", "row,where,value,unit,netlist\n", "holds no figure"),
    ("run/spec/loop/tt/loop_gain.txt", "frequency gain_db\n1 2\n", "the header is not"),
    ("run/spec/loop/tt/loop_gain.txt", loop_text(*loop_data()) + " 2e9 -40\n", "expected 3 columns"),
    ("run/spec/loop/tt/loop_gain.txt", loop_text(*loop_data()) + " 1e3 -40 -200\n", "not positive and rising"),
    ("lef/block.lef", "MACRO block\nEND block\n", "has no SIZE line"),
    ("signoff/block.limits.toml", "kind = [", "is not valid TOML"),
    ("mc/spec/values.csv", mc_values().replace("3sigma of 300", "mean of 300"), "not a 3-sigma spread"),
])
def test_garbled_input_fails(project, capsys, name, text, words):
    (project / name).write_text(text)
    refused(project, capsys, words)


def test_row_without_a_figure_fails(project, capsys):
    text = values_csv(measured()).replace("area,the bounding box of block,2841.6,um2,layout\n", "")
    (project / "run/spec/values.csv").write_text(text)
    refused(project, capsys, "the run has no figure of row area")


def test_fault_missing_from_the_report_fails(project, capsys):
    (project / "run/report.json").write_text(json.dumps(report(faults=report()["checks"]["faults"]["items"][:1])))
    refused(project, capsys, "no item for fault survivor")


def test_template_asking_for_an_unknown_figure_fails(project, capsys):
    (project / "doc/block.rst.in").write_text("${slew_rate}\n")
    refused(project, capsys, "asks for 'slew_rate'")


@pytest.mark.parametrize("commit", ["", "HEAD", "1a2b3c", "1A2B3C4D"])
def test_garbled_commit_fails(project, capsys, commit):
    refused(project, capsys, "is not a commit hash", commit=commit)


def test_format_value():
    assert [datasheet.format_value(value) for value in (13258.64, 63.44103, -0.098907, 0.0, 892.469, -3.5309)] == \
        ["13,259", "63.44", "-0.09891", "0", "892.5", "-3.531"]


def test_command_line_exits_nonzero(project):
    done = subprocess.run([sys.executable, "doc/make_datasheet.py", "--run", str(project / "nothing"),
                           "--commit", "1a2b3c4", "--out", str(project / "out.rst"),
                           "--bode", str(project / "out.png")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stderr
    assert not (project / "out.rst").exists()


def test_hand_figures_hold_together():
    # the hand calculation above, worked once more in floating point
    x = math.sqrt((math.sqrt(1.04) - 1) / 0.02)
    margin = 180 - math.degrees(math.atan(x * 1e3)) - math.degrees(math.atan(x * 0.1))
    assert (x, margin) == (pytest.approx(HAND["unity_gain_bandwidth"], rel=1e-5), pytest.approx(HAND["phase_margin"], abs=1e-3))


# the compact op-amp's section

def range_values(errors):
    rows = ["row,where,value,unit,netlist"]
    for corner, by_level in errors.items():
        rows += [f"input_range,{corner} vin={level},{error},mV,layout" for level, error in by_level.items()]
    return "\n".join(rows) + "\n"


LEVELS = [0.4 + 0.0625 * step for step in range(9)]


def test_follower_range_by_hand(tmp_path):
    # the line through -1.0 at 0.4 V and -0.2 at 0.9 V is -0.6 at 0.65 V; -0.1 there is 0.5 mV off it
    errors = {level: -1.0 + 1.6 * (level - 0.4) for level in LEVELS}
    errors[LEVELS[4]] = -0.1
    for corner_errors in (errors, dict(reversed(list(errors.items())))):
        (tmp_path / "spec").mkdir(exist_ok=True)
        (tmp_path / "spec" / "values.csv").write_text(range_values({"tt": corner_errors, "ss_hot": corner_errors}))
        bow, span = datasheet.follower_range(tmp_path, CORNERS)["ss_hot"]
        assert bow == pytest.approx(0.5)
        assert span == pytest.approx(0.9)


def test_follower_range_with_too_few_levels_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(range_values({"tt": {0.4: 1.0, 0.9: 1.0},
                                                                "ss_hot": {level: 0.0 for level in LEVELS}}))
    with pytest.raises(datasheet.DatasheetError, match="2 input levels at tt"):
        datasheet.follower_range(tmp_path, CORNERS)


def test_follower_range_garbled_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ninput_range,tt,1.0,mV,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="not an input_range figure"):
        datasheet.follower_range(tmp_path, CORNERS)


def test_area_split():
    config = {"top": {"name": "top"}, "library": ["top_pair", "top_cc"]}
    report_ = {"figures": {"top.area_um2": 1000.0, "top_pair.area_um2": 300.0, "top_cc.area_um2": 200.0}}
    text = datasheet.area_split(report_, config)
    for area, share in (("300.0", "30"), ("200.0", "20"), ("500.0", "50"), ("1,000", "100")):
        assert f"     - {area}\n     - {share}\n" in text + "\n", (area, text)
    report_["figures"]["top_pair.area_um2"] = 900.0
    with pytest.raises(datasheet.DatasheetError, match="more than its 1000.0 um2"):
        datasheet.area_split(report_, config)
    del report_["figures"]["top_cc.area_um2"]
    with pytest.raises(datasheet.DatasheetError, match="no area of top_cc"):
        datasheet.area_split(report_, config)


def test_monte_carlo_at_one_corner_is_named(project):
    rows = ["row,where,value,unit,netlist", 'offset,"ss_hot, 3sigma of 300 samples",-3.6,mV,layout',
            'offset,"ss_hot, 3sigma of 300 samples",3.4,mV,layout']
    (project / "mc" / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    assert generate(project) == 0
    text = " ".join(written(project).split())
    assert "dc --samples 300 --corner ss_hot``)" in text
    assert "300 samples at ss_hot, against 30" in text


def test_device_table_from_a_sizing(tmp_path, root):
    table = datasheet.device_table(root / "blocks" / "opamp" / "sizing_compact.toml")
    assert "sg13_lv_nmos" in table and "cap_cmim" in table
    (tmp_path / "sizing.toml").write_text("[pair]\nlength = 1.0\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.device_table(tmp_path / "sizing.toml")
