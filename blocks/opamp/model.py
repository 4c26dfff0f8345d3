"""Write the op-amp's Verilog-A model, blocks/opamp/opamp.va, from a signoff run and the sizing.

The gain, bandwidth, output limits, supply current and offset are the run's figures at tt. The zero
is the one that Rc and Cc place with M6's gm at the tt operating point, and the second pole is set
so that the sizing's own loop-gain model gives its phase margin at its unity-gain frequency. That
pole therefore lumps the output pole, Rc's pole at N2 and the pair's gate load on OUT."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from blocks.opamp import cells, sizing
from spurtile import values
from spurtile.sizing import spice

CORNER = "tt"
VDD = 1.2
REFERENCE = sizing.REFERENCE
KNEE = 0.02
OUTPUT_RESISTANCE = 10.0
RUN_ROWS = {"dc_gain": "dB", "unity_gain_bandwidth": "MHz", "phase_margin": "deg",
            "systematic_offset": "mV", "supply_current": "uA", "output_swing": "V"}
SWING_ENDS = ("output_low", "output_high")
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
OUT = Path(__file__).with_name("opamp.va")


class ModelError(Exception):
    pass


def _number(text, where):
    return values.number(text, where, ModelError)


def read_run(folder):
    """The run's figures at tt on the extracted netlist, and the swing bench's two ends."""
    folder = Path(folder)
    table = folder / "spec" / "values.csv"
    try:
        with open(table, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {table}: {error.strerror}") from None
    found = {}
    for row in rows:
        if row.get("row") in RUN_ROWS and row.get("where") == CORNER:
            if row.get("netlist") != "layout":
                raise ModelError(f"{table}: {row['row']} at {CORNER} is from the {row.get('netlist')} netlist, "
                                 "and the model is drawn from the extracted one")
            if row.get("unit") != RUN_ROWS[row["row"]]:
                raise ModelError(f"{table}: {row['row']} is in {row.get('unit')!r}, expected {RUN_ROWS[row['row']]!r}")
            found[row["row"]] = _number(row.get("value"), f"{table}: {row['row']}")
    missing = [name for name in RUN_ROWS if name not in found]
    if missing:
        raise ModelError(f"{table} has no {', '.join(missing)} at {CORNER}")

    log = folder / "spec" / "swing" / CORNER / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {log}: {error.strerror}") from None
    for line in text.splitlines():
        measure = MEASURE.match(line)
        if measure and measure.group(1) in SWING_ENDS:
            found[measure.group(1)] = _number(measure.group(2), f"{log}: {measure.group(1)}")
    missing = [name for name in SWING_ENDS if name not in found]
    if missing:
        raise ModelError(f"{log} has no {', '.join(missing)}")
    if found["output_high"] <= found["output_low"]:
        raise ModelError(f"{log}: output_high {found['output_high']} is not above output_low {found['output_low']}")
    return found


# the model's transfer, A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), poles and zero in Hz

def response(frequency, gain, pole1, pole2, zero):
    s = 1j * frequency
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def _bisect(function, low, high, steps=200):
    """The root of an increasing `function` between low and high, on a log scale."""
    if function(low) > 0 or function(high) < 0:
        raise ModelError(f"no solution between {low:g} and {high:g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def unity_gain_frequency(gain, pole1, pole2, zero):
    return _bisect(lambda f: 1.0 - abs(response(f, gain, pole1, pole2, zero)), pole1 * 1e-3, 1e12)


def phase_margin(gain, pole1, pole2, zero):
    frequency = unity_gain_frequency(gain, pole1, pole2, zero)
    return 180.0 + math.degrees(math.atan(frequency / zero) - math.atan(frequency / pole1)
                                - math.atan(frequency / pole2))


def dominant_pole(gain, bandwidth, pole2, zero):
    """p1 that puts the unity-gain frequency at `bandwidth`."""
    return _bisect(lambda p1: abs(response(bandwidth, gain, p1, pole2, zero)) - 1.0, 1e-6, bandwidth)


def second_pole(gain, bandwidth, margin, zero):
    """p2 that gives `margin` at `bandwidth`, p1 following to keep the bandwidth."""
    def excess(p2):
        return phase_margin(gain, dominant_pole(gain, bandwidth, p2, zero), p2, zero) - margin
    return _bisect(excess, bandwidth * 1e-2, bandwidth * 1e3)


def miller_zero(gm6, rc, cc):
    """The zero of Rc in series with Cc; negative (right half-plane) when Rc is below 1/gm6."""
    return 1.0 / (2 * math.pi * cc * (rc - 1.0 / gm6))


def sizing_shape(work):
    """gm6, Rc, Cc, IBIAS's level, the input capacitance and the sizing's loop figures at the tt
    operating point."""
    committed = cells.read_sizing()
    corner = spice.corner(CORNER, sizing.LIMITS)
    point = sizing.operating_point(committed, corner, 0.6, Path(work))
    block = cells.opamp(committed)
    units = sizing.placed(block)
    resistors, capacitors = sizing.passives(block, sizing.table()[CORNER])
    if len(resistors) != 1 or len(capacitors) != 1:
        raise ModelError(f"expected one Rc and one Cc, found {len(resistors)} and {len(capacitors)}")
    figures = sizing.loop_figures(point, block, resistors, capacitors)
    return {"gm6": point.devices["M6"]["gm"] * units["M6"].units, "rc": resistors[0][2], "cc": capacitors[0][2],
            "ibias": point.devices["M8"]["vds"], "input": point.devices["M1"]["cgg"] * units["M1"].units / 2,
            "gain_db": figures.dc_gain_db, "ugb_hz": figures.ugb_mhz * 1e6, "pm_deg": figures.pm_deg}


def numbers(run, shape):
    """The model's parameters, and the figures that it gives by its own transfer."""
    zero = miller_zero(shape["gm6"], shape["rc"], shape["cc"])
    pole2 = second_pole(10 ** (shape["gain_db"] / 20), shape["ugb_hz"], shape["pm_deg"], zero)
    gain = 10 ** (run["dc_gain"] / 20)
    bandwidth = run["unity_gain_bandwidth"] * 1e6
    pole1 = dominant_pole(gain, bandwidth, pole2, zero)
    parameters = {
        "gain": gain, "pole1": pole1, "pole2": pole2, "zero": zero,
        "offset": run["systematic_offset"] * 1e-3, "input_capacitance": shape["input"],
        "headroom_low": run["output_low"], "headroom_high": VDD - run["output_high"], "knee": KNEE,
        "supply_current": run["supply_current"] * 1e-6 - REFERENCE, "reference_current": REFERENCE,
        "bias_voltage": shape["ibias"], "output_resistance": OUTPUT_RESISTANCE,
    }
    predicted = {"ugb_mhz": unity_gain_frequency(gain, pole1, pole2, zero) / 1e6,
                 "pm_deg": phase_margin(gain, pole1, pole2, zero)}
    return parameters, predicted


TEMPLATE = """\
// Behavioural model of the two-stage op-amp (cell opamp), pins in the order of its netlist
// Generated by blocks/opamp/model.py (make model) from the signoff run at {run} and
// blocks/opamp/sizing.toml; do not edit. At tt it gives {ugb:.2f} MHz and {pm:.1f} degrees by its own
// transfer, against the run's {run_ugb:.2f} MHz and {run_pm:.1f} degrees.
`include "disciplines.vams"
`include "constants.vams"

module opamp(inp, inn, out, ibias, vdd, vss);
    inout inp, inn, out, ibias, vdd, vss;
    electrical inp, inn, out, ibias, vdd, vss;
    electrical first, second;

    // small signal: gain (1 + s/zero) / ((1 + s/pole1)(1 + s/pole2)), frequencies in Hz
    parameter real gain = {gain:.6g} from (1:inf);
    parameter real pole1 = {pole1:.6g} from (0:inf);
    parameter real pole2 = {pole2:.6g} from (0:inf);
    parameter real zero = {zero:.6g} exclude 0;
    parameter real offset = {offset:.6g};

    // the pair's gates in series through the tail, so a follower bootstraps it away
    parameter real input_capacitance = {input_capacitance:.6g} from [0:inf);

    // output range: the open-loop gain is half its peak at these distances from VSS and VDD
    parameter real headroom_low = {headroom_low:.6g} from [0:inf);
    parameter real headroom_high = {headroom_high:.6g} from [0:inf);
    parameter real knee = {knee:.6g} from (0:inf);
    parameter real output_resistance = {output_resistance:.6g} from (0:inf);

    // supply current besides the reference, scaled with the current into IBIAS
    parameter real supply_current = {supply_current:.6g} from [0:inf);
    parameter real reference_current = {reference_current:.6g} from (0:inf);
    parameter real bias_voltage = {bias_voltage:.6g} from (0:inf);

    real low, high, centre, drive, limited, current, reference;

    analog begin
        low = V(vss) + headroom_low - knee * ln(2);
        high = V(vdd) - headroom_high + knee * ln(2);
        centre = (low + high) / 2;

        I(inp, inn) <+ input_capacitance * ddt(V(inp, inn));

        // dominant pole, then the zero and the second pole, on internal nodes of unit conductance
        I(first) <+ V(first) - gain * (V(inp, inn) + offset);
        I(first) <+ ddt(V(first)) / (`M_TWO_PI * pole1);
        I(second) <+ V(second) - V(first) - ddt(V(first)) / (`M_TWO_PI * zero);
        I(second) <+ ddt(V(second)) / (`M_TWO_PI * pole2);

        // soft clamp between low and high; its slope is one half at each edge
        drive = centre + V(second);
        limited = drive - knee * ln(1 + limexp((drive - high) / knee)) + knee * ln(1 + limexp((low - drive) / knee));

        // sourced current comes from VDD and sunk current goes to VSS
        current = (limited - V(out)) / output_resistance;
        I(vdd, out) <+ max(current, 0.0);
        I(out, vss) <+ max(-current, 0.0);

        reference = V(ibias, vss) * reference_current / bias_voltage;
        I(ibias, vss) <+ reference;
        I(vdd, vss) <+ supply_current * reference / reference_current;
    end
endmodule
"""


def wrapper(overrides=None):
    """The compiled model as a subcircuit `opamp` with the netlist's pins, to stand in for it."""
    changed = " ".join(f"{name}={value:.6g}" for name, value in (overrides or {}).items())
    return "\n".join([f".model opamp_va opamp {changed}".rstrip(), ".subckt opamp INP INN OUT IBIAS VDD VSS",
                      "Nmodel INP INN OUT IBIAS VDD VSS opamp_va", ".ends opamp", ""])


def render(parameters, predicted, run, commit):
    return TEMPLATE.format(run=values.run_name(commit, ModelError), ugb=predicted["ugb_mhz"], pm=predicted["pm_deg"],
                           run_ugb=run["unity_gain_bandwidth"], run_pm=run["phase_margin"], **parameters)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the folder of `signoff run`, such as build/signoff/opamp")
    parser.add_argument("--commit", required=True, help=f"the commit of the run, or {values.WORKING_TREE}")
    parser.add_argument("--work", default="build/model", help="folder for the tt operating point")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    try:
        run = read_run(options.run)
        parameters, predicted = numbers(run, sizing_shape(options.work))
        text = render(parameters, predicted, run, options.commit)
    except (ModelError, spice.SpiceError) as error:
        print(f"model: {error}; nothing was written", file=sys.stderr)
        return 2
    Path(options.out).write_text(text)
    print(f"model: {options.out} from {options.run} at commit {options.commit}: "
          f"{predicted['ugb_mhz']:.2f} MHz, {predicted['pm_deg']:.1f} degrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
