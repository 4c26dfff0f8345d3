# Every fault patch named in signoff/ must still apply to the tree it plants its bug in.

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def patches():
    found = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            if "patch" in fault:
                found.add(fault["patch"])
    return sorted(found)


def dry_run(patch, folder):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the fault patches cannot be tried")
    return subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(ROOT / patch)], cwd=folder,
                          capture_output=True, text=True)


def test_configurations_name_patches():
    assert "tests/faults/delete_rc.patch" in patches()


@pytest.mark.parametrize("patch", patches())
def test_patch_applies_to_the_tree(patch):
    done = dry_run(patch, ROOT)
    assert done.returncode == 0, done.stdout + done.stderr


def test_stale_patch_is_seen(tmp_path):
    shutil.copytree(ROOT / "blocks", tmp_path / "blocks", ignore=shutil.ignore_patterns("__pycache__"))
    floorplan = tmp_path / "blocks" / "opamp" / "floorplan.py"
    text = floorplan.read_text()
    line = 'router.track(n2_track, n2_taps, "N2")'
    assert line in text
    floorplan.write_text(text.replace(line, line + "  # moved"))
    assert dry_run("tests/faults/delete_rc.patch", tmp_path).returncode != 0
