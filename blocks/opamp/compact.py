"""Sizing of the compact op-amp for least area: whole units searched in rising estimated area.

Each candidate is first judged without a simulation, by its supply current and by the offset that
the ACM inversion levels and the kit's Pelgrom coefficients predict. Those that pass are simulated
at every corner, compensated with the smallest Cc plate that meets phase margin and bandwidth, and
drawn, and the search ends once no candidate left can beat the smallest drawn area. `make
sizing-compact` writes build/sizing/opamp_compact.toml; blocks/opamp/sizing_compact.toml is its
committed output, which `make` reads."""

import argparse
import copy
import itertools
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from blocks.opamp import cells, floorplan, sizing, smallsignal
from spurtile import build, layout
from spurtile.sizing import acm, mismatch, spice

# search space, in whole units
REFERENCES = ((1, 1), (2, 1), (1, 2))      # (reference units, tail units)
PAIR_LENGTHS = (2.0, 3.0, 4.0)
PAIR_FINGERS = (3.0, 4.0, 5.0, 6.0)
LOAD_LENGTH = 0.5
LOAD_FINGERS = (2.0, 3.0, 4.0, 6.0, 8.0)
SINKS = (6, 8, 10, 12)
M6_UNITS = 16                              # most M6 units, each a whole number of load fingers wide
BIAS_LENGTHS = (3.0, 4.0, 5.0)
BIAS_FINGERS = (1.0, 2.0, 3.0)
PLATE_SIDES = [side / 2 for side in range(12, 49)]          # Cc of one plate, 6 to 24 um
RC_LENGTHS = [length / 2 for length in range(4, 41, 2)]     # one 0.5 um segment, 2 to 20 um
RC_WIDTH = 0.5
PLATE_GRID = 0.25

# targets, with the same guard bands for extraction as the wide op-amp's, and the offset's 3 sigma
# held under 80 percent of its row so that 30 samples are not a lucky draw
OFFSET_LIMIT = 6.0 * 0.8
# candidates simulated, the smallest array areas first
BUDGET = 400
SYSTEMATIC_LIMIT = 0.5


# the figure at the end of a reason, left out when reasons are counted
FIGURE = re.compile(r" -?[0-9.]+ (uA|mV|dB)$")


class CompactError(RuntimeError):
    pass


@dataclass(frozen=True)
class Core:
    """Everything but Rc and Cc."""

    reference_units: int
    tail_units: int
    sink_units: int
    pair_length: float
    pair_finger: float
    load_finger: float
    m6_finger: float
    m6_units: int
    bias_length: float
    bias_finger: float

    def sizing(self, plate_side=PLATE_SIDES[0], rc_length=RC_LENGTHS[0], bias_rows=1):
        return {
            "reference": {"current_ua": round(sizing.REFERENCE * 1e6, 6)},
            "pair": {"length": self.pair_length, "finger": self.pair_finger, "units": 2},
            "load": {"length": LOAD_LENGTH, "finger": self.load_finger, "units": 2},
            "m6": {"length": LOAD_LENGTH, "finger": self.m6_finger, "units": self.m6_units},
            "bias": {"length": self.bias_length, "finger": self.bias_finger, "reference_units": self.reference_units,
                     "tail_units": self.tail_units, "sink_units": self.sink_units, "rows": bias_rows},
            "rc": {"width": RC_WIDTH, "length": rc_length, "segments": 1},
            "cc": {"side": plate_side, "plates": 1},
        }

    @property
    def tail_current(self):
        return sizing.REFERENCE * self.tail_units / self.reference_units

    @property
    def sink_current(self):
        return sizing.REFERENCE * self.sink_units / self.reference_units

    @property
    def supply(self):
        return sizing.REFERENCE + self.tail_current + self.sink_current


def m6_shape(sink_units, tail_units, load_finger):
    """(finger, units) of M6 at M3's length and inversion level, the fewest units of a whole number of
    load fingers each, or None past M6_UNITS."""
    # (W/L)6 / (W/L)3 = 2 (W/L)7 / (W/L)5, with M3 two units of the load finger
    width = Fraction(2 * sink_units * 2, tail_units)
    for fingers in range(1, 9):
        units = width / fingers
        if units.denominator == 1 and units <= M6_UNITS:
            return load_finger * fingers, int(units)
    return None


def cores():
    for (reference, tail), sink, pair_length, pair_finger, load_finger, bias_length, bias_finger in itertools.product(
            REFERENCES, SINKS, PAIR_LENGTHS, PAIR_FINGERS, LOAD_FINGERS, BIAS_LENGTHS, BIAS_FINGERS):
        shape = m6_shape(sink, tail, load_finger)
        if shape:
            yield Core(reference, tail, sink, pair_length, pair_finger, load_finger, *shape, bias_length, bias_finger)


def fitted(table, length):
    """(n, isq_na) of the ACM fit at `length`, linear between the characterised lengths."""
    lengths = sorted(float(key) for key in table)
    if not lengths[0] <= length <= lengths[-1]:
        raise CompactError(f"length {length:g} um is outside the characterised {lengths[0]:g} to {lengths[-1]:g} um")
    upper = next(value for value in lengths if value >= length)
    lower = max(value for value in lengths if value <= length)
    share = 0.0 if upper == lower else (length - lower) / (upper - lower)
    low, high = table[f"{lower:g}"], table[f"{upper:g}"]
    return tuple(low[key] + share * (high[key] - low[key]) for key in ("n", "isq_na"))


def predicted_offset(core, devices, coefficients):
    """One sigma of the input offset in mV at tt, from ACM inversion levels and Pelgrom coefficients."""
    typical = devices["tt"]
    current = core.tail_current / 2
    pair_width, load_width = 4 * core.pair_finger, 4 * core.load_finger

    def gm_over_id(polarity, length, width):
        slope, isq = fitted(typical[polarity], length)
        level = acm.inversion(current, isq * 1e-9, width, length)
        return acm.gm(1.0, level, slope, 27.0)

    pair = gm_over_id("nmos", core.pair_length, pair_width)
    load = gm_over_id("pmos", LOAD_LENGTH, load_width)
    return mismatch.pair_offset_mv(coefficients, pair_width * core.pair_length, load_width * LOAD_LENGTH,
                                   pair, load, 1.0 / pair, 1.0 / load)


def simulated_offset(trial, points, coefficients):
    """Worst one-sigma offset over the corners in mV, from each corner's operating point at 0.6 V."""
    worst = 0.0
    units = sizing.placed(cells.opamp(trial))
    pair_area = 2 * trial["pair"]["finger"] * trial["pair"]["length"] * units["M1"].units
    load_area = 2 * trial["load"]["finger"] * trial["load"]["length"] * units["M3"].units
    for by_input in points.values():
        devices = by_input[0.6].devices
        gm_pair, gm_load = devices["M1"]["gm"], devices["M3"]["gm"]
        current = abs(devices["M1"]["ids"])
        worst = max(worst, mismatch.pair_offset_mv(coefficients, pair_area, load_area, gm_pair, gm_load,
                                                   current / gm_pair, current / gm_load))
    return worst


ARRAY_AREAS = {}


def array_area(trial):
    """Sum of the arrays' own bounding boxes in um2, a lower bound of the drawn block's area; each
    distinct array is drawn once."""
    total = 0.0
    for cell in cells.compact(trial).cells():
        key = (type(cell).__name__, cell.width, cell.length, tuple(cell.pattern))
        if key not in ARRAY_AREAS:
            drawing = layout.new_layout()
            box = build.draw(drawing, cell).cell.dbbox()
            ARRAY_AREAS[key] = box.width() * box.height()
        total += ARRAY_AREAS[key]
    return total


def area(trial):
    """(area in um2, sizing) of the smallest drawing of the compact floorplan over the row counts of the
    bias array and M6, the rows that Rc can stand in, both ways of running the tracks and both shapes of
    Cc, or None where none draws."""
    best = None
    side = trial["cc"]["side"]
    # Cc as one plate, or as two in a column with at least the one plate's area
    column = math.ceil(side / math.sqrt(2) / PLATE_GRID - 1e-9) * PLATE_GRID
    shapes = ((1, side), (2, column))
    for rows, m6_rows, rc_row, tracks, (plates, plate_side) in itertools.product(
            range(1, 5), (1, 2), floorplan.RC_ROWS, floorplan.TRACKS, shapes):
        if trial["m6"]["units"] % m6_rows:
            continue
        attempt = copy.deepcopy(trial)
        attempt["bias"]["rows"], attempt["m6"]["rows"] = rows, m6_rows
        attempt["cc"] = {"side": plate_side, "plates": plates, "columns": 1}
        attempt["floorplan"] = {"rc_row": rc_row, "tracks": tracks}
        try:
            block = cells.compact(attempt)
            drawing = layout.new_layout()
            box = floorplan.draw_compact(drawing, block).dbbox()
        except ValueError:
            continue
        value = box.width() * box.height()
        if best is None or value < best[0]:
            best = (value, attempt)
    return best


def _operating_points(job):
    trial, corner, vin, folder = job
    return corner.name, vin, sizing.operating_point(trial, corner, vin, folder)


def evaluate(trials, folder, pool, inputs=sizing.HEADROOM_INPUTS):
    """Operating points of every trial at every corner and input level, all on one pool."""
    corners = spice.corners(sizing.LIMITS)
    jobs = [(trial, corner, vin, Path(folder) / f"{index}" / f"{corner.name}_{vin:g}")
            for index, trial in enumerate(trials) for corner in corners for vin in inputs]
    found = [{corner.name: {} for corner in corners} for _ in trials]
    per_trial = len(corners) * len(inputs)
    for position, (name, vin, point) in enumerate(pool.map(_operating_points, jobs)):
        found[position // per_trial][name][vin] = point
    return found


def _compensate(job):
    return compensate(*job)


def compensate(trial, points, devices):
    """The smallest Cc plate, with the Rc length of widest worst margin, that meets phase margin and
    bandwidth at every corner: (sizing, figures), or None."""
    # the slow hot corner binds bandwidth and the fast cold one phase margin, so they are tried first;
    # a larger plate only lowers the bandwidth, so the search ends at the first plate on which no Rc
    # keeps it
    order = sorted(points, key=lambda name: (name != "ss_hot", name != "ff_cold", name))
    for side in PLATE_SIDES:
        best, wide_enough = None, False
        for length in RC_LENGTHS:
            attempt = copy.deepcopy(trial)
            attempt["cc"]["side"], attempt["rc"]["length"] = side, length
            block = cells.opamp(attempt)
            found = {}
            for position, name in enumerate(order):
                try:
                    figures = sizing.loop_figures(points[name][0.6], block, *sizing.passives(block, devices[name]))
                except smallsignal.LoopError:
                    break
                if position == 0 and figures.ugb_mhz >= sizing.BANDWIDTH:
                    wide_enough = True
                if figures.pm_deg < sizing.PHASE_MARGIN or figures.ugb_mhz < sizing.BANDWIDTH:
                    break
                found[name] = figures
            if len(found) < len(order):
                continue
            margin = min(item.pm_deg for item in found.values()) - sizing.PHASE_MARGIN
            bandwidth = min(item.ugb_mhz for item in found.values()) / sizing.BANDWIDTH - 1.0
            score = min(margin / sizing.PHASE_MARGIN, bandwidth)
            if best is None or score > best[0]:
                best = (score, attempt, {name: found[name] for name in points})
        if best:
            return best[1], best[2]
        if not wide_enough:
            return None
    return None


def judge_middle(core, points, devices, coefficients):
    """Reasons the candidate misses from its operating points at 0.6 V in, with its offset's sigma and
    systematic part in mV."""
    trial = core.sizing()
    reasons = []
    supply = max(by_input[0.6].idd for by_input in points.values())
    if supply > sizing.SUPPLY_LIMIT:
        reasons.append(f"supply {supply * 1e6:.1f} uA")
    systematic = max(abs(by_input[0.6].out - 0.6) * 1e3 for by_input in points.values())
    if systematic > SYSTEMATIC_LIMIT:
        reasons.append(f"systematic offset {systematic:.2f} mV")
    sigma = simulated_offset(trial, points, coefficients)
    if 3 * sigma + systematic > OFFSET_LIMIT:
        reasons.append(f"offset 3 sigma {3 * sigma:.2f} mV")
    block = cells.opamp(trial)
    gain = min(sizing.loop_figures(by_input[0.6], block, *sizing.passives(block, devices[name])).dc_gain_db
               for name, by_input in points.items())
    if gain < sizing.GAIN:
        reasons.append(f"gain {gain:.2f} dB")
    return reasons, sigma, systematic


def judge_range(points):
    """Reasons the candidate misses at 0.4 V and 0.9 V in."""
    room = sizing.headroom(points)
    reasons = []
    if min(item["pair_margin_v"] for item in room.values()) < 0:
        reasons.append("M1 or M2 out of saturation at 0.9 V")
    if max(item["error_mv"] for item in room.values()) > sizing.ERROR_LIMIT:
        reasons.append("follower error at 0.4 V or 0.9 V")
    return reasons


def search(devices, coefficients, work, workers, log=print, budget=None):
    """The candidate of least drawn area that meets every target."""
    screened = []
    for core in cores():
        if core.supply > sizing.SUPPLY_LIMIT:
            continue
        if 3 * predicted_offset(core, devices, coefficients) > OFFSET_LIMIT:
            continue
        screened.append((array_area(core.sizing(bias_rows=2)), core))
    screened.sort(key=lambda item: item[0])
    log(f"{len(screened)} candidates pass the supply and the predicted offset")

    best, attempts, met = None, [], []
    total = len(screened)
    if budget is not None:
        screened = screened[:budget]
    with ProcessPoolExecutor(workers) as pool:
        for start in range(0, len(screened), workers):
            chunk = screened[start:start + workers]
            if best is not None and chunk[0][0] >= best["area"]:
                break
            # the middle input first, and both ends of the range only for the candidates that pass there
            trials = [core.sizing() for _, core in chunk]
            folder = Path(work) / f"chunk{start // workers}"
            points = evaluate(trials, folder, pool, (0.6,))
            judged = [judge_middle(core, found, devices, coefficients) for (_, core), found in zip(chunk, points)]
            ready = [position for position, (reasons, _, _) in enumerate(judged) if not reasons]
            ends = evaluate([trials[position] for position in ready], folder / "ends", pool, (0.4, 0.9))
            for position, found in zip(ready, ends):
                for name, by_input in found.items():
                    points[position][name].update(by_input)
                judged[position][0].extend(judge_range(points[position]))
            ready = [position for position in ready if not judged[position][0]]
            compensated = dict(zip(ready, pool.map(_compensate, [(trials[position], points[position], devices)
                                                                  for position in ready])))
            for position, ((bound, core), (reasons, sigma, systematic)) in enumerate(zip(chunk, judged)):
                found = compensated.get(position)
                if not reasons and found is None:
                    reasons.append("no Cc plate up to 24 um meets phase margin and bandwidth")
                drawn = area(found[0]) if found else None
                if found and drawn is None:
                    reasons.append("the floorplan draws no arrangement of it")
                record = {"candidate": start + position, "bound_um2": round(bound, 1),
                          "result": "; ".join(reasons) or "met"}
                if drawn:
                    record["area_um2"] = round(drawn[0], 1)
                    met.append((core, drawn[1], drawn[0]))
                attempts.append((core, record))
                log(f"{start + position}: {core} bound {bound:.0f} um2: {record['result']}"
                    + (f", {drawn[0]:.0f} um2" if drawn else ""))
                if drawn and (best is None or drawn[0] < best["area"]):
                    best = {"area": drawn[0], "sizing": drawn[1], "figures": found[1], "points": points[position],
                            "sigma": sigma, "systematic": systematic, "core": core}
    if best is None:
        raise CompactError(f"no candidate meets the targets after {len(attempts)} simulated")
    best["attempts"], best["met"], best["screened"] = attempts, met, total
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the compact op-amp for least area.")
    parser.add_argument("--out", default="build/sizing/opamp_compact.toml")
    parser.add_argument("--work", default="build/sizing/opamp_compact")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--budget", type=int, default=BUDGET, help="simulate at most this many candidates")
    args = parser.parse_args(argv)
    coefficients = mismatch.read()
    result = search(sizing.table(), coefficients, args.work, args.workers,
                    log=lambda line: print(line, file=sys.stderr, flush=True), budget=args.budget)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(render(result, coefficients))
    print(f"sizing: {args.out}")
    return 0


def render(result, coefficients):
    """sizing_compact.toml: the sizes that `make` reads, then what the search predicted and tried."""
    value = sizing._value
    trial = result["sizing"]
    lines = ["# Compact two-stage op-amp sizing, the least drawn area that the search found.",
             "# Generated by blocks.opamp.compact (make sizing-compact) from spurtile/sizing/devices.toml and the",
             "# kit's mismatch library; do not edit.", ""]
    for section in ("reference", "pair", "load", "m6", "bias", "rc", "cc", "floorplan"):
        lines.append(f"[{section}]")
        lines += [f"{key} = {value(item)}" for key, item in trial[section].items()]
        lines.append("")
    nmos, pmos = coefficients["nmos"], coefficients["pmos"]
    lines += ["# offset from the kit's Pelgrom coefficients and each corner's operating point, the worst corner",
              "[predicted.offset]",
              f"nmos_threshold_mv_um = {value(nmos.threshold_mv_um)}",
              f"pmos_threshold_mv_um = {value(pmos.threshold_mv_um)}",
              f"nmos_mobility_pct_um = {value(nmos.mobility_pct_um)}",
              f"pmos_mobility_pct_um = {value(pmos.mobility_pct_um)}",
              f"sigma_mv = {value(round(result['sigma'], 4))}",
              f"systematic_mv = {value(round(result['systematic'], 4))}",
              f"area_um2 = {value(round(result['area'], 1))}", ""]
    room = sizing.headroom(result["points"])
    lines.append("# predicted at the committed sizes, per corner")
    for name, figures in result["figures"].items():
        point = result["points"][name][0.6]
        lines.append(f"[predicted.{name}]")
        lines += [f"dc_gain_db = {value(round(figures.dc_gain_db, 2))}",
                  f"ugb_mhz = {value(round(figures.ugb_mhz, 2))}",
                  f"pm_deg = {value(round(figures.pm_deg, 2))}",
                  f"idd_ua = {value(round(point.idd * 1e6, 2))}",
                  f"pair_margin_v = {value(round(room[name]['pair_margin_v'], 4))}",
                  f"error_mv = {value(round(room[name]['error_mv'], 4))}", ""]
    outcomes = {}
    for _, record in result["attempts"]:
        for reason in record["result"].split("; "):
            kind = FIGURE.sub("", reason)
            outcomes[kind] = outcomes.get(kind, 0) + 1
    lines += ["# candidates simulated, in rising array area, and how many missed for each reason",
              "[search]", f"screened = {result['screened']}", f"simulated = {len(result['attempts'])}",
              f"met = {len(result['met'])}", ""]
    lines.append("[search.outcomes]")
    lines += [f"{value(kind)} = {count}" for kind, count in sorted(outcomes.items())]
    lines.append("")
    lines.append("# the ten smallest drawn areas among the candidates that met every target")
    for core, met_sizing, drawn in sorted(result["met"], key=lambda item: item[2])[:10]:
        lines += ["[[met]]", f"area_um2 = {value(round(drawn, 1))}"]
        lines += [f"{key} = {value(item)}" for key, item in vars(core).items()]
        lines += [f"cc_side = {value(met_sizing['cc']['side'])}", f"rc_length = {value(met_sizing['rc']['length'])}", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
