Sampler datasheet
=================

The sampler is a bootstrapped NMOS sampling switch with its hold capacitor, for 0.4 V to 0.9 V
inputs at 1 MS/s on IHP SG13G2 lv devices. It tracks while CLK is high and holds while CLK is low.
The op-amp, as a unity-gain follower, buffers the hold node. Every device is a 1.2 V device, and the
circuit keeps every gate-source, gate-drain and drain-source voltage within 1.32 V, the clock edges
and input steps included. The top cell is not laid out yet, so every figure below is taken on the
sampler's schematic with the op-amp extracted (capacitance only).

======  =========  ==========================================
Port    Direction  Meaning
======  =========  ==========================================
VIN     in         analog input, 0.4 V to 0.9 V
VHOLD   out        hold node, to the op-amp's INP
CLK     in         track when high
VDD     supply     1.2 V
VSS     supply     0 V
======  =========  ==========================================

How it works
------------

The switch MS joins VIN to VHOLD. A boost capacitor CB is charged to VDD during hold, and in track
it is placed between the bottom plate BOTTOM, which follows VIN, and the switch gate GATE, so the
gate sits about 1.1 V above the input at every level. The on-resistance then changes only with the
body effect, from about 180 ohm at 0.4 V to 200 ohm at 0.9 V at the slow hot corner.

Three things keep the devices within 1.32 V. First, the gate's pull-down stack (MCAS on VDD over
MOFF) ends on BOTTOM instead of VSS, so at the hold edge the gate falls to a bottom plate that is
still near VIN, and the cascode never sees more than VDD. Second, the boost ramps up over one to two
nanoseconds through the weak long device MIN, and the hold node follows the gate, which matters at a
track edge after VIN moved by 0.5 V during hold. Third, once the boost has ramped, the complementary
pair MPASSN and MPASSP ties BOTTOM to VIN through RPASS, so the gate follows an input that steps
during track. RPASS slows the gate on such a step to about the pace at which the hold node follows
through the switch, and a capacitor CBOT on BOTTOM sets that pace. Without them the gate ran ahead
of the hold node by 1.32 V at the slow hot corner on a 1 ns step from 0.4 V to 0.9 V.

The half-size dummy MSD, with both sides on VHOLD, turns on from the twice-delayed inverted clock
after the switch has turned off, and takes back part of the charge that MS leaves on the hold node.
The rest of that charge, and its change with the input, sets the pedestal and a part of the gain
error. The hold capacitor is sized for that gain error, and blocks/sampler/README.rst gives the
sizing, the circuit's arrays and the on-resistance bench.

Track-and-hold bench
--------------------

``benches/sampler/th.sp`` runs the sampler with the op-amp follower on a 2 pF load and a 10 uA
reference, at 1 MS/s with 1 ns edges. Ten samples hold 0.4 V, then 0.9 V, then 0.4 V again, then
the seven inner levels out of order, so 0.4 V to 0.9 V and 0.9 V to 0.4 V come in consecutive
samples with VIN changing during hold. In the 0.9 V sample the input also steps to 0.4 V 100 ns into
track and back up 100 ns later, so the switch follows it while it conducts.

Each held level is the buffered output 100 ns after the hold edge, when the follower has settled
(its step bench gives at most 49 ns). The pedestal is that level minus the output 1 ns before the
edge. The droop is the change from that same point to the end of the hold phase, scaled to 500 ns.
Linearity and gain error come from the straight line through the 0.4 V and 0.9 V levels. The first
transient runs the ten samples with steps of at most 0.5 ns. A second transient runs the first
2.15 us again, which hold the four jumps, at 10 ps for the device stress. It probes every net pair
across a gate-source, gate-drain or drain-source of a device of the sampler, and that list is
written into the deck by ``benches/sampler/stress_pairs.py`` from build/spice/sampler.spice.

Figures
-------

.. figures: written by doc/sampler_figures.py from a signoff run; do not edit
.. end of figures
