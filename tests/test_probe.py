import random

import pytest

from spurtile.pattern import PatternError
from tools import probe_arrays


def report(drc="pass", lvs="pass", items=()):
    checks = {"drc": {"status": drc, "items": [{"name": "a/NW.d", "status": "pass", "text": ""}]},
              "lvs": {"status": lvs, "items": list(items)}}
    return {"checks": checks}


def test_clean_report_has_no_failures():
    assert probe_arrays.failures(report(items=[{"name": "a", "status": "pass", "text": "match"}])) == {}


def test_failed_item_is_named_by_cell():
    failed = probe_arrays.failures(report(lvs="fail", items=[{"name": "b", "status": "fail", "text": "2 in the layout"}]))
    assert list(failed) == ["b"] and "2 in the layout" in failed["b"][0]


def test_missing_check_fails():
    broken = report()
    del broken["checks"]["lvs"]
    with pytest.raises(ValueError, match="no lvs"):
        probe_arrays.failures(broken)


def test_failed_check_without_failed_item_fails():
    with pytest.raises(ValueError, match="no failed item"):
        probe_arrays.failures(report(lvs="error"))


def test_draws_repeat_for_a_seed():
    def names(seed):
        rng, drawn = random.Random(seed), []
        for index in range(20):
            try:
                drawn.append(probe_arrays.describe(probe_arrays.draw_description(rng, index)))
            except PatternError as error:
                drawn.append(str(error))
        return drawn
    assert names(7) == names(7)
    assert names(7) != names(8)


def test_random_sizings_repeat_for_a_seed_and_stay_on_grid():
    from tools import probe_sizings
    first, again = probe_sizings.opamp_sizing(random.Random(7)), probe_sizings.opamp_sizing(random.Random(7))
    assert first == again
    for section in ("pair", "load", "m6", "bias"):
        for key in ("finger", "length"):
            assert abs(first[section][key] / 0.005 - round(first[section][key] / 0.005)) < 1e-6
    assert first["pair"]["units"] % 2 == 0 and first["bias"]["sink_units"] % 2 == 0


def test_refused_sizing_is_scored_with_its_reason(tmp_path, monkeypatch):
    from tools import probe_sizings

    def refuse(layout, block):
        raise ValueError("no room")
    monkeypatch.setattr(probe_sizings.opamp_floorplan, "draw", refuse)
    assert probe_sizings.try_one(3, tmp_path) == (3, "refused", "no room")


# (low, high) of every drawn value of the sampler's sizing, by section
SAMPLER_RANGES = {
    "switch": {"units": (2, 8), "finger": (0.5, 4), "length": (0.13, 1)},
    "boost": {"finger": (0.3, 2), "length": (0.13, 1), "charge_units": (1, 3), "top_units": (1, 3),
              "pull_units": (1, 3)},
    "stack": {"finger": (0.3, 2), "length": (0.13, 1), "cascode_units": (1, 3), "off_units": (2, 4)},
    "pull": {"finger": (0.3, 2), "length": (0.13, 1), "kick_units": (1, 4), "follow_units": (1, 4),
             "pass_units": (1, 4), "wide_units": (1, 4)},
    "rpass": {"width": (0.5, 2), "length": (1, 12), "segments": (1, 3)},
    "weak": {"finger": (0.3, 2), "length": (0.5, 4), "input_units": (1, 2), "narrow_units": (1, 2)},
    "logic_n": {"finger": (0.3, 2), "length": (0.13, 1)},
    "logic_p": {"finger": (0.3, 2), "length": (0.13, 1), "pass_units": (1, 4)},
    "delay": {"finger": (0.3, 2), "length": (0.13, 2)},
    "cboost": {"side": (5, 25)}, "chold": {"side": (4, 20)}, "cdelay": {"side": (3, 12)}, "cbottom": {"side": (2, 8)},
}


@pytest.mark.parametrize("seed", range(20))
def test_random_sampler_sizings_stay_on_grid_and_in_range(seed):
    from tools import probe_sizings
    drawn = probe_sizings.sampler_sizing(random.Random(seed))
    for section, ranges in SAMPLER_RANGES.items():
        for key, (low, high) in ranges.items():
            value = drawn[section][key]
            assert low <= value <= high, (section, key, value)
            if key.endswith("units") or key == "segments":
                assert isinstance(value, int), (section, key, value)
            else:
                assert abs(value / 0.005 - round(value / 0.005)) < 1e-6, (section, key, value)
    assert drawn["switch"]["units"] % 2 == 0 and drawn["stack"]["off_units"] % 2 == 0


def test_random_sampler_sizings_repeat_for_a_seed_and_keep_the_rest():
    from blocks.sampler import cells
    from tools import probe_sizings
    first, again = probe_sizings.sampler_sizing(random.Random(7)), probe_sizings.sampler_sizing(random.Random(7))
    assert first == again
    assert first != probe_sizings.sampler_sizing(random.Random(8))
    committed = cells.read_sizing()
    assert {section: first[section] for section in committed if section not in SAMPLER_RANGES} == \
        {section: committed[section] for section in committed if section not in SAMPLER_RANGES}


def test_sampler_cells_are_named_by_seed(tmp_path, monkeypatch):
    from tools import probe_sizings
    seen = {}

    def refuse(layout, block):
        seen.update(block=block.name, arrays=sorted(instance.cell.name for instance in block.instances))
        raise ValueError("no room")
    monkeypatch.setattr(probe_sizings.sampler_floorplan, "draw", refuse)
    assert probe_sizings.try_one(12, tmp_path, "sampler") == (12, "refused", "no room")
    assert seen["block"] == "probe_012" and "probe_012_switch" in seen["arrays"]
    assert all(name.startswith("probe_012_") for name in seen["arrays"])


def test_unknown_block_fails(capsys):
    from tools import probe_sizings
    with pytest.raises(SystemExit) as raised:
        probe_sizings.main(["--block", "bandgap", "--count", "1"])
    assert raised.value.code != 0 and "bandgap" in capsys.readouterr().err


def write_report(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    return path


def test_drc_failures_of_the_sizings_are_named_by_cell(tmp_path):
    import json
    from tools import probe_sizings
    items = [{"name": "probe_004/V3.b", "status": "fail", "text": "1 of V3.b at (76.142, 17.215)"},
             {"name": "probe_009/M1.b", "status": "pass", "text": ""}]
    path = write_report(tmp_path, json.dumps({"checks": {"drc": {"status": "fail", "items": items}}}))
    failed = probe_sizings.read_drc(path, ["probe_004", "probe_009"])
    assert failed == {"probe_004": ["drc: probe_004/V3.b: 1 of V3.b at (76.142, 17.215)"]}


@pytest.mark.parametrize("text", [None, "{not json", '{"checks": {"lvs": {"status": "pass", "items": []}}}',
                                  '{"checks": {"drc": {"status": "pass", "items": '
                                  '[{"name": "probe_004", "status": "pass", "text": ""}]}}}'])
def test_missing_or_garbled_drc_report_fails(tmp_path, text):
    # the last report judges probe_004 but leaves out probe_009
    from tools import probe_sizings
    path = tmp_path / "report.json" if text is None else write_report(tmp_path, text)
    with pytest.raises(RuntimeError):
        probe_sizings.read_drc(path, ["probe_004", "probe_009"])


class InlinePool:
    """A process pool that maps in this process, so that the patched functions are the ones called."""

    def __init__(self, workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *raised):
        return False

    def map(self, function, *arguments):
        return map(function, *arguments)


def test_sizings_failing_the_own_rules_are_counted(tmp_path, monkeypatch, capsys):
    from pathlib import Path

    from spurtile.checks import rules
    from tools import probe_sizings

    def check(gds, layer_map):
        cell = Path(gds).stem
        if cell == "probe_006":
            raise rules.RuleError(f"{gds} has 2 top cells, not one")
        passed = cell != "probe_005"
        return [rules.Finding(cell, "LU.b", "largest distance", 12.0 if passed else 24.5, "at most 20 um", passed,
                              "" if passed else "(3.000, 4.000)")]
    monkeypatch.setattr(probe_sizings, "ProcessPoolExecutor", InlinePool)
    monkeypatch.setattr(probe_sizings, "try_one", lambda seed, folder, block: (seed, "match", ""))
    monkeypatch.setattr(probe_sizings, "drc", lambda folder, names, config: {})
    monkeypatch.setattr(rules, "layer_map_path", lambda: tmp_path / "sg13g2.lyp")
    monkeypatch.setattr(rules, "read_layer_map", lambda path: {})
    monkeypatch.setattr(rules, "check", check)
    assert probe_sizings.main(["--count", "3", "--seed", "4", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "seed 5: rules: probe_005: LU.b: largest distance 24.500 um (at most 20 um) at (3.000, 4.000): FAIL" \
        in printed
    assert "seed 6: rules: probe_006: " in printed and "seed 4: rules" not in printed
    assert "3 drawn; 0 DRC fail, 3 match, 2 rule fail" in printed
