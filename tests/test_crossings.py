"""The crossing study's reader and judge, and its committed results against signoff/pending."""

import csv
import importlib.util

import pytest

from conftest import ROOT
from spurtile import pending

SPEC = importlib.util.spec_from_file_location("make_crossings", ROOT / "doc" / "make_crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

HEADER = "row,where,value,unit,netlist\n"


def config(cases=("ss_cold_1v08", "ff_hot_1v08")):
    specs = {"dc_gain": {"name": "dc_gain", "min": 60, "unit": "dB"},
             "input_range": {"name": "input_range", "min": -2, "max": 2, "unit": "mV"}}
    return {"block": "opamp", "name": "opamp_crossings", "benches": ["loop", "range"], "specs": specs,
            "cases": [{"name": name, "process": "ss", "temp": -40, "vdd": 1.08} for name in cases]}


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return crossings.read_values(path, config())


GOOD = ["dc_gain,ss_cold_1v08,62.3,dB,layout", "dc_gain,ff_hot_1v08,60.7,dB,layout",
        "input_range,ss_cold_1v08 vin=0.4,-0.8,mV,layout", "input_range,ss_cold_1v08 vin=0.9,1.5,mV,layout",
        "input_range,ff_hot_1v08 vin=0.4,-0.4,mV,layout", "input_range,ff_hot_1v08 vin=0.9,-0.6,mV,layout"]


def test_worst_point_of_a_case_is_kept_in_both_orders(tmp_path):
    for lines in (GOOD, GOOD[:2] + [GOOD[3], GOOD[2]] + GOOD[4:]):
        judged = crossings.judge(values(tmp_path, lines), config())
        entry = next(item for item in judged if item["case"] == "ss_cold_1v08" and item["row"] == "input_range")
        assert entry["value"] == 1.5 and entry["where"] == "ss_cold_1v08 vin=0.9"


@pytest.mark.parametrize("value, status", [("60.0", "met"), ("59.99", "missed")])
def test_limit_edge(tmp_path, value, status):
    lines = [GOOD[0], f"dc_gain,ff_hot_1v08,{value},dB,layout"] + GOOD[2:]
    judged = crossings.judge(values(tmp_path, lines), config())
    entry = next(item for item in judged if item["case"] == "ff_hot_1v08" and item["row"] == "dc_gain")
    assert entry["status"] == status
    assert crossings.misses(judged) == ([] if status == "met" else ["crossings:opamp:ff_hot_1v08"])


@pytest.mark.parametrize("value, status", [("2.0", "met"), ("2.01", "missed"), ("-2.01", "missed")])
def test_two_sided_limit(tmp_path, value, status):
    lines = GOOD[:5] + [f"input_range,ff_hot_1v08 vin=0.9,{value},mV,layout"]
    judged = crossings.judge(values(tmp_path, lines), config())
    entry = next(item for item in judged if item["case"] == "ff_hot_1v08" and item["row"] == "input_range")
    assert entry["status"] == status


def test_a_missed_stretch_row_is_no_miss(tmp_path):
    stretched = config()
    stretched["specs"]["dc_gain"]["stretch"] = True
    lines = [GOOD[0], "dc_gain,ff_hot_1v08,59.0,dB,layout"] + GOOD[2:]
    judged = crossings.judge(values(tmp_path, lines), stretched)
    entry = next(item for item in judged if item["case"] == "ff_hot_1v08" and item["row"] == "dc_gain")
    assert entry["status"] == "stretch, missed"
    assert crossings.misses(judged) == []


def test_a_case_without_a_row_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no figure for ff_hot_1v08 dc_gain"):
        crossings.judge(values(tmp_path, [GOOD[0]] + GOOD[2:]), config())


@pytest.mark.parametrize("line, message", [
    ("dc_gain,ss_cold_1v08,6x.1,dB,layout", "not a number"),
    ("dc_gain,ss_cold_1v08,nan,dB,layout", "not finite"),
    ("dc_gain,ss_cold_1v08,62.3,dB,schematic", "schematic netlist"),
    ("dc_gain,ss_cold_1v08,62.3,mV,layout", "is in"),
    ("gain,ss_cold_1v08,62.3,dB,layout", "no spec row"),
    ("dc_gain,tt,62.3,dB,layout", "no crossing case"),
    ("dc_gain,ss_cold_1v08,62.3,dB", "fields")])
def test_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(crossings.CrossingError, match=message):
        values(tmp_path, [line])


def test_missing_or_empty_values_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.read_values(tmp_path / "none.csv", config())
    with pytest.raises(crossings.CrossingError, match="no figure"):
        values(tmp_path, [])
    (tmp_path / "values.csv").write_text("a,b\n")
    with pytest.raises(crossings.CrossingError, match="header"):
        crossings.read_values(tmp_path / "values.csv", config())


def test_committed_configurations_cross_the_specification():
    for path in sorted((ROOT / crossings.CONFIGS).glob("*.toml")):
        read = crossings.read_config(ROOT, path.relative_to(ROOT))
        assert read["cases"] and read["benches"]


def test_a_corner_of_the_specification_is_refused(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    (tmp_path / "crossing.toml").write_text('include = "limits.toml"\n[[corner]]\nname = "tt"\n'
                                            '[[bench]]\nname = "dc"\n')
    with pytest.raises(crossings.CrossingError, match="already"):
        crossings.read_config(tmp_path, "crossing.toml")


def test_nothing_is_written_on_an_error(tmp_path, capsys):
    (tmp_path / "signoff" / "crossings").mkdir(parents=True)
    (tmp_path / "signoff" / "crossings" / "opamp.toml").write_text("include = 3\n")
    out = tmp_path / "crossings.rst"
    assert crossings.main(["--root", str(tmp_path), "--commit", "abc1234", "--read-only",
                           "--out", str(out), "--csv", str(tmp_path / "crossings.csv")]) == 2
    assert not out.exists()
    assert "nothing was written" in capsys.readouterr().err


def test_committed_misses_are_the_pending_crossing_rows():
    text = (ROOT / "doc" / "crossings.csv").read_text()
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert rows and {row["status"] for row in rows} <= {"met", "missed", "stretch, met", "stretch, missed"}
    missed = {f"crossings:{row['block']}:{row['case']}" for row in rows if row["status"] == "missed"}
    listed = {row.key for row in pending.read(ROOT / "signoff" / "pending") if row.key.startswith("crossings:")}
    assert missed == listed
    blocks = {path.stem for path in (ROOT / crossings.CONFIGS).glob("*.toml")}
    assert {row["block"] for row in rows} == blocks


@pytest.mark.parametrize("code, fails", [(0, False), (1, False), (2, True)])
def test_exit_of_signoff_sim(tmp_path, monkeypatch, code, fails):
    # signoff sim exits 1 on a missed row, and 2 when it cannot run
    class Done:
        returncode = code
        stdout = stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Done())
    study = {"benches": ["dc"], "cases": [{"name": "ss_cold_1v08"}]}
    if fails:
        with pytest.raises(crossings.CrossingError, match="exited with 2"):
            crossings.simulate(tmp_path, "signoff/crossings/opamp.toml", study, "runs")
    else:
        assert crossings.simulate(tmp_path, "signoff/crossings/opamp.toml", study, "runs") == tmp_path / "runs"
