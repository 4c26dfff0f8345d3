import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN_MISSES = "SPURTILE_RUN_MISSES"


def listed_misses():
    from spurtile import pending
    misses = set()
    for row in pending.read(ROOT / "signoff" / "pending"):
        if row.key.startswith("tests:"):
            _, suite, case = row.key.split(":")
            misses.add((f"test_{suite}.py", case))
    return misses


def pytest_collection_modifyitems(config, items):
    # A listed miss is left out of the ordinary run; test_pending runs it alone and expects it to fail.
    if os.environ.get(RUN_MISSES):
        return
    misses = listed_misses()
    kept, dropped = [], []
    for item in items:
        case = item.name.split("[")[0]
        (dropped if (Path(item.fspath).name, case) in misses or (Path(item.fspath).name, item.name) in misses
         else kept).append(item)
    if dropped:
        config.hook.pytest_deselected(items=dropped)
        items[:] = kept


@pytest.fixture
def root():
    return ROOT
