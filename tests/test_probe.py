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
    first, again = probe_sizings.sizing(random.Random(7)), probe_sizings.sizing(random.Random(7))
    assert first == again
    for section in ("pair", "load", "m6", "bias"):
        for key in ("finger", "length"):
            assert abs(first[section][key] / 0.005 - round(first[section][key] / 0.005)) < 1e-6
    assert first["pair"]["units"] % 2 == 0 and first["bias"]["sink_units"] % 2 == 0


def test_refused_sizing_is_scored_with_its_reason(tmp_path, monkeypatch):
    from tools import probe_sizings

    def refuse(layout, block):
        raise ValueError("no room")
    monkeypatch.setattr(probe_sizings.floorplan, "draw", refuse)
    assert probe_sizings.try_one(3, tmp_path) == (3, "refused", "no room")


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
