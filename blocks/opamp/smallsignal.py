"""Loop gain of the op-amp follower from ngspice operating points, by nodal analysis in numpy.

The loop is broken at INN: the input pair's INN gate is driven with a unit source and OUT carries
the gate capacitance that INN would put on it. Every device is a gm, gds, gmb source with the
model's whole intrinsic charge matrix, so the transcapacitances of long devices in moderate
inversion are kept, plus its overlap and junction capacitances. VDD, VSS, IBIAS and INP are AC
ground."""

import math
from dataclasses import dataclass

import numpy as np

GROUND = ("VDD", "VSS", "IBIAS", "INP", "0")
DRIVEN = "INN"
FREQUENCIES = np.logspace(0, 10, 801)


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mos:
    """Small-signal parameters of one device (all its units together)."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    gm: float
    gds: float
    gmb: float
    charge: tuple
    overlap_source: float
    overlap_drain: float
    junction_source: float
    junction_drain: float

    @property
    def gate_capacitance(self):
        return self.charge[1][1] + self.overlap_source + self.overlap_drain


@dataclass(frozen=True)
class Figures:
    dc_gain_db: float
    ugb_mhz: float
    pm_deg: float


def loop_gain(devices, resistors, capacitors, frequencies=FREQUENCIES):
    """T(f) = -v(OUT) / v(INN) with INN driven; resistors and capacitors are (a, b, value)."""
    nodes = sorted({net for item in devices for net in (item.drain, item.gate, item.source, item.body)}
                   | {net for a, b, _ in list(resistors) + list(capacitors) for net in (a, b)}
                   | {"OUT", "VSS"})
    unknown = [net for net in nodes if net not in GROUND and net != DRIVEN]
    index = {net: position for position, net in enumerate(nodes)}
    size = len(nodes)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def two_terminal(matrix, a, b, value):
        i, j = index[a], index[b]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value

    for device in devices:
        d, g, s, b = (index[net] for net in (device.drain, device.gate, device.source, device.body))
        for row, sign in ((d, 1.0), (s, -1.0)):
            conductance[row, g] += sign * device.gm
            conductance[row, d] += sign * device.gds
            conductance[row, b] += sign * device.gmb
            conductance[row, s] -= sign * (device.gm + device.gds + device.gmb)
        # charge[x][y] is dQx/dVx on the diagonal and -dQx/dVy off it, terminals in d g s b order
        terminals = (d, g, s, b)
        for x, row in enumerate(device.charge):
            for y, value in enumerate(row):
                capacitance[terminals[x], terminals[y]] += value if x == y else -value
        two_terminal(capacitance, device.gate, device.source, device.overlap_source)
        two_terminal(capacitance, device.gate, device.drain, device.overlap_drain)
        two_terminal(capacitance, device.source, device.body, device.junction_source)
        two_terminal(capacitance, device.drain, device.body, device.junction_drain)
    for a, b, value in resistors:
        two_terminal(conductance, a, b, 1.0 / value)
    for a, b, value in capacitors:
        two_terminal(capacitance, a, b, value)

    # the load that INN puts on OUT once the loop is closed
    inputs = [device for device in devices if device.gate == DRIVEN]
    if not inputs:
        raise LoopError("no device has its gate on INN")
    two_terminal(capacitance, "OUT", "VSS",
                 sum(device.gate_capacitance for device in inputs))

    solve = [index[net] for net in unknown]
    drive = index[DRIVEN]
    out = unknown.index("OUT")
    omega = 2j * math.pi * np.asarray(frequencies)[:, None, None]
    admittance = conductance[None] + omega * capacitance[None]
    matrix = admittance[:, solve][:, :, solve]
    right = -admittance[:, solve, drive][:, :, None]
    return -np.linalg.solve(matrix, right)[:, out, 0]


def figures(gains, frequencies=FREQUENCIES, gain_at=10.0):
    """DC gain at `gain_at`, the first 0 dB crossing and the phase margin there."""
    magnitude = np.abs(gains)
    if magnitude[0] <= 1.0:
        raise LoopError("the loop gain starts below 0 dB")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise LoopError("the loop gain never falls to 0 dB")
    high = below[0]
    low = high - 1
    # interpolate on log axes
    fraction = -math.log(magnitude[low]) / (math.log(magnitude[high]) - math.log(magnitude[low]))
    ugb = math.exp(math.log(frequencies[low]) + fraction * (math.log(frequencies[high]) - math.log(frequencies[low])))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    crossing = phase[low] + fraction * (phase[high] - phase[low])
    gain = np.interp(math.log(gain_at), np.log(frequencies), 20 * np.log10(magnitude))
    return Figures(float(gain), ugb / 1e6, 180.0 + float(crossing))
