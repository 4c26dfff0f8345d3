"""Closed guard rings: p+ substrate ties and n+ well ties."""

from dataclasses import dataclass

import klayout.db as db

from spurtile import tech
from spurtile.layout import nm, snap

WIDTH = nm(tech.RING)
GAP = nm(tech.RING_GAP)
PSD_MARGIN = nm(tech.RING_PSD)


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    inner: tuple
    outer: tuple

    @property
    def centre(self):
        """Left, bottom, right, top of the ring's centre line."""
        half = WIDTH // 2
        left, bottom, right, top = self.outer
        return left + half, bottom + half, right - half, top - half


def _loop(left, bottom, right, top, width):
    outer = db.Region(db.Box(left, bottom, right, top))
    inner = db.Region(db.Box(left + width, bottom + width, right - width, top - width))
    loop = outer - inner
    loop.merge()
    return loop


def draw(canvas, kind, net, content, gap=GAP):
    """Draw a ring of `kind` ("psub" or "nwell") around the content box and return it."""
    left, bottom, right, top = (snap(value) for value in content)
    inner = (left - gap, bottom - gap, right + gap, top + gap)
    outer = (inner[0] - WIDTH, inner[1] - WIDTH, inner[2] + WIDTH, inner[3] + WIDTH)

    activ = _loop(*outer, WIDTH)
    for polygon in activ.each():
        canvas.polygon(tech.ACTIV, polygon)
        canvas.polygon(tech.METAL1, polygon)

    if kind == "psub":
        implant = _loop(*(value + sign * PSD_MARGIN for value, sign in zip(outer, (-1, -1, 1, 1))),
                        WIDTH + 2 * PSD_MARGIN)
        for polygon in implant.each():
            canvas.polygon(tech.PSD, polygon)
    elif kind == "nwell":
        margin = nm(tech.NW_E)
        canvas.box(tech.NWELL, outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    else:
        raise ValueError(f"ring kind {kind!r} is neither psub nor nwell")

    # one row of contacts along the centre line
    size, space = nm(tech.CNT_A), nm(tech.CNT_B1)
    half = WIDTH // 2
    x0, y0, x1, y1 = outer[0] + half, outer[1] + half, outer[2] - half, outer[3] - half
    reach = size // 2
    canvas.cuts(tech.CONT, size, space, x0 - reach, y0 - reach, x1 + reach, y0 + reach)
    canvas.cuts(tech.CONT, size, space, x0 - reach, y1 - reach, x1 + reach, y1 + reach)
    clear = half + space
    canvas.cuts(tech.CONT, size, space, x0 - reach, y0 + clear, x0 + reach, y1 - clear)
    canvas.cuts(tech.CONT, size, space, x1 - reach, y0 + clear, x1 + reach, y1 - clear)

    canvas.label(tech.METAL1, net, outer[0], outer[1], outer[0] + WIDTH, outer[1] + WIDTH)
    return Ring(kind, net, inner, outer)
