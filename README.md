# spurtile

spurtile draws matched analog layout for IHP SG13G2 with klayout.db. An array is a unit device
(`sg13_lv_nmos`, `sg13_lv_pmos`, an `rppd` segment or a `cap_cmim` plate), a pattern such as `DABBAD`
with one string per row, and the nets of each letter. From that one description the layout writer
tiles the GDS with its straps, buses and guard ring, and the netlister writes the SPICE. The netlister
never reads geometry, so the extraction of the GDS held against its SPICE is a real check of both.

## Set-up

These must be on the machine first:

| What | Where |
|---|---|
| the IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` |
| `signoff`, the sign-off command of the design machines | on PATH |
| KLayout, and `$PYTHON_EXE`, a Python with the `klayout` module for the kit's KLayout decks | on PATH |
| Magic, Netgen and ngspice | on PATH |
| make, patch and Python 3.11 or later with venv | apt packages `make`, `patch` and `python3-venv` |

Then, in a fresh clone:

    make
    make check

`make` makes a virtual environment in `.venv/` with the library and its Python packages from
pyproject.toml, when it is missing or pyproject.toml has changed, and then builds every layout and
netlist from source into build/. `make check` runs the tests and the own checks and signs off every
configuration in signoff/. To put the library in an environment of your own instead, run
`python3 -m pip install -e ".[test]"` there and give `PYTHON=python3` to every make. Both commands
were run with Python 3.11.7, and `make` with the test suite with 3.13.5 (`PYTHON_FOR_VENV=python3.13`).

The first block is the two-stage Miller op-amp of the two-stage op-amp course notes. It is sized in
Python from the inversion-coefficient equations and ngspice operating points (`blocks/opamp/sizing.py`
on the shared `spurtile/sizing/`, see doc/sizing.rst), and its description in `blocks/opamp/cells.py`
reads the committed `blocks/opamp/sizing.toml`. The floorplan script `blocks/opamp/floorplan.py`
places the six arrays and routes them, and every row of the specification is met after extraction at
all seven corners (doc/opamp.rst).

The second block is the bootstrapped sampling switch with its hold capacitor, run with the op-amp as a
track-and-hold. Its description (`blocks/sampler/cells.py`) and sizing (`blocks/sampler/sizing.py`)
feed the floorplan script `blocks/sampler/floorplan.py`, and its on-resistance, track-and-hold and
device-stress benches meet every binding row after extraction of both cells at all seven corners,
with VIN driven by an ideal source (doc/sampler.rst, blocks/sampler/README.rst).

## A first array

This builds a matched NMOS pair in one `DABBAD` row from Python, with a dummy at each end, and writes
its GDS and SPICE into the current folder:

```python
from spurtile import build, layout, netlist
from spurtile.pattern import Device, MosArray

pair = MosArray(name="first_pair", polarity="nmos", width=2.0, length=0.5, pattern=["DABBAD"],
                devices={"A": Device("M1", drain="OUTN", gate="INP", source="TAIL"),
                         "B": Device("M2", drain="OUTP", gate="INN", source="TAIL")})
drawing = layout.new_layout()
drawn = build.draw(drawing, pair)
layout.write_gds(drawing, drawn.cell, "first_pair.gds")
netlist.write(pair, "first_pair.spice")
print(f"{pair.name}: ports {' '.join(pair.ports)}, {drawn.ring.kind} ring on {drawn.ring.net}")
```

It prints `first_pair: ports INP OUTN TAIL INN OUTP VSS, psub ring on VSS`. The dummies' gates and
outer diffusions sit on VSS, the rail of an NMOS array, and the p+ ring around the array is tied to
it. A letter that no device is given, or a kit other than ihp-sg13g2, is refused with the reason
before any file is written.

## Commands

| Command | What it does |
|---|---|
| `make` | makes `.venv/` where it is missing or older than pyproject.toml, then builds every layout and netlist from source into build/ (GDS, SPICE for ngspice and signoff, CDL for the kit's KLayout LVS deck, and the blocks' LEF abstracts), and ends with a line that names the folders and the number of cells |
| `make check` | runs the pytest suites, `make check-sizing`, `make check-klayout-lvs`, `make check-rings`, `make check-patterns`, `make check-rules` and `signoff run` on every configuration in signoff/, with the test suite beside signoff and each one's output kept together, then `make check-datasheet` and `make check-sampler-model` |
| `make check-rings` | checks every guard ring of every built cell against its description: closed, around its own devices, in its implant or well, covered by Metal1, contacted along its length and tied through metal to its net's pin |
| `make check-patterns` | extracts every pattern of tests/cases/patterns/ with the kit's KLayout deck and compares it with the netlister, per finger and merged, and reads the finger order back from the device positions |
| `make check-rules` | measures LU.b and the wide-metal spacing rules on every GDS in build/gds and prints each rule's worst figure per cell against its limit |
| `make check-klayout-lvs` | matches build/gds/opamp.gds, opamp_compact.gds and sampler.gds against their CDL in the kit's KLayout LVS deck, beside signoff's Magic and Netgen; it fails when the deck cannot run or its report cannot be read |
| `make picture` | draws doc/opamp_layout.png, doc/opamp_compact_layout.png and doc/sampler_layout.png from the blocks' GDS with the kit's layer properties |
| `make mc` | runs the offset row with 300 mismatch samples at every corner on the extracted op-amp (`signoff sim signoff/opamp.toml dc --samples 300`, a few minutes on 8 cores), and on the compact op-amp at the corner of its worst offset in build/signoff/opamp_compact; CI runs the 30 samples of the specification instead |
| `make range` | runs both op-amps as followers on their extracted netlists at nine input levels across 0.4 V to 0.9 V, for the datasheet |
| `make sizing-compact` | reruns the compact op-amp's area search into build/sizing/opamp_compact.toml (about twelve minutes on eight workers) |
| `make datasheet` | on a tree without uncommitted changes, builds, runs `signoff run` on signoff/opamp.toml and signoff/opamp_compact.toml, `make mc` and `make range`, and writes doc/opamp.rst with its Bode plots doc/opamp_bode.png and doc/opamp_compact_bode.png from doc/opamp.rst.in and doc/opamp_compact.rst.in with doc/make_datasheet.py, naming the commit of the runs |
| `make check-datasheet` | runs the same generator on this build's signoff run into build/doc/, without the 300-sample run; `make check` calls it after signoff |
| `make model` | on a tree without uncommitted changes, builds, runs `signoff run signoff/opamp.toml` and writes blocks/opamp/opamp.va from its figures at tt and the sizing with blocks/opamp/model.py, then runs the sampler's spec and writes blocks/sampler/sampler.va with blocks/sampler/model.py, each naming the commit of its run |
| `make crossings` | on a tree without uncommitted changes, builds and runs every block's crossing corners (signoff/crossings/*.toml) with `signoff sim` on the extracted netlists, and writes doc/crossings.rst and doc/crossings.csv with doc/make_crossings.py; CI never runs it |
| `make check-sampler-model` | compiles blocks/sampler/sampler.va and compares its on-resistance and hold-edge step in the ron and th benches at tt with build/signoff/sampler; `make check` runs it after signoff |
| `python3 doc/sampler_waveforms.py --commit REV` | draws doc/sampler_th.png, th's waveforms at tt across the 0.4 V to 0.9 V jump and a close-up of the hold edge, from build/signoff/sampler, the run at that commit |
| `make pending` | prints signoff/pending, the list of what is not met or not built yet |
| `make check-sizing` | reads build/spice/opamp.spice and build/spice/opamp_compact.spice and checks the offset rule (W/L)6/(W/L)3 = 2(W/L)7/(W/L)5 within one M6 unit, and that M3, M4 and M6 share their length and inversion level |
| `make sizing` | reruns the op-amp sizing into build/sizing/opamp.toml (about two minutes) and the sampler sizing into build/sizing/sampler.toml (about ten seconds on four cores); `make` never does, and a test compares each rerun with its committed file |
| `python3 benches/sampler/stress_pairs.py build/spice/sampler.spice benches/sampler/stress.sp` | rewrites the probes of the stress bench from the sampler's netlist; `--check` only tells whether they are current, and a test runs that |
| `python3 benches/sampler/stress_sweep.py benches/sampler/th.sp benches/sampler/stress.sp` | rewrites the stress bench's input (th's input, then one period per full-scale step swept across early track and the hold edge), its sweep grids and the stop of its transient; `--check` only tells whether they are current, and a test runs that |
| `python3 doc/sampler_figures.py --commit REV` | writes the figure tables of doc/sampler.rst from build/signoff/sampler, the run of `signoff run signoff/sampler.toml` at that commit |
| `python3 -m blocks.sampler.parasitics build/signoff/sampler/netlists/sampler.spice` | sums the capacitance that extraction puts on the sampler's boosted node (GATE and TOP) and compares it with the wiring allowance of blocks/sampler/sizing.toml |
| `make characterise` | refits the ACM table of the kit's lv devices, rppd and cap_cmim into build/sizing/devices.toml |
| `python3 -m spurtile.lef GDS CELL --out LEF --ports NAME:DIRECTION:USE ...` | writes a LEF abstract of a cell; `make` writes build/lef/opamp.lef, and lef/opamp.lef is its committed copy, which signoff compares with the one built |
| `python3 -m tools.start_point` | runs the loop testbench on the op-amp with the course notes' start point for Cc and Rc, for the sizing report |
| `make probe` | draws 60 random array descriptions (seed 1: MOS, rppd and cap_cmim) and runs them through signoff's DRC and LVS, the kit's KLayout LVS, `make check-patterns` and `make check-rings`; it prints a score and gates nothing |
| `make probe-sizings` | draws the op-amp on 100 random sizings (seed 1), matches each in the kit's KLayout LVS deck and runs signoff's DRC on every drawn one; it prints a score and gates nothing |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It runs the kit's
DRC, LVS with Magic and Netgen, parasitic extraction and the benches at every corner of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on signoff/pending, which CI prints on every run.

The hand-over views need xschem, with the kit's xschemrc, and OpenVAF (`openvaf`), which the tests run
to netlist the op-amp's testbench and compile its model.

The library also needs KLayout's Python module (`klayout` on PyPI) and numpy, and its tests pytest and
matplotlib (for the datasheet's Bode plot). pyproject.toml is the one list of them, and `make`
installs them into `.venv/`. `.ci/run` installs the apt packages of the set-up, checks that the tools
are on PATH, and runs `make check` in a fresh environment, so a package that the project imports
without naming it in pyproject.toml fails CI.

## Layout of an array

Every letter is a two-finger unit around its own drain, and neighbouring units share their source
diffusion, so a row reads S g D g S g D g S. A dummy (`D`) is a single off finger. Its gate sits on the
array's dummy net, which defaults to the source rail of its polarity (VSS for NMOS, VDD for PMOS) and
can be declared otherwise. Each of its diffusions is shared with the unit beside it, or sits on the dummy
net where no unit is beside it. A dummy between two units of one source net therefore has both
diffusions on that net, and the netlister writes it that way. Units side by side must share their source
net, and a pattern that puts two different sources on one diffusion is refused. Gate stubs run up to Metal2 gate buses and diffusion stripes
run down to Metal2 diffusion buses, all of one length in a row. A net with more than one bus gets a
Metal3 trunk at the right. NMOS arrays sit in a closed p+ ring on VSS, and PMOS arrays in an n-well with
a closed n+ ring on the declared well net.

Rows may differ in drawn width, because a dummy takes one finger where a unit takes two. The ring and
the trunks are placed beside the widest row. The ring is the array's only tie, so the layout writer
refuses an array with any diffusion more than 20 um inside it (LU.a for PMOS, LU.b for NMOS). Such an
array must be split, or drawn with fewer rows.

Resistor and capacitor arrays use the same grammar. A letter of an rppd array is one segment, drawn
vertically with a contacted GatPoly head at each end, and the segments of one letter run in series in
reading order. Neighbouring segments of one string alternate in direction, so the string folds like a
serpentine and each joint is a single bus. Heads reach Metal2 buses through Metal1 stripes, as MOS
diffusions do, and the array sits in a p+ ring on its body net (VSS unless declared). A letter of a
cap_cmim array is one MIM plate on its own Metal5 bottom plate, and the plates of one letter are in
parallel. Top plates rise on TopMetal1 to TopMetal2 buses above their row, bottom plates fall on
Metal5 to Metal4 buses below it, and a net with more than one bus is joined by a TopMetal1 spine at
the right. A capacitor array has no ring. A dummy segment or plate has both terminals on the dummy
net. A plate under the 1.30 um2 of MIM.f is refused, so the least square plate is 1.14 by 1.145 um.

## The op-amp top cell

`blocks/opamp/floorplan.py` places the arrays and draws every wire between them. The bias mirror
(M8, M5, M7) is folded into two rows along the bottom. Above it, across a 4 um channel, stand the
input pair, the mirror load, M6, Rc and Cc. Wires are straight: Metal3 runs vertically and Metal4
horizontally. Each array is reached by a Metal3 riser, which is its own trunk where a net has one, or
else a column of its own over the array's left end with a via onto the net's only bus. TAIL and OUT
meet the bias mirror on two Metal4 tracks in the channel, N1 and N2 run on Metal4 tracks across the
upper row, and NC reaches Cc's top plates on TopMetal2. The upper row's risers of the lower channel
track pass the level of the upper one, where the bias mirror's risers of the upper track rise, so the
floorplan puts OUT on the lower track unless that brings an OUT riser onto a TAIL riser, and then
TAIL. Two risers of one net closer than the Metal3 spacing are joined across their track. The n-well rings of the load and M6 are tied
to a Metal5 VDD track above them, and the p+ rings of the pair, the bias mirror and Rc are strapped on
Metal1 to an outer p+ ring on VSS. Rc's ring is strapped down to the bias ring where that lies below
it, and up to the outer ring otherwise. INP and INN leave at the top edge on Metal3, and OUT and IBIAS
at the bottom edge on the bias mirror's own risers, so no riser of the upper row crosses the bias
mirror. VDD is the Metal5 track and VSS the outer ring. N1, N2, TAIL and NC are labelled where
the benches can probe them. The outer ring's lower-left corner is the cell's origin, and the LEF
abstract keeps that origin.

Cc's plates stand in rows of at most eight, in as few rows as that allows and as even as they can
be, so 16 plates are two rows of eight and 19 are two rows of seven over a row of five, filled out to
seven with a dummy plate at each end. The dummy plates have both terminals on OUT, which the bottom
plates reach already. Cc is still taller than the pair beside it in the committed sizing (27.9 um
against 23.4 um for two rows of 8 um plates), and a single row of sixteen plates, the only
arrangement that would be shorter, would make the cell about 40 percent wider.

tests/cases/opamp_variants.py draws the same floorplan on nine other sizings, and signoff/arrays.toml
holds them to DRC, LVS and extraction. The first three have three pair rows and a longer Rc, a
one-row pair with a single minimum Rc segment, and minimum lengths with a bias row narrower than the
arrays above it. The other six came from random sizings. The fourth, with 19 plates and a long bias
row, once shorted OUT to IBIAS, because M6's OUT riser ran on down through the bias mirror onto its
IBIAS riser. The fifth needs TAIL below OUT in the channel, and the sixth drew a false short in the
floorplan's own net check until every layer went into it as convex pieces. The last three drew
Via3 cuts too close on the OUT track, where two risers stand 0.265, 0.115 and 0.4 um apart: 0.075 um
apart, overlapping, and 0.21 um apart. The seventh came from a probe outside the project, and the last
two from the probe of `make probe-sizings` at seeds 101 to 200, run on a copy with the via_per_tap
fault, which puts the old track back.

Before it returns, the floorplan checks its own wires and cuts, as the canvas draws them on the 5 nm
grid. Wires of two nets that touch or come within the wide-line spacing of their metal, wires of one
net that come that close without joining, and cuts of any nets that stand closer than the kit's cut
spacing (V1.b, Vn.b, TV1.b, TV2.b) or overlap refuse the sizing with a ValueError that names the nets,
the layer and the place in the cell's own coordinates. So does any pair of labels that its wiring
joins, traced through diffusion, poly and every metal. It also refuses a sizing where a riser finds no
room beside an array's trunks, where the N1 and N2 tracks would run into the VDD stacks, or where
neither order of the channel tracks is clear. Where risers of one net meet a Metal4 track closer than
the Via3 pitch (0.19 um cut and 0.22 um space), the track puts one cut on the leftmost, and the Metal3
join across the track carries the others. Only the router's own wires and stacks are in this check:
the cuts inside a placed array are not, and signoff's DRC judges those.

`make probe-sizings` at cd6a06f (seeds 1 to 100) drew 91 sizings, all of which match in the kit's
KLayout LVS deck and pass signoff's DRC, and refused 9, five for the pair's LU.b reach and four for the
VDD stacks. Seeds 101 to 200 on the same commit drew 91, all matching and passing DRC, and refused 9
(eight for LU.b, one for the VDD stacks). With the via_per_tap fault applied to a copy, seeds 1 to 100
gave the same score and seeds 101 to 200 failed DRC twice (the sizings of opamp_v8 and opamp_v9), so
the probe at seed 1 alone would not have found this fault.

## The compact op-amp

`opamp_compact` is the same circuit as the op-amp, sized and drawn for the specification's 3,000 um2
area row, and signed off against its own locked limits in signoff/opamp_compact.toml. The wide
op-amp keeps its wider margins. `make sizing-compact` runs blocks/opamp/compact.py, which writes
build/sizing/opamp_compact.toml; blocks/opamp/sizing_compact.toml is its committed output. The search
takes whole units of every device, screens each candidate by its supply current and by the offset
that the ACM fit and the kit's Pelgrom coefficients predict, and sorts the rest by the sum of their
arrays' areas. The smallest 400 are simulated at every corner and input level. Those that meet gain,
headroom, follower error, systematic offset and a predicted offset three sigma under 4.8 mV are
compensated with the smallest single Cc plate that meets phase margin and bandwidth, and drawn. The
least drawn area wins. The Pelgrom coefficients are read from the kit's sg13g2_moslv_mismatch.lib,
and tests/test_compact.py holds the predicted sigma to a 30-sample Monte Carlo of its own at tt within
a factor of 1.43 either way.

`draw_compact` in blocks/opamp/floorplan.py packs the arrays in two dimensions. The bias mirror runs
along the bottom, in as many stacked rows as the sizing gives. The pair stands above it, the load and
M6 stand over the pair, Rc stands beside the pair or at the end of the PMOS row, and Cc stands at the
right of both rows. The tracks run either in a channel and a band between the rows, as in the wide
floorplan, or on Metal4 across the bias mirror and the PMOS row themselves, with the rows 1 um apart.
INP and INN leave at the left edge on Metal4. NC rises from Rc's bus to TopMetal2 and runs to Cc's
lowest top-plate bus. The sizing's [floorplan] section picks Rc's row and the tracks, and the search
tries every choice with one or two rows of M6 and up to four of the bias mirror. The same floorplan
draws the wide op-amp's sizing and the nine variants as opamp_wide_compact and opamp_v1_compact to
opamp_v9_compact, each with the choices that tests/cases/opamp_variants.py gives it, and
signoff/arrays.toml holds them to DRC, LVS and extraction. Four other choices on those sizings are
refused with the place where two nets would meet, and tests/test_compact.py keeps them as cases.

`make layouts` copies the op-amp's benches into build/benches/opamp_compact/ with tools/bench_copies.py,
with opamp_compact in place of opamp, and copies the sampler's th bench the same way. The sampler's
configuration runs that copy as th_compact, and holds it to linearity_compact and gain_error_compact,
which repeat the limits of the specification's linearity and gain_error rows. `make mc` runs 300
samples of the compact op-amp's offset at the corner where its signoff run found the worst offset, and
`make range` runs both op-amps as followers at nine input levels. doc/opamp.rst ends with the compact
op-amp's section.

## The sampler top cell

`blocks/sampler/floorplan.py` places the sampler's fourteen arrays in two rows around one routing
channel, with the hold capacitor at the right. The lower row holds the NMOS arrays and RPASS (DELAYN,
LOGICN, RPASS, PULL, WEAK, STACK and SWITCH from the left), and the upper row the PMOS arrays with the
delay, bottom-plate and boost plates (CDELAY, DELAYP, LOGICP, CBOTTOM, BOOST and CBOOST). Both rows
end at the same x, beside the hold capacitor. Every net except the hold node, the boost plate's top
and VSS runs on a Metal4 track of the channel, and each array reaches it by a Metal3 riser as in the
op-amp. A cap_cmim array is reached by a stack on its bus over the strap of its first plate on that
net.

The tracks come from `plan_channel` in `spurtile/route.py`. A riser that rises on one net and one
that falls on another closer than the Metal3 spacing would cross, so the rising net takes the lower
track, and nets whose spans keep the Metal4 spacing share a track by the left-edge rule. Where risers
would have to cross both ways, the floorplan moves the upper row along by half a track pitch, up to
twelve steps either way, and refuses the sizing with the nets named after that. Tracks stand 0.8 um
apart, twice the bus spacing, and GATE has an empty track on either side, because every femtofarad on
the boosted gate is taken from the boost.

CDELAY, CBOTTOM and the hold capacitor are mirrored, so that the top-plate buses of the first two face
the channel. The hold capacitor's lowest bus is then VHOLD, and it is placed level with the middle of
the switch's VHOLD trunk. The hold node is one TopMetal2 wire, 8.3 um long, from that trunk onto the
bus, and it never enters the channel. TOP rises from the boost well's trunk over the upper row and
reaches the boost plate's top bus on TopMetal2. The rings of the lower row are strapped on Metal1 to
the outer ring below them, and the VSS bottom-plate buses of the mirrored plates are stacked down to
Metal1 and strapped to the outer ring above. VIN, CLK and VDD leave at the left edge on their tracks,
VHOLD is labelled on its TopMetal2 wire, VSS on the outer ring, and every inner net that the stress
bench probes on its track (TOP on its TopMetal2 wire). The outer ring's lower-left corner is the
cell's origin, and lef/sampler.lef is the committed abstract.

Before it returns, the floorplan runs the router's own check of wires, cuts and labels, as the
op-amp's does. tests/cases/sampler_variants.py draws it on five other sizings, and signoff/arrays.toml
holds them to DRC, LVS and extraction. The first three are a four-unit switch with more boost and stack
units, every plate near its least side, and long delay devices with four units of each pull device
and three RPASS segments. The other two came from `make probe-sizings BLOCK=sampler` at seeds 1 to
40, which first drew 34 sizings, all matching in the kit's KLayout LVS deck, and refused 6 for risers
that crossed both ways in the channel. Fourteen of the drawn ones failed DRC, because a switch finger
of an odd number of 5 nm steps put the hold plates half a grid step off (sampler_v4). The hold
plates now snap to the grid, and the upper row moves along until the channel can be planned
(sampler_v5 needs that). At commit cddf0bf the same seeds drew all 40 sizings, every one matching and
clean in signoff's DRC.

## Regression set

signoff/arrays.toml holds sixteen small arrays described in tests/cases/arrays.py, built by `make`
beside the blocks, the nine op-amp variants, the five sampler variants and one routed cell. Six of the arrays once failed DRC or LVS in a random probe: a dummy between units of one
source, rows of unequal width, PMOS rows without a dummy on a declared dummy net, and cap_cmim plates
1.14 um wide. Six cover minimum sizes, two rows, a dummy in mid-row and a PMOS on a declared well, and
four are rppd and cap_cmim arrays at minimum size and in two rows, with two interleaved devices,
dummies on a declared net and, for the capacitors, one device's top plate on the other's bottom plate.
The configuration runs DRC, LVS and extraction on every cell and a small bench
(benches/arrays/ratio.sp) that checks the unit ratios of two of them after extraction. Two faults put the
old bugs back, and both must fail LVS.

The routed cell, close_taps in tests/cases/routes.py, is one NMOS array whose three drain nets each take
a Metal4 track with two or three Metal3 taps: 0, 0.405 and 0.81 um from the riser (one cut), 0 and
0.41 um (two cuts 0.22 um apart, exactly Vn.b), and 0 and 0.265 um, as on opamp_v7 (one cut). A third
fault, via_per_tap, puts a Via3 on every tap again and keeps the cuts out of the router's own check, and
DRC of close_taps must fail. Drawn with the track as it was before opamp_v7, close_taps failed V3.b in
signoff's DRC three times, at both steps of the 0.405 um chain and at the 0.265 um pair, and not at
the 0.41 um pair.

The kit's KLayout deck purges a MOS device whose four terminals share one net (an edge dummy on the
rail), and a resistor or capacitor whose two terminals do, so a schematic compared with it goes through
`kitlvs.purged` first. A dummy between two units keeps its
gate on the rail and is not purged.

## Own layout checks

Extraction gives R and C only, so three checks of our own cover what signoff cannot see in a layout.

`make check-rings` reads each built cell beside its description, which says what rings it must have.
A MOS or rppd array has one (p+ on VSS or the body net, or n+ in an n-well on the declared well net),
and a block has its outer ring on the net that it declares plus the ring of each placed array, on the
block net that the array's port is joined to. In the GDS each ring must be a diffusion loop with one
hole that holds exactly the devices it guards. It must be all p+ (under pSD) or all n+ inside an n-well
that covers it, covered by Metal1, contacted with no stretch over 1 um without a contact, and joined
through metal to a label of the cell's own top level on its net and on no other. Labels inside placed
arrays are not counted, so a placed array's ring passes only where the block's own wiring reaches the
block's pin. The check prints a line per ring with the net it reached, its contacts and the longest
stretch without one. It found Rc's ring of the third op-amp variant tied to VSS only through the
substrate, because the strap down to the bias ring missed a bias row narrower than the arrays above
it, and the floorplan now straps Rc up to the outer ring in that case.

`make check-patterns` draws every pattern of tests/cases/patterns/patterns.py (the op-amp's and the
sampler's arrays, the sixteen regression arrays and the arrays of the nine op-amp and five sampler
variants) into one GDS, which the kit's KLayout deck extracts once, without simplification and with
the position of every device. For each pattern, the netlister's CDL and the extraction must hold the
same devices, counted per gate finger (a two-finger unit is two fingers) and again after parallel
devices are merged on both sides by one rule (one model and length, the same nets on the same
terminals, source and drain either way round).
Devices with every terminal on one net are set aside on both sides and counted, because the deck
drops them. The readback then names each extracted device by its nets and reads the rows from the top
down and each row from the left, so `DABBAD` with its first two units swapped reads `DBABAD`. The
segments of an rppd string are found by following the string from one named net through its unnamed
joints to the next. The deck does not compare the patterns with their CDL here. signoff's LVS does
that for every array, alone or inside its op-amp variant.

`make check-rules` measures two of the kit's rules on every GDS in build/gds, with the layer numbers
of the kit's layer properties file (sg13g2.lyp), and prints each rule's worst figure per cell against
its limit. A cell with a violation fails, and its line gives the place and the layer.

| Rule | Figure | Limit |
|---|---|---|
| LU.b | largest distance from any part of N+ outside an n-well to a substrate tie (p+ outside an n-well) | at most 20 um |
| M1.e | least spacing beside Metal1 wider than 0.3 um over a parallel run above 1 um | at least 0.22 um |
| M2.e to M5.e | the same beside Metal2 to Metal5 wider than 0.39 um | at least 0.24 um |
| M1.f to M5.f | the same where the line is wider than 10 um and the run above 10 um | at least 0.6 um |
| TM2.bR | the same beside TopMetal2 wider than 5 um over a run above 50 um | at least 5 um |

The LU.b distance is found by sweeping a 256-sided polygon inside a circle around the ties and
bisecting its radius to the 5 nm grid, so it is never less than the true distance. A line counts as
wide only where it survives an opening by half the rule's width, so a line that is wide over 0.8 um of
a long run is judged on those 0.8 um. The spacing is reported within 1 um past the limit, and "nothing
to judge" means no wide line has a long-run neighbour that near. On the layouts of commit 0be2e44 the
largest LU.b distance is 18.37 um, in the op-amp variant opamp_v6 (13.24 um in the opamp itself), and
the least M5.f spacing is 0.6 um, between the sampler's capacitor plates.

tests/cases/rules/cases.py draws 79 cases, each just inside or just past one limit of the table by one
5 nm step (spacing, width and run for every metal rule), plus a line that is wide over part of its run
only, a tie across an n-well, p+ inside an n-well, and two violations of unequal size in both orders.
tests/test_rules.py runs the kit's DRC deck on all of them once. Every case that the deck flags is
flagged here too. Two are flagged here only: N+ that reaches past 20 um while another part of it lies
nearer (the deck flags an N+ shape only where no part of it lies within 20 um), and two Metal2 lines,
both wider than 0.39 um, 0.235 um apart. The deck misses the second because its two-layer spacing check
is shielded, and each wide line hides behind its own copy in the metal layer.

## Op-amp benches

The ngspice decks in benches/opamp/ are the op-amp's testbenches: loop (Middlebrook's double
injection in the follower's feedback path), psrr, dc, range, noise, swing, step and cmrr. Each takes
the supply from `{vdd}` and prints the figures that the specification names. signoff runs them at
the seven corners on the extracted netlist, and `signoff sim signoff/opamp.toml BENCH --schematic`
runs one on the schematic while designing.

## Hand-over views

The xschem symbol blocks/opamp/opamp.sym has the netlist's pins in its order (INP, INN, OUT, IBIAS,
VDD, VSS) and netlists as an instance of the subcircuit `opamp`, so a schematic that places it must
include build/spice/opamp.spice or the extracted netlist. The kit's xschemrc finds the project's
symbols when `XSCHEM_USER_LIBRARY_PATH` names blocks/, and the symbol is then placed as
`opamp/opamp.sym`:

    PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$PWD/blocks xschem -n -s -q -x \
        --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -o build/xschem blocks/opamp/follower_tb.sch

blocks/opamp/follower_tb.sch is the follower into 2 pF with the loop bench's Middlebrook probe, and
prints the loop and dc benches' figures. tests/test_opamp_symbol.py netlists it this way, runs it in
ngspice at tt and holds every figure within 1 percent of the loop and dc benches (the offset within
10 uV, 1 percent of its row).

blocks/opamp/opamp.va is a behavioural model for system simulation. Its small signal is
A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) on two internal nodes, followed by a soft clamp whose slope is
one half at the swing bench's two ends, an output of 10 ohm and a supply current that scales with the
current into IBIAS. The DC gain, bandwidth, swing ends, supply current and offset are a signoff run's
figures at tt. The zero is Rc and Cc's zero with M6's gm at the tt operating point (58.3 MHz), and p2
(28.0 MHz) is set so that the sizing's own loop-gain model keeps its phase margin at its unity-gain
frequency (both in the committed model, drawn from the run at commit 3497003), so p2 stands for the output pole, Rc's pole at N2 and the pair's gate load together. The
model has half the pair's gate capacitance between INP and INN, and no slew limit or noise.
`make model` regenerates it; the committed file names the run it was drawn from.

Compile and load it in ngspice like this:

    openvaf blocks/opamp/opamp.va -o build/opamp.osdi
    * in the deck, after `osdi build/opamp.osdi` in .spiceinit or `pre_osdi` in .control
    .model opamp_va opamp
    .subckt opamp INP INN OUT IBIAS VDD VSS
    Nmodel INP INN OUT IBIAS VDD VSS opamp_va
    .ends opamp

tests/test_opamp_model.py compiles it and runs the loop, dc and swing benches on it and on the
schematic netlist at tt. The tolerances are 1 dB of gain, 10 percent of bandwidth, 5 degrees of phase
margin, 5 percent of swing and 20 mV at either end, 2 percent of supply current and 0.1 mV of offset.
The test also halves or doubles each parameter, and moves the zero into the right half-plane, and
expects each change to fall outside its tolerance.

The sampler's symbol blocks/sampler/sampler.sym has its pins in the netlist's order (VIN, VHOLD, CLK,
VDD, VSS). blocks/sampler/track_hold_tb.sch places it beside the op-amp's symbol as a follower into
2 pF, clocked at 1 MS/s, with VIN moved away from each sampled level in hold.
tests/test_sampler_symbol.py netlists it with the kit's xschemrc, runs it at tt on the schematic
netlists and fails unless each held level lands within 2 mV of its input 300 ns into hold.

blocks/sampler/sampler.va models the switch with its hold capacitor. In track (CLK above 0.7 VDD) a
conductance joins VIN to VHOLD, with an on-resistance that is a cubic in VIN through the ron bench's
eleven levels. As CLK falls through 0.3 VDD, after the switch has opened, a charge of the hold
capacitance times a parabola in the held level (through th's nine steps at the hold edge) lands on
VHOLD, and CLK rising takes it back. A junction catches VHOLD a diode below VSS. The model has no
droop, no clock delay and no supply current, and it draws no charge from VIN at the hold edge. It is
compiled and loaded like the op-amp's (`.model sampler_va sampler`, instance pins VIN VHOLD CLK VDD
VSS). `make model` writes it from `signoff run signoff/sampler.toml --only spec` at tt.
`make check-sampler-model`, the last step of `make check`, compiles the committed model and runs it
through the ron bench and through th with the op-amp's schematic netlist as the buffer. It compares the on-resistance at 0.4, 0.65 and 0.9 V within
5 percent, and the step at 0.65 V within 25 percent, with the run that `make check` has just made.
The step is the looser of the two, because the op-amp's input and the switch take a share of the charge
that the model puts on its own hold capacitance. tests/test_sampler_model.py checks the fits by hand,
the tolerances at their edges, and that a doubled resistance or charge and a charge of the wrong sign
are caught.

## Crossing corners

signoff/crossings/ holds one configuration per block with corners outside the specification's: slow
and cold, slow and hot, and fast and hot at 1.08 V, and slow MOS with fast passives and the reverse at
-40 and 125 C. `make crossings` runs the block's shortest benches there (the op-amp's dc, loop and
range, the sampler's ron and th) and writes doc/crossings.rst. A case that misses a row is mended and kept as a corner of the
block's configuration, or listed on signoff/pending as `crossings:BLOCK:CASE`, and
tests/test_crossings.py holds doc/crossings.csv and that list to each other. In the study made at
commit 62802e0 the op-amp meets every row at every case. The sampler misses on_resistance at the three
1.08 V cases (258.3 to 306.6 ohm with 0.9 V in, against 250), because its boosted gate sits about
VDD above the input, and those three cases are listed.
