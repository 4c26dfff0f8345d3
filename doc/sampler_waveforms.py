"""Plot one th run of the sampler from a signoff run's folder: VIN, the boosted switch gate, VHOLD
and the buffered output across the 0.4 V to 0.9 V jump, and a close-up of the hold edge after it."""

import argparse
import sys
from pathlib import Path

import numpy as np

from spurtile import values

COLUMNS = ["time", "v(vin)", "v(xdut.gate)", "v(vhold)", "v(out)", "v(clk)"]
# th's third period: VIN jumps from 0.4 V to 0.9 V in hold at 1.8 us, track starts at 2.1 us and
# the hold edge that samples 0.9 V falls at 2.6 us
WINDOW = (1.5e-6, 2.75e-6)
JUMP = 1.8e-6
EDGE = 2.6e-6
CLOSE_UP = (EDGE - 10e-9, EDGE + 30e-9)


class PlotError(Exception):
    pass


def read(path):
    """The waveform columns by name, from th's wrdata file."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise PlotError(f"{path} holds a line that is not numbers: {error}") from None
    if header != COLUMNS:
        raise PlotError(f"{path}: the columns are {' '.join(header)}, not {' '.join(COLUMNS)}")
    if data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise PlotError(f"{path}: expected {len(COLUMNS)} columns of data")
    found = dict(zip(COLUMNS, data.T))
    time = found["time"]
    if time[0] > WINDOW[0] or time[-1] < WINDOW[1]:
        raise PlotError(f"{path} covers {time[0]:g} s to {time[-1]:g} s, not the plotted {WINDOW[0]:g} to {WINDOW[1]:g} s")
    before, after = np.interp([JUMP - 10e-9, JUMP + 10e-9], time, found["v(vin)"])
    if not (abs(before - 0.4) < 1e-3 and abs(after - 0.9) < 1e-3):
        raise PlotError(f"{path}: VIN goes from {before:.3f} V to {after:.3f} V at {JUMP:g} s, not 0.4 V to 0.9 V")
    return found


def netlist_kind(folder, corner):
    """'extracted' or 'schematic', from the netlist column of the run's th rows."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    kinds = {line.split(",")[-1] for line in lines[1:] if line.startswith("pedestal,") and f",{corner}," in line}
    if len(kinds) != 1:
        raise PlotError(f"{path} has no single pedestal row at {corner}")
    kind = {"layout": "extracted", "schematic": "schematic"}.get(kinds.pop())
    if kind is None:
        raise PlotError(f"{path} names a netlist that is neither layout nor schematic")
    return kind


def plot(waves, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"]
    figure, (whole, close) = plt.subplots(1, 2, figsize=(11, 4.2), gridspec_kw={"width_ratios": [3, 2]})
    shown = (time >= WINDOW[0]) & (time <= WINDOW[1])
    for name, label in (("v(vin)", "VIN"), ("v(xdut.gate)", "GATE"), ("v(vhold)", "VHOLD"), ("v(out)", "OUT")):
        whole.plot(time[shown] * 1e6, waves[name][shown], label=label, linewidth=1)
    whole.plot(time[shown] * 1e6, waves["v(clk)"][shown], label="CLK", linewidth=0.8, color="grey", linestyle=":")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.set_title("0.4 V to 0.9 V in hold, then track and hold")
    whole.legend(loc="upper left", fontsize=8)
    whole.grid(alpha=0.3)

    near = (time >= CLOSE_UP[0]) & (time <= CLOSE_UP[1])
    final = np.interp(CLOSE_UP[1], time, waves["v(out)"])
    for name, label in (("v(vhold)", "VHOLD"), ("v(out)", "OUT")):
        close.plot((time[near] - EDGE) * 1e9, (waves[name][near] - final) * 1e3, label=label, linewidth=1)
    gate = close.twinx()
    gate.plot((time[near] - EDGE) * 1e9, waves["v(xdut.gate)"][near], color="tab:green", linewidth=0.8, label="GATE")
    gate.set_ylabel("GATE (V)")
    close.set_xlabel(f"time from the hold edge at {EDGE * 1e6:g} us (ns)")
    close.set_ylabel(f"mV from OUT at +{(CLOSE_UP[1] - EDGE) * 1e9:g} ns")
    close.set_title("hold edge")
    lines = close.get_lines() + gate.get_lines()
    close.legend(lines, [line.get_label() for line in lines], loc="upper right", fontsize=8)
    close.grid(alpha=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sampler", help="the folder of a signoff run of the sampler")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--commit", required=True, help=f"the commit of the run, or {values.WORKING_TREE}")
    parser.add_argument("--command", default="signoff run signoff/sampler.toml")
    parser.add_argument("--out", default="doc/sampler_th.png")
    options = parser.parse_args(argv)
    try:
        run = values.run_name(options.commit, PlotError)
        waves = read(Path(options.run) / "spec" / "th" / options.corner / "th_waveforms.txt")
        kind = netlist_kind(options.run, options.corner)
    except PlotError as error:
        print(f"waveforms: {error}; nothing was written", file=sys.stderr)
        return 2
    plot(waves, options.out, f"Sampler th bench at {options.corner}, {kind}, from `{options.command}` at {run}")
    print(f"waveforms: {options.out} from {options.run} at {options.corner}, {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
