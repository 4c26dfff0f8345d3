Sampler datasheet
=================

The sampler is a bootstrapped NMOS sampling switch with its hold capacitor, for 0.4 V to 0.9 V
inputs at 1 MS/s on IHP SG13G2 lv devices. It tracks while CLK is high and holds while CLK is low.
The op-amp, as a unity-gain follower, buffers the hold node. Every device is a 1.2 V device, and the
circuit keeps every gate-source, gate-drain and drain-source voltage within 1.32 V, the clock edges
included, for input steps that take at least 1 ns for 0.5 V. The figures of the Figures section are
taken after extraction of both cells (capacitance only), and the earlier studies below name the
netlists that they ran on.

Every figure is for VIN driven by an ideal voltage source. After CLK falls, while the gate is still
coming down and the switch conducts, the boost network draws charge from VIN, more at 0.9 V than at
0.4 V. A source impedance turns that charge into a dip of VIN that the switch passes to the hold
node, so it lowers the held level and adds to the gain error and the pedestal. With a 50 ohm source
the pedestal misses its stretch row at every corner, and with 300 ohm, or with the op-amp as a
follower driving VIN, the gain_error row fails. The figures also hold only for the 500 ns track
phase of the 1 MS/s clock, because the boosted gate leaks while CLK is high. With CLK held high for
50 us at ff_hot the on-resistance row fails.

======  =========  ==========================================================
Port    Direction  Meaning
======  =========  ==========================================================
VIN     in         analog input, 0.4 V to 0.9 V, from a low-impedance source
VHOLD   out        hold node, to the op-amp's INP
CLK     in         track when high
VDD     supply     1.2 V
VSS     supply     0 V
======  =========  ==========================================================

How it works
------------

The switch MS joins VIN to VHOLD. A boost capacitor CB is charged to VDD during hold, and in track
it is placed between the bottom plate BOTTOM, which follows VIN, and the switch gate GATE, so the
gate sits about 1.1 V above the input at every level. The on-resistance then changes only with the
body effect, from about 195 ohm at 0.4 V to 230 ohm at 0.9 V at the slow hot corner after extraction.

Three things keep the devices within 1.32 V. First, the gate's pull-down stack (MCAS on VDD over
MOFF) ends on BOTTOM instead of VSS, so at the hold edge the gate falls to a bottom plate that is
still near VIN, and the cascode never sees more than VDD. Second, at the track edge MWIDE holds
BOTTOM at VSS for a first delay while the gate, at about 1.1 V, lets the hold node move towards the
new input. One gate delay after MWIDE lets go, the complementary pair MPASSN and MPASSP ties BOTTOM
to VIN through RPASS, and RPASS with the capacitance on BOTTOM (a small plate CBOT and the layout's
own wiring) lifts the bottom plate and the gate over about half a nanosecond. The hold node follows the gate, which matters at a track edge after
VIN moved by 0.5 V during hold. Third, the same path makes the gate follow an input that steps
during track, later than the input and sooner than the hold node, which lags the input through the
switch. Without RPASS and CBOT the schematic's gate ran 1.32 V above the hold node at the slow hot
corner on a 1 ns step from 0.4 V to 0.9 V. After extraction the balance moved the other way. The
layout adds about 57 fF on BOTTOM, and with the schematic's 8 um RPASS and 5 um CBOT the bottom plate
lagged a falling input by 0.27 V at ss_hot, so the gate ran 1.339 V above VIN. We ran signoff's ss_hot
stress deck for those extracted netlists outside CI with only the RPASS and CBOT lines changed. With
RPASS at 3 um and CBOT a 3 um plate, GATE to VIN fell to 1.285 V, and GATE to VHOLD, the pair that
a rising step stresses, went from 1.174 V to 1.166 V, so those are the sizes now. RPASS alone mattered little
(1.311 V at 2 um, 1.313 V at 4 um and 1.328 V at 6 um, each with the 5 um CBOT), because the pass
pair's own resistance is in series with it.

The pair used to wait for a second delay. For 3.9 ns (ff_cold) to 8.5 ns (ss_hot) of every track
phase the bottom plate then hung on the weak long device MIN alone, which lifted it and boosted the
gate but could not pull it down with a falling input. A fall that started in the last nanoseconds
of that window put 1.375 V from GATE to VIN at ss_hot. The pair is now enabled by NOR(CLKB, CLKBD),
the same delayed clock that releases MWIDE, so the gap is the NOR's own delay (0.10 to 0.23 ns) at
every corner, and the bottom plate has not left VSS before the strong path holds it.

The half-size dummy MSD, with both sides on VHOLD, turns on from the twice-delayed inverted clock
after the switch has turned off, and takes back part of the charge that MS leaves on the hold node.
The rest of that charge, and its change with the input, sets the pedestal and a part of the gain
error. The hold capacitor is sized for that gain error, and blocks/sampler/README.rst gives the
sizing, the circuit's arrays and the on-resistance bench.

Layout
------

.. image:: sampler_layout.png
   :alt: The sampler's top cell: NMOS arrays along the bottom, the routing channel, the PMOS arrays and
         plates above it, and the hold capacitor at the right

The NMOS arrays stand in a row along the bottom, with the switch at the right, and the PMOS arrays,
the delay plates, CBOT and the boost plate stand in a row above a channel of Metal4 tracks. The hold
capacitor's four plates stand at the right, mirrored so that the bus of the hold node is their lowest
one, level with the switch's VHOLD trunk. The hold node is a single TopMetal2 wire, 8.3 um long, from
the switch to that bus, and it never enters the channel, so no clock or boosted net runs beside it.
GATE takes the channel's top track with an empty track on either side, and TOP reaches the boost
plate over the upper row on TopMetal2. The README's section on the sampler top cell describes the
floorplan in full.

The cell is 164.5 um by 65.8 um, 10,829 um2.

==============================================  ==========  ========
Part                                            Area (um2)  Share
==============================================  ==========  ========
plates (boost, hold, delay and CBOT arrays)     3,472       32 %
MOS and rppd arrays with their rings            1,334       12 %
channel, gaps and outer ring                    6,023       56 %
==============================================  ==========  ========

The MIM itself is 2,155 um2, of which the hold plates take 1,296 um2 and the boost plate 650 um2.

The area row (1,500 um2, stretch) is missed by a factor of 7.2, and it cannot be met with this
circuit. The hold capacitance is set by the gain error aim (1.73 pF), and the boost plate by the
on-resistance with the layout's parasitics, so the two plates alone take 1,946 um2 of MIM. Packing
the arrays under the plates and closing the channel would bring the cell towards the plates' own
arrays (3,472 um2), still more than twice the row.

Boosted node
------------

Extraction puts the capacitance below on GATE and TOP, from ``python3 -m blocks.sampler.parasitics``
on the netlist of the signoff run named in the Figures section. A capacitor between GATE and TOP is
inside the boosted node and is not counted.

=====================================  ==========
Far net                                Capacitance
=====================================  ==========
VSS (the substrate included)           18.7 fF
BOTTOM                                 7.4 fF
PGATE                                  7.1 fF
VDD                                    4.7 fF
CASC                                   3.1 fF
CLKB                                   2.9 fF
CLKBDD                                 2.8 fF
CLK                                    2.1 fF
VIN                                    2.1 fF
VHOLD, PASS, ENB, CLKBD and EN         2.5 fF
total                                  53.3 fF
=====================================  ==========

Of the 53.3 fF, 11.2 fF goes to nets that sit near VIN in track (BOTTOM, VHOLD, VIN and PASS), which
take less charge from the boost than a rail or a clock does.

The sizing's allowance is the capacitance that brings the switch to 250 ohm at ss_hot with VIN at
0.9 V. Of its 73.0 fF, 16.1 fF is held for the boost well's junction to the substrate, which Magic's
extraction leaves out (the extracted netlist has no diode and only wiring capacitance on TOP). That
part stays in the schematic's margin and no extracted bench sees it. The other 56.9 fF is for the
wiring, which the extracted figure must stay within. The first layout, with the 19 um boost plate of
a 10 fF wiring allowance, put 54 fF on the boosted node, about 30 fF of it in the arrays' own buses,
and reached 301 ohm at ss_hot. The allowance became the layout's figure with a margin, and the sizing
chose the 25.5 um plate.

Track-and-hold bench
--------------------

``benches/sampler/th.sp`` runs the sampler with the op-amp follower on a 2 pF load and a 10 uA
reference, at 1 MS/s with 1 ns edges. VIN rises to 0.9 V in the first hold while the hold node sits
at 0.4 V from its initial condition. The first sample then holds 0.9 V, with the input stepping to
0.4 V 100 ns into its track phase and back up 100 ns later, so the switch follows it while it
conducts. The next two samples hold 0.4 V and 0.9 V, each entered during hold from the other end of
the range, and the seven inner levels follow out of order.

Each held level is the buffered output 100 ns after the hold edge, when the follower has settled
(its step bench gives at most 49 ns). The pedestal is that level minus the output 1 ns before the
edge. The droop is the change from that same point to the end of the hold phase, scaled to 500 ns.
Linearity and gain error come from the straight line through the 0.4 V and 0.9 V levels. The
transient runs the ten samples with steps of at most 1 ns.

The plot shows th's third period at tt after extraction. VIN jumps from 0.4 V to 0.9 V in hold at
1.8 us while VHOLD and the buffered output stay at 0.4 V. At the track edge (2.1 us) GATE rises to
about 1.1 V above the input, and the hold node and the output follow the input within about 40 ns.
The close-up on the right is the hold edge at 2.6 us, in mV from the output 30 ns later. GATE starts
to fall about 3 ns after CLK, through the clock's delays, and is down about 3 ns later. The hold node
dips by about 1 mV while the switch turns off, then settles, and the output follows it through the
op-amp within about 20 ns.
``python3 doc/sampler_waveforms.py --commit REV`` draws it from the th waveform file of a signoff run,
and its title names the run.

.. image:: sampler_th.png
   :width: 100%

Stress bench
------------

``benches/sampler/stress.sp`` runs th's circuit and clock for the device stress. Up to the hold edge
at 2.6 us it takes th's input, which holds the track edge after the rise of VIN in the first hold,
the two steps within track, the track edge after the fall in hold, and the track edge after the
rise in hold at 1.8 us, the first rise between two real samples. It then runs 32 more periods of
the same clock with one full-scale step (0.5 V in 1 ns) each in track. The first 16 fall from 0.9 V
to 0.4 V, starting 0, 2, 4 and so on up to 30 ns after CLK starts to rise, and the next 16 rise
from 0.4 V to 0.9 V at the same delays. Each of these periods also takes the opposite step near its
hold edge, starting from 3 ns before to 2 ns after CLK starts to fall, at most 0.25 ns apart
within 1 ns of the edge, where the worst case lies. One jump in hold joins the falls to the rises,
and the run ends at 34.6 us. ``benches/sampler/stress_sweep.py`` writes this input into the deck
from th's input, together with the sweep's grids and the stop of the transient.

The step is at most 10 ns. Grids of breakpoints put a time point every 20 ps in th's part and every
250 ps in the sweep, from 1 ns before each edge of CLK and each jump of VIN to 30 ns after a track
edge, 15 ns after a hold edge or a step in track, and 5 ns after a jump in hold. EN rises 4.3 ns
(ff_cold) to 8.9 ns (ss_hot) after CLK crosses half of VDD, and the delayed clocks settle within 10
ns of the hold edge. The stress probes cover every net pair across a gate-source, gate-drain or
drain-source of a device of the sampler, and that list is written into the deck by
``benches/sampler/stress_pairs.py`` from build/spice/sampler.spice. The bench prints each pair's
peak, stress_v as the largest, and a line that names its pair.

The grid of th's part was compared once outside CI with finer ones, on the decks that ``signoff
sim`` wrote for the netlists of commit 6b2b8d6 (the sampler's schematic and the op-amp extracted
with capacitance only), with only the grid changed and every probed net written out. The peaks are
sharp: on the hold edge at ss_cold ENB dips to -53 mV, below half that for 28 ps, and then rises by
1.1 V in about 60 ps, so a peak is read between two time points.

.. list-table::
   :header-rows: 1

   * - Run
     - ss_cold stress_v (V)
     - ss_hot stress_v (V)
   * - 20 ps grid, the bench's
     - 1.2515
     - 1.2467
   * - 10 ps grid
     - 1.2521
     -
   * - 5 ps grid
     - 1.2530
     - 1.2467
   * - 2 ps grid, a tenth of the bench's
     - 1.2533
     -
   * - 25 ps grid
     - 1.2457
     - 1.2468
   * - 10 ps step over the whole 2.15 us
     - 1.2475
     - 1.2468

Each pair's peak over the run differed by at most 2.0 mV from the 2 ps grid at ss_cold and by at
most 1.4 mV from the 5 ps grid at ss_hot, and stress_v read 1.8 mV low at ss_cold. There the
largest pair is ENB to VDD, an undershoot of ENB on the hold edge at 1.6 us, with VIN at 0.4 V. The
earlier bench's fine run stopped at 1.15 us, so it saw only the hold edge at 0.6 us with VIN at
0.9 V, where the same pair reads 1.2414 V with the 5 ps grid.

That comparison was made before EN moved to CLKBD and before the sweep. The sweep's spacing was
compared once outside CI at ss_hot on the netlists of commit 46c11d6, with the bench's deck and only
the sweep's grid changed. Each run shared 8 cores with six others, so the times compare with each
other only.

.. list-table::
   :header-rows: 1

   * - Sweep grid
     - stress_v (V)
     - Worst fall in track, GATE to VIN (V)
     - Time (s)
   * - 20 ps
     - 1.2874
     - 1.2458
     - 710
   * - 50 ps
     - 1.2876
     - 1.2459
     - 373
   * - 100 ps
     - 1.2879
     - 1.2461
     - 253
   * - 250 ps, the bench's
     - 1.2892
     - 1.2466
     - 173
   * - none
     - 1.3017
     - 1.2515
     - 113

Against the 20 ps grid, the largest pair of every swept period read 0.5 to 12 mV high with the
bench's 250 ps grid and never low, and GATE to VIN within 3 mV. With every grid the largest pair is
GATE to VIN on a fall that starts 0.125 ns after CLK starts to fall, and without one on the fall
that starts with CLK.

Figures
-------

.. figures: written by doc/sampler_figures.py from a signoff run; do not edit

Figures of ``signoff run signoff/sampler.toml`` at commit cddf0bf.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Netlist
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - linearity (mV)
     - at most 2
     - layout
     - 0.2784
     - 0.2533
     - 0.3169
     - 0.4211
     - 0.4084
     - 0.1447
     - 0.2252
   * - gain_error (%)
     - -0.5 to 0.5
     - layout
     - -0.1074
     - -0.1376
     - -0.06252
     - -0.06898
     - 0.01382
     - -0.2009
     - -0.135
   * - droop (mV)
     - at most 1
     - layout
     - 0.6887
     - 0.7267
     - 0.5951
     - 0.6753
     - 0.5674
     - 0.8018
     - 0.6312
   * - device_stress (V)
     - at most 1.32
     - layout
     - 1.257
     - 1.264
     - 1.25
     - 1.296
     - 1.294
     - 1.246
     - 1.24
   * - on_resistance (ohm)
     - at most 250
     - layout
     - 191.1
     - 190.4
     - 214.7
     - 204.8
     - 230.4
     - 174.3
     - 206.6
   * - ron_flatness (stretch) (%)
     - at most 5
     - layout
     - 19.11
     - 22.15
     - 15.98
     - 22.8
     - 16.81
     - 20.35
     - 14.77
   * - pedestal (stretch) (mV)
     - at most 1
     - layout
     - 0.6293
     - 0.7225
     - 0.5419
     - 0.6465
     - 0.4439
     - 0.8181
     - 0.652

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest pair
     - Voltage (V)
     - Devices
   * - tt
     - EN to VSS
     - 1.2572
     - MENBN gate-source, MNOR1N drain-source, MNOR2N drain-source
   * - tt_cold
     - EN to VSS
     - 1.2641
     - MENBN gate-source, MNOR1N drain-source, MNOR2N drain-source
   * - tt_hot
     - EN to VSS
     - 1.2500
     - MENBN gate-source, MNOR1N drain-source, MNOR2N drain-source
   * - ss_cold
     - GATE to VIN
     - 1.2963
     - MS gate-drain, MIN gate-drain
   * - ss_hot
     - GATE to VIN
     - 1.2937
     - MS gate-drain, MIN gate-drain
   * - ff_cold
     - EN to VSS
     - 1.2464
     - MENBN gate-source, MNOR1N drain-source, MNOR2N drain-source
   * - ff_hot
     - EN to VSS
     - 1.2398
     - MENBN gate-source, MNOR1N drain-source, MNOR2N drain-source

.. end of figures

Every binding row holds after extraction of both cells at all seven corners, and that run ended
SIGNOFF PASS with both faults caught (hold_leak at 147 to 209 mV of droop, boost_well_on_vdd at 1.6
to 5.4 kohm). The closest rows are the on-resistance, 230.4 ohm at ss_hot against 250, the device
stress, 1.296 V at ss_cold against 1.32, and the droop, 0.80 mV at ff_cold against 1, on a
full-scale rise of VIN in hold. A full-scale fall in hold, which th does not count, moves the output
further.

The largest device voltage is GATE to VIN (MS and MIN gate-drain) at the slow corners, on the
full-scale falls where the gate is still boosted while the input has already moved. At the other
corners it is EN to VSS, 40 to 64 mV past the 1.2 V swing. EN is driven by the minimum NOR, and after
extraction it couples 7.6 fF to CLKB and 5.8 fF to CLKBD, both of which rise at the hold edge, where
EN falls. We take that coupling to be the cause of the overshoot, but we have not traced it in a
waveform. The stress bench's grid against finer ones is given above, on the schematic.

Input steps against the clock
-----------------------------

This study ran on the schematic before the layout, with the 19 um boost plate. The sweep itself is
part of the stress bench in every signoff run, and its largest pairs after extraction are given in
the Figures section. The sweep of the stress bench was run once more outside CI, on the deck that ``signoff sim`` writes
at commit 46c11d6 with the peak of every probed pair taken over each track window (99 to 150 ns into
a period) and each hold window (596 to 620 ns). The table gives the largest pair over the falls in
track, the rises in track, and the steps near the hold edge, for the circuit of commit 82b0f3c, in
which EN waited for CLKBDD, and for the circuit since 46c11d6. The track windows also hold the
track edge and its clock-net peaks. GATE to VIN alone now reaches 1.155 V (ff_cold) to 1.247 V
(ss_hot) on the falls in track, most on a late fall, which meets a gate that is boosted in full. Every
delay of EN in this datasheet is a crossing of half of VDD, read outside CI from runs with th's
circuit and clock and a 0.2 ns maximum step, on both netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Falls in track, 82b0f3c (V)
     - Falls in track (V)
     - Rises in track (V)
     - Steps at the hold edge (V)
   * - tt
     - 1.3008
     - 1.2356
     - 1.2344
     - 1.2274
   * - tt_cold
     - 1.2653
     - 1.2381
     - 1.2382
     - 1.2293
   * - tt_hot
     - 1.3312
     - 1.2392
     - 1.2391
     - 1.2571
   * - ss_cold
     - 1.3065
     - 1.2447
     - 1.2465
     - 1.2566
   * - ss_hot
     - 1.3746
     - 1.2522
     - 1.2518
     - 1.2892
   * - ff_cold
     - 1.2342
     - 1.2347
     - 1.2348
     - 1.2247
   * - ff_hot
     - 1.2959
     - 1.2365
     - 1.2380
     - 1.2265

The circuit stays within 1.32 V for full-scale steps with 1 ns edges (0.5 V/ns) at every time that
the sweep tried. A few faster edges were run once outside CI at ss_hot, with a 0.1 ns maximum step
and no grid. Falls that start 0 to 0.25 ns after CLK starts to fall reached 1.324 V with 0.75 ns
edges, 1.338 V with 0.5 ns and 1.395 V with 0.25 ns, and a fall 14 ns into track reached 1.281,
1.332 and 1.397 V. In track the gate follows the input through RPASS and CBOT, and at the hold edge
it falls through MCAS and MOFF, so an input that moves faster than either leaves it behind. The
sampler therefore needs an input that takes at least 1 ns for a 0.5 V step. A 1 MS/s signal needs
far less, since a full-scale sine at the 500 kHz Nyquist frequency slews at 0.8 V/us.

After extraction, with an ideal VIN source, the pedestal meets its 1 mV stretch row at every corner,
0.44 mV (ss_hot) to 0.82 mV (ff_cold). The first layout put MSD between the two halves of MS, so
GATE's bus ran between the end dummies' VHOLD bus and CLKBDD's, and 1.2 fF from GATE onto the hold
node gave 1.47 to 2.06 mV.
With MSD at the left end the bus is the outermost, GATE to VHOLD is 0.38 fF, and CLKBDD, which rises
after the gate has fallen, now couples 1.06 fF onto the hold node in the other direction.

The flatness of the on-resistance, 14.8 to 22.8 percent against the 5 percent stretch row, follows
from the body effect of MS and is worse than on the schematic (11 to 17 percent), because the layout's
capacitance on the boosted node takes more of the boost at 0.9 V than at 0.4 V. A larger boost plate
lowers the resistance but hardly its spread, and it raises the stress on a falling input. Meeting
5 percent would need a switch whose threshold does not follow VIN, for example with its body
bootstrapped as well, which this circuit does not do. The area row is discussed with the layout.

On the schematic the droop was largest at the hot corners (0.34 mV at ss_hot). An earlier ordering of
the levels, run at tt_hot with the hold node written out, showed that most of it is the hold node
itself moving while VIN changes during hold: 0.44 mV up while VIN fell from 0.9 V to 0.4 V, and 0.10
to 0.15 mV down when VIN rose. After extraction the droop is 0.57 to 0.80 mV, largest at ff_cold.
Extraction puts 3.0 fF between VIN and VHOLD, 2.7 fF of it inside the switch array, where the VIN and
VHOLD stripes of MS alternate. By charge division alone, a 0.5 V jump of VIN on 3.0 fF moves 1.77 pF
by 0.85 mV, which is the size of the extracted droop. We did not rerun the hold node's waveform
after extraction to confirm that split.
