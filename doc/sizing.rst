Op-amp sizing
=============

The two-stage op-amp is sized by ``blocks.opamp.sizing`` from the inversion-coefficient (ACM)
equations and from ngspice operating points of its own netlist. The result is committed as
``blocks/opamp/sizing.toml``. ``make`` only reads that file. ``make sizing`` reruns the sizing into
``build/sizing/opamp.toml``, and ``tests/test_sizing.py`` checks that the rerun gives the same sizes.

Device characterisation
-----------------------

``make characterise`` sweeps the gate of an lv NMOS and an lv PMOS (10 um in two fingers, 0.4 V
across drain and source, bulk on source) at lengths of 0.5, 1, 2, 4 and 8 um, at every corner of the
specification. The slope factor n comes from the weak-inversion peak of gm/ID, and the specific
current per square from the moderate-inversion points, where
gm/ID = (gm/ID)max x 2 / (1 + sqrt(1 + i)). The same run measures the rppd sheet and end resistance
and the cap_cmim capacitance per area. The table is ``spurtile/sizing/devices.toml``. At tt it gives:

.. list-table::
   :header-rows: 1

   * - Device
     - n
     - Specific current per square
   * - lv NMOS, L = 4 um
     - 1.218
     - 202 nA
   * - lv NMOS, L = 8 um
     - 1.217
     - 204 nA
   * - lv PMOS, L = 0.5 um
     - 1.251
     - 51 nA

rppd comes out at 257 ohm per square with 70 ohm um at the two heads, and cap_cmim at
1.516 fF/um2. The fitted gm of an NMOS 20/8 um at 5 uA (inversion level 9.8) is 74.0 uS, which a test
compares with ngspice's own gm of the same device.

Choices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Length
     - Inversion level
     - Reason
   * - M1, M2
     - 4 um
     - 20
     - Gain at 125 C needs a long input pair, but at 8 um its gate capacitance loads OUT (through INN)
       and its own transit frequency falls to the loop's bandwidth. A fairly strong inversion level
       keeps VGS high, which leaves M2 in saturation with the input at 0.9 V.
   * - M3, M4, M6
     - 0.5 um
     - 5
     - The PMOS devices barely load the gain, and a short M6 keeps the gate capacitance on N2 small
       (it falls with L squared at a fixed inversion level). Level 5 keeps VSG3 low for the same
       headroom and gives M3 and M4 enough area for the offset row.
   * - M5, M7, M8
     - 8 um
     - 20 (M8)
     - M7 sets the second-stage gain. All three share one unit, so the currents stand exactly in the
       ratio of their unit counts.

Widths follow from W = ID L / (i Isq) at tt and are rounded up to 0.5 um fingers. The input pair has
four units per device (ABBA and BAAB rows) and the mirror two (one ABBA row). M6 is built from M3's
unit, and the offset rule (W/L)6 / (W/L)3 = 2 (W/L)7 / (W/L)5 fixes its unit count, so M3, M4 and M6
run at one current per square. The tail and sink counts are chosen so that this count is whole.

Headroom
--------

Every candidate is simulated as a follower with the input at 0.4, 0.6 and 0.9 V at all seven corners.
It is kept only when M1 and M2 stay above the model's saturation voltage at 0.9 V, the follower error
stays within 1.5 mV at all three inputs, and the supply current stays within 240 uA. M5 is not held in
saturation at 0.4 V. With the input there, the tail node sits 55 to 140 mV below M5's saturation
voltage and the tail current drops by 16 to 46 percent (ss_cold is worst). We accept this because
the first stage stays balanced, so the follower error at 0.4 V is only -0.22 to -0.91 mV against
the 2 mV of the input_range row. Keeping M5 saturated would need bias devices in weak inversion at
8 um, several thousand um2 for M7 alone, or a shorter bias length, which costs the gain row its
margin at the hot corners.

Compensation
------------

The sizing rebuilds the follower's small-signal model from each device's gm, gds, gmb, its whole
intrinsic charge matrix, its overlap capacitances and its junction capacitances, taken from the
ngspice operating point at every corner. The loop is broken at INN, and OUT carries the gate load of
INN. Rc and Cc take the corner's rppd and cap_cmim values from the table. The model's loop gain gives
the DC gain, the unity-gain bandwidth and the phase margin (``blocks/opamp/smallsignal.py``).

The sizing walks the tail and sink counts upwards in whole reference units, in order of supply
current. For each it searches Cc in pairs of 8 x 8 um plates and Rc in 1 x 4 um segments, and keeps
the fewest plates that reach 60 degrees (55 plus a 5 degree guard for extraction) and 23 MHz (20 MHz
plus 15 percent) at every corner, with the Rc that leaves the widest worst margin. The gain must reach
60.5 dB. Twelve candidates failed on phase margin or bandwidth before 6 tail and 12 sink units
(60 uA and 120 uA) met every target, with 16 plates (1.55 pF at tt) and 2 segments (2.2 kohm at tt).

The course notes' start point, Cc = (gm1/gm6) CL and Rc = 1/gm6, is evaluated for the record. The
notes' compensation summary puts it near 45 degrees. Here it gives 0.30 pF and 438 ohm at tt, and
the loop has no phase margin at all, on the sizing's model and on the loop testbench alike
(``python3 -m tools.start_point`` draws that Cc as one 14.15 um plate and that Rc as one 1.43 um
segment and runs the loop testbench).

.. list-table::
   :header-rows: 1

   * - Corner
     - Notes' start, model
     - Notes' start, loop testbench
     - Committed sizing, model
     - Committed sizing, loop testbench
   * - tt
     - -4.1 deg at 65.8 MHz
     - -3.7 deg at 69.0 MHz
     - 69.6 deg at 36.5 MHz
     - 72.2 deg at 37.0 MHz
   * - ss_hot
     - -3.4 deg at 51.9 MHz
     - -0.4 deg at 52.9 MHz
     - 74.7 deg at 23.5 MHz
     - 77.0 deg at 23.7 MHz
   * - ff_cold
     - -5.9 deg at 79.3 MHz
     - -7.9 deg at 85.2 MHz
     - 60.6 deg at 52.1 MHz
     - 63.5 deg at 53.5 MHz

The model agrees with the loop testbench within 0.02 dB of gain and 3 percent of bandwidth at the
committed sizing, and it gives 2 to 3 degrees less phase margin than the testbench's
double-injection probe. The model and start-point figures are those of ``blocks/opamp/sizing.toml``.
The testbench figures of the committed sizing come from ``signoff run signoff/opamp.toml`` on the
schematic at commit affc6d5 (its CI run), and those of the start point from
``python3 -m tools.start_point`` on the same sizing.
