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
