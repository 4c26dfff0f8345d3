"""Routed cells of the regression set in signoff/arrays.toml, drawn to try the route helper's edges.

close_taps puts two or three Metal3 risers of one net on each Metal4 track, at distances around the Via3
pitch (0.19 um cut and 0.22 um space, so 0.41 um):

| Net | Taps from its riser (um) | Via3 cuts that the router draws |
|---|---|---|
| NC | 0, 0.405, 0.81 | one, since each step is under the pitch |
| NB | 0, 0.41 | two, 0.22 um apart, exactly the kit's Vn.b |
| NA | 0, 0.265 | one; op-amp variant opamp_v7 once drew two here, 0.075 um apart |

Each extra tap is a Metal3 stub that rises 1 um from the track, as Cc's OUT wire does above the op-amp's
OUT track."""

from spurtile import build, tech
from spurtile.block import Block, Instance
from spurtile.layout import Canvas, nm
from spurtile.pattern import Device, MosArray
from spurtile.route import WIRE, Router

OFFSETS = {"NC": [0, nm(0.405), nm(0.81)], "NB": [0, nm(0.41)], "NA": [0, nm(0.265)]}
STUB = nm(1.0)
PITCH = nm(3.0)          # between the tracks, over a stub and the Metal3 spacing


def taps_array():
    return MosArray(
        name="close_taps_nmos", polarity="nmos", width=1.0, length=0.5, pattern=["DABCD"],
        devices={"A": Device("MA", drain="NA", gate="G", source="VSS"),
                 "B": Device("MB", drain="NB", gate="G", source="VSS"),
                 "C": Device("MC", drain="NC", gate="G", source="VSS")})


def close_taps():
    array = taps_array()
    return Block("close_taps", ["NA", "NB", "NC", "G", "VSS"],
                 [Instance("N", array, {net: net for net in array.ports})])


def draw(layout, block):
    """The array with its three drain nets on tracks above it, the rightmost riser on the lowest track so
    that no stub passes beside the riser of another net."""
    canvas = Canvas(layout, block.name)
    router = Router(canvas)
    instance = block.instances[0]
    placed = router.place("N", build.draw(layout, instance.cell), 0, 0, instance.nets)
    nets = sorted(OFFSETS, key=lambda net: -placed.riser(net)[0])
    for index, net in enumerate(nets):
        y = placed.box.top + (index + 1) * PITCH
        x = router.rise(placed, net, y)
        taps = [x + offset for offset in OFFSETS[net]]
        for tap in taps[1:]:
            router.wire(tech.METAL3, (tap, y), (tap, y + STUB), net=net)
        router.track(y, taps, net)
        router.label(tech.METAL4, net, x, y)
    gate_x = router.rise(placed, "G", placed.box.bottom - PITCH)
    router.label(tech.METAL3, "G", gate_x, placed.box.bottom - PITCH)
    left, bottom, _, top = placed.ring
    router.label(tech.METAL1, "VSS", left, (bottom + top) // 2, nm(tech.RING))
    router.verify(block.name)
    canvas.merge()
    layout.update()
    return canvas.cell


ARRAYS = {}
BLOCKS = {"close_taps": (close_taps, draw)}
