"""Numbers read from run logs and tables, refused with the place they came from."""

import math


def number(text, where, error=ValueError):
    """A finite float from `text`, or `error` naming `where`."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value
