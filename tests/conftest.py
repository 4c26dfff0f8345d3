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


OPAMP_BENCHES = ("loop", "dc", "swing")


def opamp_benches(folder, cell_text, osdi=(), benches=OPAMP_BENCHES):
    """Figures of the op-amp's benches at tt with `cell_text` as the netlist of cell opamp."""
    from blocks.opamp import sizing
    from spurtile.sizing import spice
    corner = spice.corner("tt", sizing.LIMITS)
    found = {}
    for bench in benches:
        deck = spice.bench(ROOT / "benches" / "opamp" / f"{bench}.sp", corner, cell_text)
        found.update(spice.run(deck, Path(folder) / bench, osdi=osdi))
    return found


@pytest.fixture(scope="session")
def opamp_tt(tmp_path_factory):
    """The transistor-level figures at tt, on the schematic netlist that make writes."""
    netlist = ROOT / "build" / "spice" / "opamp.spice"
    assert netlist.is_file(), "build/spice/opamp.spice is missing; make builds it"
    return opamp_benches(tmp_path_factory.mktemp("opamp_tt"), netlist.read_text())
