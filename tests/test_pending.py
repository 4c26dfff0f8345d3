import os
import subprocess
import sys

import pytest

from spurtile import pending

PARTS = "tests/cases/parts.toml"


def test_pending_list_parses(root):
    rows = pending.read(root / "signoff" / "pending")
    assert rows
    assert all(row.reason for row in rows)


def test_every_unbuilt_part_is_listed_and_no_built_one(root):
    rows = pending.read(root / "signoff" / "pending")
    parts = pending.read_parts(root / PARTS)
    assert pending.disagreements(rows, parts, root) == []


def test_listed_misses_still_fail(root):
    rows = [row for row in pending.read(root / "signoff" / "pending") if row.key.startswith("tests:")]
    for row in rows:
        _, suite, case = row.key.split(":")
        environment = dict(os.environ, SPURTILE_RUN_MISSES="1")
        done = subprocess.run([sys.executable, "-m", "pytest", "-q", f"tests/test_{suite}.py::{case}"],
                              cwd=root, env=environment, capture_output=True, text=True)
        # exit 1 is a failing case; 4 or 5 means the case is gone, which must not pass either
        assert done.returncode == 1, f"{row.key} no longer fails (pytest exit {done.returncode}); take it off the list"


# the reader and the part status on small project trees

def _project(tmp_path, pending_text, config_text="", files=()):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(pending_text)
    (tmp_path / "signoff" / "block.toml").write_text(config_text)
    for name in files:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    return tmp_path


CELL = {"row": "unbuilt:cell:inv", "cell": "inv"}
VIEW = {"row": "unbuilt:view:inv_lef", "path": "lef/inv.lef"}
FAULT = {"row": "unbuilt:fault:cut", "fault": "cut"}


def test_unlisted_unbuilt_part_is_caught(tmp_path):
    root = _project(tmp_path, "")
    problems = pending.disagreements(pending.read(root / "signoff/pending"), [CELL, VIEW, FAULT], root)
    assert len(problems) == 3 and all("not built" in problem for problem in problems)


def test_listed_built_part_is_caught(tmp_path):
    config = 'include = "x"\n[[cell]]\nname = "inv"\nlayout = "build/inv.gds"\n[[fault]]\nname = "cut"\n'
    root = _project(tmp_path, "unbuilt:cell:inv a\nunbuilt:view:inv_lef b\nunbuilt:fault:cut c\n", config,
                    files=["lef/inv.lef"])
    problems = pending.disagreements(pending.read(root / "signoff/pending"), [CELL, VIEW, FAULT], root)
    assert len(problems) == 3 and all("built, so" in problem for problem in problems)


def test_cell_without_layout_is_unbuilt(tmp_path):
    root = _project(tmp_path, "unbuilt:cell:inv not drawn\n", '[[cell]]\nname = "inv"\nlayout = ""\n')
    assert pending.disagreements(pending.read(root / "signoff/pending"), [CELL], root) == []


def test_unknown_unbuilt_row_is_caught(tmp_path):
    root = _project(tmp_path, "unbuilt:cell:inv a\nunbuilt:cell:nand b\n")
    problems = pending.disagreements(pending.read(root / "signoff/pending"), [CELL], root)
    assert problems == ["unbuilt:cell:nand: no such part in the architecture's tables"]


@pytest.mark.parametrize("text", ["opamp:spec:dc_gain\n", "just words here\n", "a:b:c:d:e reason\n"])
def test_garbled_row_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError):
        pending.read(path)


def test_duplicate_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("opamp:lvs one\nopamp:lvs two\n")
    with pytest.raises(pending.PendingError, match="twice"):
        pending.read(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending.read(tmp_path / "pending")


def test_part_with_two_kinds_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.built({"row": "unbuilt:cell:x", "cell": "x", "path": "x"}, tmp_path)


def test_schematic_item_row_parses(tmp_path):
    # signoff names a row held to the schematic as ROW/schematic
    path = tmp_path / "pending"
    path.write_text("sampler:spec:droop/schematic no bench yet\n")
    assert pending.read(path)[0].key == "sampler:spec:droop/schematic"
