"""The track-and-hold and stress benches: their stimulus, the stress probes and the figures read a second way."""

import re
import subprocess
import sys

import numpy as np
import pytest

from blocks.opamp import cells as opamp
from blocks.sampler import cells, sizing
from spurtile import netlist
from spurtile.sizing import spice

from conftest import ROOT
from deck_reading import broken_grids, covered, grids, jumps, number, source, stimulus

DECK = ROOT / "benches" / "sampler" / "th.sp"
STRESS = ROOT / "benches" / "sampler" / "stress.sp"
PAIRS = ROOT / "benches" / "sampler" / "stress_pairs.py"
NETLIST = ROOT / "build" / "spice" / "sampler.spice"


def four_jumps(deck):
    points, clock = stimulus(deck)
    delay, rise, fall, width, period = clock
    changes = jumps(points, clock)
    seen = set()
    for kind, start, before, after, edge in changes:
        pair = (round(before, 3), round(after, 3))
        if pair not in ((0.4, 0.9), (0.9, 0.4)) or abs(edge - 1e-9) > 1e-12:
            continue
        if kind == "track" and (start - delay) % period >= 100e-9 - 1e-12:
            seen.add(("track", pair))
        if kind == "hold":
            # the level held in the sample before must be the old input, so the next track edge
            # sees the whole jump between VIN and VHOLD
            track_end = start - ((start - delay) % period) + rise + width
            if track_end > start:
                track_end -= period
            held_before = np.interp(track_end, *zip(*points))
            if track_end > delay and round(float(held_before), 3) == pair[0]:
                seen.add(("hold", pair))
    return seen


def test_deck_holds_all_four_jumps():
    seen = four_jumps(DECK.read_text())
    assert seen == {("hold", (0.4, 0.9)), ("hold", (0.9, 0.4)), ("track", (0.4, 0.9)), ("track", (0.9, 0.4))}


def test_a_missing_jump_is_seen():
    deck = DECK.read_text()
    # the step back up within track removed: the 0.4 V to 0.9 V step in track is gone
    changed = deck.replace("300n 0.4 301n 0.9", "300n 0.4 301n 0.4")
    assert changed != deck
    assert ("track", (0.4, 0.9)) not in four_jumps(changed)
    # the input left at 0.9 V in the first hold phase: no 0.9 V to 0.4 V jump in hold
    kept = deck.replace("800n 0.9 801n 0.4", "800n 0.9 801n 0.9")
    assert kept != deck
    assert ("hold", (0.9, 0.4)) not in four_jumps(kept)


# the circuit and clock lines that the stress bench shares with th; tests/test_stress_sweep.py
# compares the input up to the start of the sweep
SHARED = ("Vdd", "Ibias", "Cload", "Xdut", "Xbuffer", "Vclk")
# a grid window around each event of the stress run: from 1 ns before it starts to these times after
# it ends. At ss_hot EN rises about 17 ns after the track edge, and the delayed clocks settle within
# 10 ns of the hold edge; a jump in hold moves no gate until the next track edge.
BEFORE = 1e-9
AFTER = {"track edge": 30e-9, "hold edge": 15e-9, "track jump": 15e-9, "hold jump": 5e-9}
# the most spacing of a grid's time points, in th's part and in the sweep, which starts with th's third
# hold edge at 2.6 us (taken from 2.59 us, so that rounding cannot put that edge into th's part)
SPACING = 20e-12
SWEEP_FROM = 2.59e-6
SWEEP_SPACING = 250e-12


def events(deck):
    """Every event that the stress run must resolve, as (kind, start, end), up to the run's stop."""
    points, clock = stimulus(deck)
    delay, rise, fall, width, period = clock
    runs = re.findall(r"^tran (\S+) (\S+)", deck, re.MULTILINE)
    if len(runs) != 1:
        raise ValueError("the stress deck must hold one transient")
    stop = number(runs[0][1])
    found = []
    edge = delay
    while edge < stop:
        found += [("track edge", edge, edge + rise), ("hold edge", edge + rise + width, edge + rise + width + fall)]
        edge += period
    found += [(f"{kind} jump", start, start + change) for kind, start, _, _, change in jumps(points, clock)]
    return [event for event in found if event[1] < stop], stop


def uncovered(deck):
    """The events that no grid covers from BEFORE ahead of them to their time AFTER, within the run."""
    windows = grids(deck)
    found, stop = events(deck)
    missing = []
    for kind, start, end in found:
        want = (start - BEFORE, min(end + AFTER[kind], stop))
        if not covered(windows, *want, SPACING if start < SWEEP_FROM else SWEEP_SPACING):
            missing.append((kind, start))
    return missing


def test_stress_bench_runs_the_circuit_and_clock_of_th():
    th, stress = DECK.read_text(), STRESS.read_text()
    for name in SHARED:
        assert source(stress, name) == source(th, name)
    for directive in (".ic", ".nodeset", ".option"):
        assert [line for line in stress.splitlines() if line.startswith(directive)] == \
            [line for line in th.splitlines() if line.startswith(directive)]


def test_stress_run_covers_every_jump_and_edge():
    deck = STRESS.read_text()
    assert uncovered(deck) == []
    # all four jumps are in the run, and the rise in hold comes once between two real samples,
    # not only from the hold node's initial condition
    points, clock = stimulus(deck)
    _, stop = events(deck)
    delay, rise, fall, width, period = clock
    seen = set()
    for kind, start, before, after, _ in jumps(points, clock):
        # a jump in hold shows at the next track edge
        shows = start if kind == "track" else start - ((start - delay) % period) + period
        if shows + AFTER["track edge"] <= stop and (kind == "track" or start > delay):
            seen.add((kind, before < after))
    assert seen == {("track", True), ("track", False), ("hold", True), ("hold", False)}


@pytest.mark.parametrize("name, spacing", [("Vgrid1", SPACING), ("Vgridsweep1", SWEEP_SPACING)])
@pytest.mark.parametrize("change", ["drop", "short", "wide"])
def test_a_gap_in_the_grid_is_seen(change, name, spacing):
    # the first grid of th's part or of the sweep 1 ps wider than the most spacing, one pulse short, or gone
    changed = broken_grids(STRESS.read_text(), 1e-12, name)[change]
    if change == "wide":
        assert max(step for _, _, step in grids(changed)) > spacing
    assert uncovered(changed) != []


def test_a_second_transient_fails():
    with pytest.raises(ValueError, match="one transient"):
        events(STRESS.read_text().replace("\n.control\n", "\n.control\ntran 1n 10n\n"))


def test_nine_levels_evenly_spread():
    deck = DECK.read_text()
    levels = [float(value) for value in re.search(r"compose levels values (.*)", deck).group(1).split()]
    assert sorted(levels) == pytest.approx([0.4 + 0.0625 * step for step in range(9)])
    assert levels[:2] == [0.4, 0.9]


def test_stress_probes_are_current():
    done = subprocess.run([sys.executable, str(PAIRS), str(NETLIST), str(STRESS), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


# two devices whose gate-source pairs see unequal voltages, for the probes' choice of the largest
SMALL = """.subckt sampler_x GATE PASS VSS
XMA_1 VSS GATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB_1 VSS PASS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends sampler_x
.subckt sampler VIN VHOLD CLK VDD VSS
XU GATE PASS VSS sampler_x
.ends sampler
"""


@pytest.mark.parametrize("gate, passing, largest", [(0.9, 0.7, "gate to vss"), (0.7, 0.9, "pass to vss")])
def test_probes_name_the_largest_pair(tmp_path, gate, passing, largest):
    sys.path.insert(0, str(PAIRS.parent))
    import stress_pairs
    lines = stress_pairs.probes(SMALL)
    # the pairs' nets driven by sources in place of the devices, so that ngspice needs no models
    deck = "\n".join(["* probes of two pairs", ".subckt sampler VIN VHOLD CLK VDD VSS",
                      f"VG GATE VSS pulse(0 {gate} 1n 1n 1n 2n 10n)", f"VP PASS VSS pulse(0 {passing} 1n 1n 1n 2n 10n)",
                      ".ends sampler", "Xdut vin vhold clk vdd 0 sampler", "Vin vin 0 0", ".control", "tran 0.1n 10n"]
                     + lines + [".endc", ".end", ""])
    (tmp_path / "probes.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "probes.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(re.findall(r"^(stress_\w+) = (\S+)$", done.stdout, re.MULTILINE))
    assert float(printed["stress_v"]) == pytest.approx(max(gate, passing), abs=1e-6)
    assert float(printed["stress_gate_vss"]) == pytest.approx(gate, abs=1e-6)
    assert f"largest pair: {largest}" in done.stdout.splitlines()


def test_a_device_that_the_bench_does_not_probe_fails(tmp_path):
    text = NETLIST.read_text().replace(".ends sampler_stack",
                                       "XEXTRA_1 GATE CASC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2\n.ends sampler_stack")
    extra = tmp_path / "sampler.spice"
    extra.write_text(text)
    done = subprocess.run([sys.executable, str(PAIRS), str(extra), str(STRESS), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "does not probe" in done.stderr


@pytest.mark.parametrize("text", ["", "XA a b c sampler_x\n", ".subckt sampler A\nXA A nothing\n.ends sampler\n"])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "sampler.spice"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(PAIRS), str(path), str(STRESS), "--check"], capture_output=True, text=True)
    assert done.returncode == 1 and done.stderr.startswith("stress_pairs:")


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(PAIRS), str(tmp_path / "none.spice"), str(STRESS), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 1


def test_deck_without_generated_part_fails(tmp_path):
    deck = tmp_path / "stress.sp"
    deck.write_text("* title\n.end\n")
    done = subprocess.run([sys.executable, str(PAIRS), str(NETLIST), str(deck)], capture_output=True, text=True)
    assert done.returncode == 1 and "generated part" in done.stderr


# the figures of one tt run, read again from the waveform

def held_figures(times, out, deck):
    """inl_mv, gain_error_pct, droop_mv and pedestal_mv from the coarse run's output waveform."""
    samples = [int(value) for value in re.search(r"compose samples values (.*)", deck).group(1).split()]
    levels = [float(value) for value in re.search(r"compose levels values (.*)", deck).group(1).split()]
    at = lambda time: float(np.interp(time, times, out))
    held, steps, changes = [], [], []
    for sample in samples:
        edge = sample * 1e-6 + 600e-9
        held.append(at(edge + 100e-9))
        steps.append(held[-1] - at(edge - 1e-9))
        changes.append((at(edge + 499e-9) - held[-1]) * 500 / 399)
    slope = (held[1] - held[0]) / (levels[1] - levels[0])
    inl = max(abs(value - held[0] - slope * (level - levels[0])) for value, level in zip(held, levels))
    return {"inl_mv": inl * 1e3, "gain_error_pct": (slope - 1) * 100, "droop_mv": max(map(abs, changes)) * 1e3,
            "pedestal_mv": max(map(abs, steps)) * 1e3, "pedestals": dict(zip(levels, steps))}


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("th")
    deck = DECK.read_text()
    text = netlist.text(cells.sampler()) + netlist.text(opamp.opamp())
    # the waveform is written after the run
    replace = {"* the counted sample of each level and its input": "wrdata out.dat v(out)"}
    printed = spice.run(spice.bench(DECK, spice.corner("tt", sizing.LIMITS), text, replace), folder,
                        ["inl_mv", "gain_error_pct", "droop_mv", "pedestal_mv"])
    # the deck's own waveform file sets wr_vecnames, so this one has a header line too
    data = np.loadtxt(folder / "out.dat", skiprows=1)
    return printed, held_figures(data[:, 0], data[:, 1], deck)


def test_figures_read_again_from_the_waveform(tt_run):
    printed, read = tt_run
    assert printed["inl_mv"] == pytest.approx(read["inl_mv"], abs=0.02)
    assert printed["gain_error_pct"] == pytest.approx(read["gain_error_pct"], abs=0.005)
    assert printed["droop_mv"] == pytest.approx(read["droop_mv"], abs=0.02)
    assert printed["pedestal_mv"] == pytest.approx(read["pedestal_mv"], abs=0.02)


def test_pedestal_against_the_sizing(tt_run):
    # the sizing's charge estimate on the hold capacitance, at 0.9 V where the pedestal is largest
    _, read = tt_run
    predicted = cells.read_sizing()["predicted"]["tt"]["pedestal_900mv_mv"]
    measured = read["pedestals"][0.9] * 1e3
    assert predicted < 0 and measured < 0
    assert 0.6 < measured / predicted < 1.6
