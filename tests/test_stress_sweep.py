"""The stress bench's input sweep: read back from the deck's input, and its generator's refusals."""

import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from deck_reading import jumps, number, stimulus

TH = ROOT / "benches" / "sampler" / "th.sp"
STRESS = ROOT / "benches" / "sampler" / "stress.sp"
SWEEP = ROOT / "benches" / "sampler" / "stress_sweep.py"
LOW, HIGH = 0.4, 0.9


def run_sweep(*args):
    return subprocess.run([sys.executable, str(SWEEP), *map(str, args)], capture_output=True, text=True)


def full_scale_steps(deck):
    """Full-scale 1 ns steps as (edge, falling, offset, start) with the offset from the CLK edge before
    them, in seconds: 'track' after CLK starts to rise, 'hold' within 5 ns of CLK starting to fall. A
    step counts only if the input sat at its start level when that CLK edge began."""
    points, clock = stimulus(deck)
    delay, rise, fall, width, period = clock
    times, volts = zip(*points)
    found = []
    for _, start, before, after, change in jumps(points, clock):
        pair = (round(before, 3), round(after, 3))
        if pair not in ((LOW, HIGH), (HIGH, LOW)) or abs(change - 1e-9) > 1e-12:
            continue
        track = delay + period * np.floor((start - delay + 1e-12) / period)
        hold = track + rise + width
        if abs(start - hold) <= 5e-9:
            edge, at = "hold", hold
        else:
            edge, at = "track", track
        if round(float(np.interp(min(at, start), times, volts)), 3) == pair[0]:
            found.append((edge, pair[1] < pair[0], start - at, start))
    return found


def offsets(steps, edge, falling):
    return sorted(offset for kind, down, offset, _ in steps if kind == edge and down == falling)


def widest_gap(values, first, last):
    inside = [first] + [value for value in values if first <= value <= last] + [last]
    return max(later - earlier for earlier, later in zip(inside, inside[1:]))


def stop(deck):
    return number(re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE).group(1))


def test_sweep_is_current():
    done = run_sweep(TH, STRESS, "--check")
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("falling", [True, False])
def test_steps_every_2_ns_across_early_track(falling):
    found = offsets(full_scale_steps(STRESS.read_text()), "track", falling)
    assert widest_gap(found, 0.0, 30e-9) <= 2e-9 + 1e-12
    assert min(found) <= 1e-12 and max(found) >= 30e-9 - 1e-12


@pytest.mark.parametrize("falling", [True, False])
def test_steps_around_the_hold_edge(falling):
    found = offsets(full_scale_steps(STRESS.read_text()), "hold", falling)
    assert min(found) <= -2e-9 + 1e-12 and max(found) >= 2e-9 - 1e-12
    assert widest_gap(found, -2e-9, 2e-9) <= 0.5e-9 + 1e-12


def test_every_step_lies_within_the_run():
    deck = STRESS.read_text()
    # 15 ns after a step ends, as for the steps of th in track
    assert max(start for *_, start in full_scale_steps(deck)) + 16e-9 <= stop(deck) + 1e-15


def with_input(deck, points):
    """The deck with its input replaced by these corners, on one line."""
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.lower().startswith("vin "))
    last = first + 1
    while lines[last].startswith("+"):
        last += 1
    text = " ".join(f"{time * 1e9:.6f}n {volts:g}" for time, volts in points)
    return "\n".join(lines[:first] + [f"Vin vin 0 pwl({text})"] + lines[last:]) + "\n"


@pytest.mark.parametrize("falling", [True, False])
def test_a_missing_step_is_seen(falling):
    deck = STRESS.read_text()
    points, _ = stimulus(deck)
    assert stimulus(with_input(deck, points))[0] == points
    # the step 16 ns into track of one direction, and the opposite step at the hold edge after it, made flat
    start = next(step[3] for step in full_scale_steps(deck)
                 if step[0] == "track" and step[1] == falling and abs(step[2] - 16e-9) < 1e-12)
    index = next(index for index, (time, _) in enumerate(points) if abs(time - start) < 1e-15)
    level = points[index][1]
    changed = points[:index] + [(time, level) for time, _ in points[index:index + 4]] + points[index + 4:]
    assert points[index + 4][1] == level
    found = offsets(full_scale_steps(with_input(deck, changed)), "track", falling)
    assert widest_gap(found, 0.0, 30e-9) > 2e-9


def test_input_before_the_sweep_is_the_input_of_th():
    until = 2.6e-6
    th, _ = stimulus(TH.read_text())
    stress, _ = stimulus(STRESS.read_text())
    assert [point for point in stress if point[0] < until] == [point for point in th if point[0] < until]
    assert np.interp(until, *zip(*stress)) == np.interp(until, *zip(*th))


def test_missing_th_fails(tmp_path):
    done = run_sweep(tmp_path / "none.sp", STRESS, "--check")
    assert done.returncode == 1 and done.stderr.startswith("stress_sweep:")


@pytest.mark.parametrize("text, message", [
    ("* no input\n.end\n", "no Vin"),
    ("Vin vin 0 dc 0.4\n", "not a pwl"),
    ("Vin vin 0 pwl(0 0.4 1n)\n", "odd count"),
    ("Vin vin 0 pwl(0 0.4 1n 0.5x)\n", "not a number"),
    ("Vin vin 0 pwl(0 0.4 2600n 0.4)\n", "must sit at 0.9 V")])
def test_garbled_th_input_fails(tmp_path, text, message):
    path = tmp_path / "th.sp"
    path.write_text(text)
    done = run_sweep(path, STRESS, "--check")
    assert done.returncode == 1 and message in done.stderr


@pytest.mark.parametrize("change, message", [("markers", "generated part"), ("transient", "one transient")])
def test_garbled_deck_fails(tmp_path, change, message):
    deck = STRESS.read_text()
    if change == "markers":
        deck = deck.replace("* end of input and sweep grids\n", "")
    else:
        deck = deck.replace("\n.control\n", "\n.control\ntran 1n 10n\n")
    path = tmp_path / "stress.sp"
    path.write_text(deck)
    done = run_sweep(TH, path)
    assert done.returncode == 1 and message in done.stderr
