"""Numbers read from run logs and tables, refused with the place they came from."""

import math
import tomllib


def number(text, where, error=ValueError):
    """A finite float from `text`, or `error` naming `where`."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value


def read_toml(path, error=ValueError):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path} is not valid TOML: {failure}") from None
