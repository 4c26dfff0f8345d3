# A newcomer's set-up: the README's opening, its example as printed, and wrong input refused before
# anything is written.

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

README = (ROOT / "README.md").read_text()
EXAMPLE = re.search(r"## A first array\n.*?```python\n(.*?)```", README, re.S)
PRINTED = re.search(r"It prints `([^`]*)`", README)

DESCRIPTION = '''from spurtile.pattern import Device, MosArray

ARRAYS = {{"wrong": lambda: MosArray(name="wrong", polarity="nmos", width=1.0, length=0.5, pattern=["{pattern}"],
                                    devices={{"A": Device("M1", drain="D1", gate="G1", source="S"),
                                              "B": Device("M2", drain="D2", gate="G2", source="S")}},
                                    kit="{kit}")}}
'''


def environment(**changes):
    env = {key: value for key, value in os.environ.items() if key not in changes}
    env.update({key: value for key, value in changes.items() if value is not None})
    return env


def test_set_up_comes_within_the_first_forty_lines():
    lines = README.splitlines()
    start = lines.index("## Set-up")
    assert start < 40
    section = lines[start:lines.index("## A first array")]
    assert "    make" in section and "    make check" in section
    assert max(index for index, line in enumerate(lines) if line.startswith("    make")) < 40


def test_example_runs_as_printed(tmp_path):
    assert EXAMPLE and PRINTED, "the README lost its example or the line it prints"
    done = subprocess.run([sys.executable, "-c", EXAMPLE.group(1)], cwd=tmp_path, capture_output=True, text=True,
                          env=environment(PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == PRINTED.group(1)
    assert (tmp_path / "first_pair.gds").stat().st_size > 0
    assert ".subckt first_pair" in (tmp_path / "first_pair.spice").read_text()


def make_copy(tmp_path):
    """The Makefile and pyproject.toml alone, so that whatever make writes shows in an empty folder."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    return sorted(path.name for path in tmp_path.iterdir())


@pytest.mark.parametrize("root, says", [(None, "PDK_ROOT is not set"), ("empty", "holds no ihp-sg13g2 kit")])
def test_missing_kit_stops_make_before_it_writes(root, says, tmp_path):
    before = make_copy(tmp_path)
    if root:
        (tmp_path / root).mkdir()
        before = sorted(path.name for path in tmp_path.iterdir())
    done = subprocess.run(["make", "-C", str(tmp_path)], capture_output=True, text=True,
                          env=environment(PDK_ROOT=str(tmp_path / root) if root else None))
    assert done.returncode != 0 and says in done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == before


def build(tmp_path, pattern="DABBAD", kit="ihp-sg13g2"):
    description = tmp_path / "wrong.py"
    description.write_text(DESCRIPTION.format(pattern=pattern, kit=kit))
    return subprocess.run([sys.executable, "-m", "spurtile.build", str(description), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("pattern, kit, says", [
    ("DABBAD", "nokit", "kit 'nokit' is not on this machine"),
    ("DAXBD", "ihp-sg13g2", "letter 'X' has no device"),
])
def test_wrong_description_is_refused_and_writes_nothing(pattern, kit, says, tmp_path):
    done = build(tmp_path, pattern, kit)
    assert done.returncode == 2
    assert says in done.stderr and "nothing was written" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "out").exists()


def test_missing_description_file_is_refused(tmp_path):
    done = subprocess.run([sys.executable, "-m", "spurtile.build", str(tmp_path / "none.py"), "--out",
                           str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "no description file" in done.stderr
    assert not (tmp_path / "out").exists()


def test_build_ends_with_where_its_results_went(tmp_path):
    done = build(tmp_path)
    assert done.returncode == 0, done.stderr
    out = tmp_path / "out"
    assert done.stdout.splitlines()[-1] == (f"build: 1 cell; GDS in {out / 'gds'}/, SPICE in {out / 'spice'}/, "
                                            f"CDL in {out / 'cdl'}/, 0 LEF abstracts in {out / 'lef'}/")
    assert (out / "gds" / "wrong.gds").is_file() and (out / "spice" / "wrong.spice").is_file()
