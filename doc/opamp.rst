Two-stage Miller op-amp
=======================

The op-amp is the NMOS-input two-stage amplifier of the two-stage op-amp course notes. M1 and M2 form
the input pair with the PMOS mirror M3 and M4 as load. M6 is the PMOS common-source second stage and M7
its current sink. M8 takes the 10 uA reference, and M5 and M7 mirror it in whole units. Cc, a
cap_cmim array, and Rc, an rppd string, run in series from the first-stage output N2 to OUT. The
sizes come from ``blocks/opamp/sizing.toml`` (see the sizing report, ``doc/sizing.rst``), and the
netlist is written by spurtile's netlister from the description in ``blocks/opamp/cells.py``.

The top cell is drawn from the same description by ``blocks/opamp/floorplan.py``, and every figure
below is measured on its extracted netlist, wire resistance included.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - INP
     - in
     - non-inverting input
   * - INN
     - in
     - inverting input
   * - OUT
     - out
     - output, capacitive loads only
   * - IBIAS
     - in
     - 10 uA reference current, sunk into M8
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - 0 V

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - W/L (um)
     - Drawn as
     - Design current
   * - M1, M2
     - sg13_lv_nmos
     - 32/4 each
     - 4 units of 2 x 4 um per device, rows DABBAD and DBAABD
     - 30 uA each
   * - M3, M4
     - sg13_lv_pmos
     - 60/0.5 each
     - 2 units of 2 x 15 um per device, row DABBAD
     - 30 uA each
   * - M6
     - sg13_lv_pmos
     - 240/0.5
     - 8 units of 2 x 15 um between dummies
     - 120 uA
   * - M8, M5, M7
     - sg13_lv_nmos
     - 20/8, 120/8, 240/8
     - 1, 6 and 12 units of 2 x 10 um, a row mirrored about M8 and folded into two rows
     - 10, 60 and 120 uA
   * - Rc
     - rppd
     - 2 segments of 1/4
     - between dummy segments
     - 2.2 kohm
   * - Cc
     - cap_cmim
     - 16 plates of 8 x 8
     - two rows of 8 plates
     - 1.55 pF

Layout
------

.. image:: opamp_layout.png
   :alt: layout of the op-amp top cell

The bias mirror is folded into two rows along the bottom, with M8 at the right end of the upper row.
Folding the row at M8 puts every unit of M5 and M7 over its mirror partner, so the two share their
centroid in both directions. Above a 4 um routing channel stand the input pair, the mirror load, M6,
Rc and Cc. Metal3 runs vertically and Metal4 horizontally between the arrays' own buses and trunks.
TAIL and OUT meet the bias mirror on two tracks in the channel, and NC reaches Cc's top plates on
TopMetal2. An outer p+ ring on VSS closes the cell, and the p+ rings of the pair, the bias mirror and
Rc are strapped to it on Metal1.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - bounding box
     - 194.98 x 68.00 um, 13,259 um2
   * - pins
     - INP and INN on Metal3 at the top edge, OUT and IBIAS on Metal3 at the bottom edge, VDD on a
       Metal5 track, VSS on the outer ring (Metal1)
   * - probed nets labelled
     - N1, N2 and TAIL (Metal4), NC (TopMetal2)
   * - extracted wiring capacitance
     - 892 fF over the whole cell
   * - abstract
     - ``lef/opamp.lef``, written by ``spurtile.lef`` from the GDS

The picture is ``doc/opamp_layout.png``, drawn by ``make picture`` with the kit's layer properties.

Specification
-------------

Every bench runs the op-amp into 2 pF with a 10 uA reference from VDD, both inputs at 0.6 V, at the
seven corners of the specification (tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot). The
worst figure over the corners is given with its corner. The offset is the mean plus and minus three
sigma of 30 mismatch samples at each corner. The last column is the worst figure on the schematic,
before the layout existed, for comparison.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst after extraction
     - Corner
     - Schematic
   * - dc_gain
     - at least 60 dB
     - 62.06 dB
     - ff_hot
     - 62.32 dB
   * - unity_gain_bandwidth
     - at least 20 MHz
     - 23.87 MHz
     - ss_hot
     - 23.74 MHz
   * - phase_margin
     - at least 55 deg
     - 60.22 deg
     - ff_cold
     - 63.49 deg
   * - psrr_10k
     - at least 50 dB
     - 63.86 dB
     - ss_hot
     - 64.29 dB
   * - offset
     - within 6 mV
     - -3.53 mV
     - ss_hot
     - -4.27 mV
   * - systematic_offset
     - within 1 mV
     - -0.099 mV
     - ss_cold
     - -0.159 mV
   * - input_range
     - within 2 mV
     - -0.917 mV
     - ss_hot, 0.4 V
     - -0.910 mV
   * - supply_current
     - at most 250 uA
     - 198.0 uA
     - ff_hot
     - 198.8 uA

The extracted wiring costs 3.3 degrees of phase margin at ff_cold against the schematic (63.49 to
60.22 degrees). The sizing kept a 5 degree guard band for extraction, and 5.2 degrees of it remain.

Stretch rows are printed and gate nothing. Five of them miss.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst after extraction
     - Corner
   * - psrr_1m
     - at least 30 dB
     - 26.62 dB (missed)
     - ss_hot
   * - output_swing
     - at least 1.0 V
     - 0.743 V (missed)
     - ss_hot
   * - input_noise_10k
     - at most 40 nV/sqrt(Hz)
     - 126.0 nV/sqrt(Hz) (missed)
     - ss_hot
   * - area
     - at most 3000 um2
     - 13,259 um2 (missed)
     -
   * - settling
     - at most 100 ns
     - 49.5 ns
     - ss_hot
   * - cmrr
     - at least 70 dB
     - 57.20 dB (missed)
     - ss_hot

The noise at 10 kHz is flicker noise of the input pair and the mirror, whose gate areas (128 and
30 um2) were chosen for bandwidth and offset. CMRR is limited by the tail source M5. At ss_hot its drain
sits at its saturation voltage (0.226 V against 0.230 V) with the inputs at 0.6 V, so its output
conductance nearly doubles there. The area is set by the bias mirror (6,014 um2 with its ring, 19
units of 20/8 um) and Cc (2,354 um2 for 1.55 pF), which together already exceed the 3,000 um2 row.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
     - Result after extraction
   * - swap_fingers
     - lvs of opamp_pair
     - caught
   * - halve_m6_offset
     - systematic_offset
     - caught
   * - halve_m6_sizing
     - make check-sizing
     - caught
   * - halve_m6_phase
     - phase_margin
     - survives: the worst phase margin rises from 60.22 to 62.83 degrees, and the row stays on the
       pending list
   * - delete_rc
     - phase_margin
     - caught, 39.70 degrees at ff_cold

The figures after extraction come from ``signoff run signoff/opamp.toml`` at commit ec36388 (its CI run
under ``.ci/run``), read from its spec/table.md and the loop logs of its fault runs. The schematic
column comes from the same command at commit affc6d5, before the layout existed.
