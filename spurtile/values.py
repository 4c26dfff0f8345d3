"""Numbers read from run logs and tables, refused with the place they came from."""

import math
import re
import tomllib

COMMIT = re.compile(r"[0-9a-f]{7,40}")
WORKING_TREE = "working-tree"


def number(text, where, error=ValueError):
    """A finite float from `text`, or `error` naming `where`."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value


def run_name(commit, error=ValueError):
    """'commit abc1234' or 'a working tree', for a document that names the run it was made from."""
    if commit != WORKING_TREE and not COMMIT.fullmatch(commit or ""):
        raise error(f"{commit!r} is not a commit hash or {WORKING_TREE}")
    return "a working tree" if commit == WORKING_TREE else f"commit {commit}"


def read_toml(path, error=ValueError):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path} is not valid TOML: {failure}") from None
