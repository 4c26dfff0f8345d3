Design review
=============

Before any design work, the plan was reviewed by three reviewers who had no part in it. Each of them looked for one kind of failure (ordinary operation, limits and mode changes, budgets) and worked concrete cases through the plan. The plan was fixed after the review, and no requirement of the op-amp specification or the sampler specification was eased.

Each row names the test or run that must cover the finding. Where a test or run does not exist yet, the row says which later part brings it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 3 7 32 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The first plan put M3 and M4 at M6's inversion level (10/2 um, VSG3 0.56 to 0.62 V). With the follower input at 0.9 V, M2 is left with 40 to 67 mV of drain-source voltage and the follower error runs from -9.6 mV (tt) to -21.6 mV (ss at 125 C). The sampler's linearity (6 to 11 mV against 2 mV) and gain error (-1.9 to -4.3 % against 0.5 %) then fail. At 0.4 V and ss_cold the tail node sits near 0.06 V.
     - Sizing treats headroom at 0.4 V and 0.9 V as a constraint at every corner and takes its operating points at 0.4 V, 0.6 V and 0.9 V. The op-amp specification has a new binding row, input_range, which holds the follower error within 2 mV at 0.4 V and at 0.9 V.
     - spec:input_range in CI, on the schematic until the op-amp is laid out (worst -0.91 mV at ss_hot with 0.4 V in). tests/test_sizing.py checks that the committed sizing keeps M1 and M2 saturated at 0.9 V and the follower error within 1.5 mV at every corner, and compares the sizing's error with the range testbench at tt. M5 is not kept in saturation at 0.4 V; the sizing report gives the figures and the reason.
   * - 2
     - high
     - The boost PMOS of the sampler had its well on VDD, but the boost capacitor's top plate reaches about 2.0 V in track with 0.9 V at the input. The p+ junction is forward-biased by 0.8 V and clamps the switch gate near 1.6 V, and on-resistance reaches 194 to 1,900 ohm against 250 ohm.
     - Every ring and well is tied to a net that its block declares. The boost PMOS devices are placed in their own well on the top plate. check-rings compares each ring with its declared net.
     - spec:on_resistance on the schematic at all seven corners (201.7 ohm at ss_hot with 0.9 V in), and the boost_well_on_vdd fault, which ties the boost well and its dummies to VDD and is caught on that row (1.9 to 7.4 kohm at 0.9 V). make check-rings checks sampler_boost's n+ ring, on the declared non-supply net TOP, and finds that it reaches the TOP pin and no other.
   * - 3
     - medium
     - Sized by the offset rule from a weakly inverted M3, M6 becomes 160/1 um with 1.05 pF of gate. The starting point of the course notes (Cc 0.3 pF, Rc 800 ohm) then gives -65 degrees. Raising Cc and Rc to 2.5 pF and 2.5 kohm reaches 61 degrees at only 8.8 to 12.4 MHz, so a loop that stops on phase margin alone spends the bandwidth. The worst corners also differ (ff_cold for phase, ss_hot for bandwidth).
     - The compensation loop stops only when ff_cold reaches 55 degrees and ss_hot reaches 20 MHz, each with a guard band. To get there it may raise the tail current and I7 in whole reference units or change M6's length, within 250 uA. The small-signal model ties INN to OUT.
     - tests/test_sizing.py::test_committed_sizing_meets_its_targets, and spec:phase_margin and spec:unity_gain_bandwidth, on the schematic until the op-amp is laid out (63.5 degrees at ff_cold, 23.7 MHz at ss_hot). The notes' start point gives about -4 degrees with this sizing (doc/sizing.rst).
   * - 4
     - high
     - Halving M6 moves the follower offset by 1.1 mV (ff_cold) to 2.2 mV (ss_hot). The healthy 3-sigma offset is about 2 mV, so the faulted 3 to 4 mV still passes the 6 mV offset row. Only a weaker input pair would let that row catch it, and weakening the design for a fault is not allowed. Phase margin drops by only 1 to 3 degrees.
     - The op-amp specification has a new binding row, systematic_offset, which holds the nominal follower offset within 1 mV at every corner. The halve_m6 fault is aimed at that row, at make check-sizing and at spec:phase_margin. An entry that survives goes on the pending list with its numbers.
     - Three [[fault]] entries for halve_m6 and the hand calculation below. halve_m6_offset and halve_m6_sizing are caught. halve_m6_phase survives, because halving M6 raises the phase margin (63.5 to 65.3 degrees at ff_cold), and stands on the pending list.
   * - 5
     - medium
     - A patch that swaps two letters of the layout writer's pattern (ABBA to BABA) keeps every unit strapped by its letter. netgen merges the parallel units, so LVS passes and the lost centroid goes unseen.
     - swap_fingers moves two fingers while their straps stay where the pattern puts them, so LVS must fail. A new own check reads the finger order back from the extracted device positions. The move_fingers fault keeps connectivity and is aimed at that check.
     - The fault swap_fingers, planted on opamp_pair and caught by lvs, and the fault move_fingers, caught by make check-patterns (readback), both [[fault]] entries of signoff/opamp.toml.
   * - 6
     - medium
     - For DABBAD the netlister writes 6 instances. The kit's KLayout deck gives 3 devices after its default simplify (the two dummies merge) and 10 with no_simplify (one per gate finger). A plain device count therefore fails on a clean design.
     - Device counts and sizes are compared per gate finger, and again after parallel devices are merged the same way on both sides.
     - make check-patterns on the DABBAD case of tests/cases/patterns/patterns.py (10 fingers, 3 devices after merging, checked by hand in tests/test_pattern_check.py) and the netlist_drift fault, caught by make check-patterns. Note that the kit's KLayout extraction also purges every device whose four terminals share one net, such as an edge dummy of the bias mirror, so the comparison must drop those on the schematic side as well (spurtile.kitlvs.purged). A dummy between two units, with both diffusions on their source and its gate on the rail, is kept on both sides.
   * - 7
     - medium
     - The customer request asks for a match in the kit's KLayout LVS deck, but signoff runs LVS with Magic and Netgen, and the plan used KLayout only on patterns. The op-amp top cell would never have been checked with the KLayout deck.
     - make check-klayout-lvs runs the kit's KLayout LVS deck on every block's GDS against the netlister's SPICE.
     - make check-klayout-lvs in CI (spurtile/checks/klayout_lvs.py, tests in tests/test_klayout_lvs.py). It matches opamp.gds against opamp.cdl today and takes in the sampler when the sampler is built. The deck also purges an rppd segment whose two terminals and body share one net and a cap_cmim plate whose two terminals do, and spurtile.kitlvs.purged drops the same devices from the schematic.
   * - 8
     - high
     - A 15-minute op-amp run on 8 cores costs 120 core-minutes. On 2 cores that alone fills the 60 minutes of CI, before the sampler's transients, the pattern LVS runs and the faults. The offset fault as first planned repeated all 210 mismatch runs.
     - Budgets are counted in core-minutes, with at most 100 for CI. halve_m6 targets the nominal row (7 runs). Pattern checks share their KLayout calls, and the track-and-hold runs the fewest periods that settle. Every issue that changes CI times one whole run under ``taskset -c 0,1``.
     - The CI time that each issue changing CI reports.
   * - 9
     - medium
     - At 125 C, with M1, M2 and M7 at L = 4 um, the two stages give 60.3 dB against the 60 dB limit, which leaves no margin. At 8 um they give 63.3 dB.
     - The plan records the lengths (about 8 um for M1, M2 and M7). Sizing picks them from the fitted gds of the kit's devices.
     - spec:dc_gain, on the schematic until the op-amp is laid out. The sizing kept M7 at 8 um but put M1 and M2 at 4 um, because at 8 um the pair's gate capacitance on INN and its transit frequency cost the phase margin. With the mirror at 0.5 um the gain is 62.3 dB at ff_hot, 62.7 dB at tt_hot and 63.0 dB at ss_hot.
   * - 10
     - low
     - A switch sized for 250 ohm injects 8 to 10 fC, so a 1 mV pedestal would need 8 to 10 pF of plain hold capacitance. The 1,500 um2 area row has room for at most 2.25 pF of MIM.
     - Both rows are stretch rows of the sampler specification. The pedestal is to be reached by charge cancellation (a half-size dummy switch) or by bottom-plate sampling, and the area row may stay unmet.
     - th.pedestal_mv, printed by signoff on the schematic (0.80 to 1.37 mV over the seven corners, doc/sampler.rst). The sampler has a half-size dummy switch, and its hold capacitor is set by the gain error row, not the pedestal (four 17.75 um plates, 1.72 to 2.10 pF). sampler.area_um2 needs the sampler's layout.
   * - 11
     - medium
     - If the build reran sizing, the faulted copy for halve_m6 would either lose its patch or stop at the sizing comparison. Neither counts as a catch.
     - ``make`` builds from the committed sizing and never reruns it. ``make sizing`` writes to build/, and a test compares that output with the committed sizing.
     - tests/test_sizing.py::test_sizing_reproduces_committed_file, and the three halve_m6 entries, whose patch edits blocks/opamp/sizing.toml and is built with ``make layouts``.
   * - 12
     - medium
     - The pending list names the symmetric OTA, the folded cascode and the sample-and-hold tile, so no first release can be cut while they are unbuilt.
     - No change. The list holds every part of the specification that is not built yet, so the first release waits until those blocks exist.
     - The unbuilt:cell rows of the pending list, kept true by tests/test_pending.py.

Offset shift of halve_m6 by hand
--------------------------------

M7 fixes M6's current, so halving M6's width doubles its inversion level. In the ACM model the
source-gate voltage then rises by n phit [sqrt(1 + 2i) - sqrt(1 + i) + ln((sqrt(1 + 2i) - 1) / (sqrt(1 + i) - 1))].
N2 must fall by that much, and the first stage asks for it with an input difference of the rise over
its gain A1 = gm1 / (gds2 + gds4). The inversion level, n and the specific current are taken from
spurtile/sizing/devices.toml and gm1, gds2 and gds4 from the ngspice operating point of the follower.

.. list-table::
   :header-rows: 1

   * - Corner
     - i of M6
     - Rise of VSG6
     - A1
     - Shift by hand
     - Shift simulated
   * - tt
     - 5.2 to 10.4
     - 43.8 mV
     - 26.9
     - -1.63 mV
     - -1.49 mV
   * - ss_hot
     - 3.8 to 7.7
     - 53.8 mV
     - 24.4
     - -2.21 mV
     - -2.03 mV
   * - ff_cold
     - 6.7 to 13.3
     - 37.2 mV
     - 28.0
     - -1.33 mV
     - -1.20 mV

The simulated shift is the dc testbench's vos_mv with the patch (``signoff sim signoff/opamp.toml dc
--schematic``) minus the figure without it. The hand figure is about 10 percent high, which is the
ACM model's error in VSG against the kit's PSP model. With a nominal offset of -0.05 to -0.16 mV, the
patched op-amp lands at -1.29 to -2.19 mV and fails the 1 mV systematic_offset row at every corner.

Second review
-------------

A later review of the plan found two more cases, both in the sampler.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 32

   * - #
     - Case
     - Severity
     - Fix
     - Status
   * - 1
     - The plan sets no order for the nine held levels of th, and a rising staircase of 62.5 mV steps keeps the switch's gate-to-VHOLD voltage near 1.16 V, so device_stress passes. When VIN moves from 0.4 V to 0.9 V during hold, the gate heads for 2.0 V at the next CLK rise while VHOLD is still near 0.4 V. A gate edge of 0.2 to 0.3 ns beats the 0.5 ns (250 ohm, 2 pF) that VHOLD needs to rise the 0.28 V that would keep the difference under 1.32 V, so up to 1.6 V appears at every such sample.
     - medium
     - The nine levels of th are ordered so that 0.4 V to 0.9 V and 0.9 V to 0.4 V come in consecutive samples, with VIN changing during hold. stress_v is taken over those track edges with a time step that resolves the gate rise.
     - benches/sampler/th.sp holds 0.9 V, 0.4 V and 0.9 V in its first three samples, with VIN changing during hold, and tests/test_th_bench.py::test_deck_holds_all_four_jumps fails unless both jumps in hold and both steps in track are there. benches/sampler/stress.sp runs the same circuit, clock and input up to 2.6 us, which hold a rise in hold from the hold node's initial 0.4 V, both steps in track, the fall in hold and a rise in hold between two real samples, and spec:device_stress holds on the schematic at all seven corners (doc/sampler.rst).
   * - 2
     - In the boost PMOS array every dummy had its gate and outer diffusion on VDD and its inner diffusion on the neighbouring source, which is the boost capacitor's top plate. In track with VIN = 0.9 V the plate should sit near 2.0 V, so the dummy sees 0.8 V of source-gate voltage and pulls the plate down to about 1.6 V, leaving the switch about 0.7 V of gate drive instead of 1.1 V. Layout and netlist agree, so LVS does not see it.
     - medium
     - Every array declares the net of its dummies (gate and outer diffusion), and the default is the source rail of its polarity (VSS for NMOS, VDD for PMOS). The netlister and the layout writer both read that one declaration. The boost PMOS array will declare the top plate, which is also its well net.
     - Fixed in the array compiler. tests/test_arrays.py::test_declared_dummy_net builds a PMOS array whose dummies and well sit on a non-supply net and checks both the SPICE and the extracted layout. sampler_boost declares TOP as its dummy net and well, and tests/test_sampler.py::test_boost_well_and_dummies_sit_on_the_top_plate checks that every dummy of it sits on TOP. The boost_well_on_vdd fault puts the well and the dummies back on VDD, and the ron bench then gives 1.9 to 7.4 kohm at 0.9 V.

Review of the sampler plan
--------------------------

A review of the sampler's specification and plan, after a feasibility deck had met the stress row
on the schematic, found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 3 7 32 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - high
     - The input can move while the switch conducts, but th only moved it during hold. A weak bottom-plate path leaves the gate behind a falling input, and a 0.9 V to 0.4 V step in track gave 1.344 V gate-drain on the switch at ss_hot.
     - th steps the input down and up again within a track phase. Once the boost has ramped, MPASSN and MPASSP tie the bottom plate to VIN, their gates swinging between the rails. RPASS and CBOT set how fast the gate follows, because a gate that follows at once ran 1.32 V ahead of the hold node on the rising step at ss_hot.
     - tests/test_th_bench.py::test_deck_holds_all_four_jumps, and spec:device_stress on the schematic at all seven corners (doc/sampler.rst gives the largest pair and its devices at each corner). After extraction it comes with the sampler's layout.
   * - 14
     - high
     - Stress needs a fine step (the peak moved 25 mV between 50 ps and 10 ps), and th with the op-amp at 10 ps for the whole run would take about 15 core-minutes a corner, which breaks the CI budget.
     - th runs its ten samples at a coarse step. The stress bench runs th's input up to 2.6 us and then the swept steps of case 18, with steps of at most 10 ns and grids of breakpoints every 20 ps in th's part and every 250 ps in the sweep, from 1 ns before each clock edge and each jump of VIN to 30 ns after a track edge, 15 ns after a hold edge or a step in track and 5 ns after a jump in hold. It is a bench of its own, so the hold_leak fault, judged on droop, reruns only th. Finer grids were run once outside CI at ss_cold and ss_hot, and for the sweep at ss_hot.
     - tests/test_th_bench.py::test_stress_run_covers_every_jump_and_edge, and the CI time that each issue reports. The finer grids are given in doc/sampler.rst.
   * - 15
     - medium
     - The buffered output is still settling from the pedestal early in hold, so a droop window that opens at the edge measures the pedestal, and one that opens late can hide a leak.
     - Pedestal and droop share one settled point, 100 ns after the hold edge at every corner, and droop is scaled to the full 500 ns. The hold_leak fault adds about 10 Mohm of rppd from VHOLD to VSS.
     - The hold_leak fault, caught on spec:droop, and tests/test_th_bench.py::test_figures_read_again_from_the_waveform, which reads pedestal and droop from the output waveform a second way.
   * - 16
     - medium
     - The schematic holds no capacitance for the boost well's junction or for the wiring of the boosted node. 25 fF more on the gate took 214 ohm at ss_hot past 250 ohm in the feasibility deck.
     - The sizing aims at 220 ohm at ss_hot and states its allowance, the well junction computed from the drawn well and the kit's diode parameters, and what is left for wiring.
     - blocks/sampler/sizing.toml (boost_node) and tests/test_sampler.py. spec:on_resistance holds on the schematic at all seven corners. The comparison with extraction comes with the sampler's layout.
   * - 17
     - medium
     - The op-amp's own rows would allow a follower error of 4 mV across the span and a 3 mV bow, more than the sampler's gain error (2.5 mV over the span) and linearity (2 mV) rows.
     - The sampler's rows are measured with the op-amp in the loop, so the op-amp's error is inside every figure of th.
     - spec:linearity and spec:gain_error on the schematic of the sampler with the extracted op-amp at all seven corners (doc/sampler.rst). The compact op-amp must meet them as well when it buffers the sampler.


Later cases
-----------

Input steps at other moments than th's found one more case on the schematic, and random op-amp sizings one more in the floorplan.

.. list-table::
   :header-rows: 1
   :widths: 3 7 32 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 18
     - high
     - th steps the input 100 ns into track, long after the bottom plate has settled. EN waited for the second delay, so for 3.9 ns (ff_cold) to 8.5 ns (ss_hot) after MWIDE let go the bottom plate hung on MIN alone, which boosts the gate fully but cannot pull the plate down with the input. A 0.5 V fall in 1 ns starting 12 to 16 ns into track put 1.375 V from GATE to VIN at ss_hot and 1.331 V at tt_hot, across MS and MIN (the stress bench of 46c11d6 on the netlist of 82b0f3c, doc/sampler.rst).
     - EN = NOR(CLKB, CLKBD), so the strong bottom-plate path closes one gate delay (0.10 to 0.23 ns) after MWIDE lets go, at every corner. The stress bench runs 32 more periods of the same clock, with full-scale falls and rises every 2 ns from 0 to 30 ns into track and the opposite steps from 3 ns before to 2 ns after the hold edge.
     - tests/test_stress_sweep.py, which reads the steps back from the deck's input, and spec:device_stress on the schematic at all seven corners in the signoff run at 46c11d6 (doc/sampler.rst). The worst case of the sweep is now a fall that starts 0.125 ns after CLK starts to fall, 1.289 V from GATE to VIN at ss_hot.
   * - 19
     - medium
     - The sizing now called opamp_v7, one of 15 random sizings tried outside make probe-sizings, was accepted by the floorplan and failed V3.b in signoff's DRC at (76.142, 17.215) um, while LVS was clean. M6's OUT riser and Cc's OUT wire stood 0.265 um apart on the OUT track, and the track put a Via3 on each, 0.075 um apart against 0.22 um. The router's own check judged metal spacing only, and make probe-sizings ran the kit's LVS deck only. The committed op-amp and the six earlier variants held no such pair: their layouts are the same before and after the fix.
     - A Metal4 track puts one Via3 on risers of one net closer than the Via3 pitch (0.41 um), and the Metal3 join across the track carries the others. The router's check remembers every cut of its stacks, as drawn on the 5 nm grid, and refuses cuts of any nets closer than V1.b, Vn.b, TV1.b or TV2.b, or overlapping, with a ValueError that names the layer and the place in the cell's coordinates. make probe-sizings runs signoff's DRC on every drawn sizing.
     - The sizing as opamp_v7, two more that the probe of make probe-sizings found at seeds 157 and 163 when run on a copy with the via_per_tap fault (taps 0.115 and 0.4 um apart, whose cuts overlapped or stood 0.21 um apart) as opamp_v8 and opamp_v9, and the routed cell close_taps, all in signoff/arrays.toml (DRC, LVS, extraction), the via_per_tap fault, which puts a Via3 on every tap again and must fail DRC of close_taps, and tests/test_route.py, which holds two cuts at exactly the kit's spacing and 5 nm closer on each cut layer and finds the old track refused on opamp_v7, opamp_v8 and opamp_v9 at the places where the kit's deck flagged them.


Cases of the sampler's layout
-----------------------------

Not a review round: cases that the first extraction of the sampler and the sampler's sizing probe
found, recorded here because they changed the plan's allowances and the floorplan.

.. list-table::
   :header-rows: 1
   :widths: 3 7 32 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 20
     - high
     - The sizing left 10.7 fF on the boosted node for wiring. Extraction of the first layout put 54 fF on GATE and TOP, about 30 fF of it inside the arrays' own buses, and the switch reached 301 ohm at ss_hot (239.9 to 301.1 ohm over the seven corners).
     - The wiring allowance is 55 fF, the layout's figure with a margin, and the sizing chose a 25.5 um boost plate in place of 19 um. GATE takes a channel track with an empty track either side, the channel's tracks stand twice the bus spacing apart, and MIN, MFOLLOW and MS put GATE's bus outermost.
     - spec:on_resistance after extraction at all seven corners (230.4 ohm at ss_hot at cddf0bf), and python3 -m blocks.sampler.parasitics against the allowance in blocks/sampler/sizing.toml (53.3 fF against 56.9 fF)
   * - 21
     - high
     - With the larger boost, the layout's 57 fF on BOTTOM let the bottom plate lag a 1 ns fall of VIN by 0.27 V behind RPASS (8 um) and CBOT (5 um), and GATE ran 1.339 V above VIN at ss_hot.
     - RPASS is 3 um and CBOT a 3 um plate, chosen on signoff's extracted ss_hot deck with only those lines changed (GATE to VIN 1.285 V, GATE to VHOLD 1.166 V).
     - spec:device_stress after extraction at all seven corners (1.296 V at ss_cold at cddf0bf)
   * - 22
     - low
     - With MSD between the halves of MS, GATE's bus ran beside the end dummies' VHOLD bus, and 1.2 fF from GATE onto the hold node took the pedestal after extraction to 1.47 to 2.06 mV, past its stretch row.
     - MSD stands at the left end of the switch array, so GATE's bus is the outermost (0.38 fF onto VHOLD).
     - th.pedestal_mv after extraction (0.44 to 0.82 mV at cddf0bf)
   * - 23
     - medium
     - make probe-sizings BLOCK=sampler at seeds 1 to 40 drew 34 sizings and refused 6 whose channel risers crossed both ways. Fourteen of the drawn ones failed DRC (Offgrid), because a switch finger of an odd number of 5 nm steps put the hold plates half a grid step off. The boost_well_on_vdd fault then stopped the floorplan with a KeyError, because TOP on a single bus has no trunk.
     - The hold plates snap to the grid, the upper row moves along by half a track pitch until the channel can be planned, and TOP rises on its riser, trunk or not.
     - sampler_v4 and sampler_v5 in signoff/arrays.toml, tests/test_sampler_floorplan.py, and the probe at seeds 1 to 40 on the tree of cddf0bf (40 drawn, all matching and clean in DRC)
   * - 24
     - medium
     - With the 25.5 um boost plate the schematic's th run stopped at tt on a too small time step at the op-amp's IBIAS node on the hold edge at 6.6 us, with Gear integration at a relative tolerance of 5e-4. The extracted runs did not.
     - th and stress run at a relative tolerance of 2e-4, with which th finished on the schematic at all seven corners.
     - tests/test_th_bench.py, which runs th on the schematic at tt
   * - 25
     - medium
     - The op-amp's Verilog-A model with the textbook poles and zero (p2 = 73 MHz from gm6 and the load, the Rc and Cc zero at 58 MHz) gave 95 degrees of phase margin against the loop bench's 72 at tt, because it leaves out Rc's pole at N2 (about 100 MHz) and the pair's gate load on OUT. The model could not then stand in for the op-amp in a loop.
     - The zero stays the Rc and Cc zero, and p2 is set so that the sizing's own loop-gain model keeps its phase margin at its unity-gain frequency (28.0 MHz in the model drawn from the run at 3497003). The gain and bandwidth are the run's figures at tt.
     - tests/test_opamp_model.py: the compiled model against the loop, dc and swing benches at tt, and each parameter halved or doubled and the zero moved to the right half-plane, each caught
   * - 26
     - medium
     - The kit's DRC deck takes the wide-metal spacing rules (M1.e to M5.f, TM2.bR) as a spacing check between the layer and its own wide part. That check is shielded, so where both lines are wide each hides behind its own copy in the layer, and two Metal2 lines 0.5 um wide and 0.235 um apart pass its M2.e. signoff's DRC, which runs that deck, cannot see such a pair.
     - make check-rules measures the same rules without shielding on every built cell and fails a cell with such a pair. No built cell has one at 0be2e44.
     - tests/test_rules.py (the case m2_both_wide, flagged by the script and listed as missed by the deck) and make check-rules in CI
   * - 27
     - high
     - A provisional compact sizing (pair 2 units of 2 x 4 um at 2 um, load 2 units of 2 x 2 um) met the offset row with 30 samples at tt on the schematic (3 sigma 4.14 mV, sigma 1.29 mV), while the offset predicted from the kit's Pelgrom coefficients was a sigma of 1.61 mV. 300 samples at tt gave a sigma of 1.68 mV and a 3 sigma of 5.27 mV, so the 30 samples had been a lucky draw and the design had 0.7 mV to spare, not 1.9.
     - The compact search holds the predicted three sigma plus the systematic offset under 4.8 mV, 80 percent of the row, and make mc runs 300 samples of the compact cell at its worst corner.
     - tests/test_compact.py (the predicted sigma against a 30-sample run of its own at tt), and make mc for the datasheet
