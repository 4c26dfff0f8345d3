"""The sampler's waveform plot: it reads th's waveform file from a run folder, and refuses one that
is missing, garbled or not th's."""

import importlib.util

import numpy as np
import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("sampler_waveforms", ROOT / "doc" / "sampler_waveforms.py")
waveforms = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(waveforms)


def write_run(folder, header=None, jump=(0.4, 0.9), stop=3e-6, netlist="layout", text=None):
    spec = folder / "spec"
    (spec / "th" / "tt").mkdir(parents=True)
    (spec / "values.csv").write_text(f"row,where,value,unit,netlist\npedestal,tt,0.5,mV,{netlist}\n")
    time = np.arange(0, stop, 1e-9)
    vin = np.where(time < waveforms.JUMP, jump[0], jump[1])
    columns = [time, vin, 2.0 * (time > 2.1e-6), vin, vin, 1.2 * (time > 2.1e-6)]
    lines = [" ".join(header or waveforms.COLUMNS)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    (spec / "th" / "tt" / "th_waveforms.txt").write_text(text if text is not None else "\n".join(lines) + "\n")
    return folder


def test_plot_is_written(tmp_path):
    folder = write_run(tmp_path / "run")
    out = tmp_path / "th.png"
    assert waveforms.main(["--run", str(folder), "--commit", "abc1234", "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("options, message", [
    ({"header": ["time", "v(vin)"]}, "the columns are"),
    ({"jump": (0.4, 0.65)}, "not 0.4 V to 0.9 V"),
    ({"stop": 2e-6}, "not the plotted"),
    ({"netlist": "abstract"}, "neither layout nor schematic"),
    ({"text": " ".join(waveforms.COLUMNS) + "\n1 2 x 4 5 6\n"}, "not numbers")])
def test_bad_run_is_refused(tmp_path, capsys, options, message):
    folder = write_run(tmp_path / "run", **options)
    out = tmp_path / "th.png"
    assert waveforms.main(["--run", str(folder), "--commit", "abc1234", "--out", str(out)]) == 2
    assert message in capsys.readouterr().err and not out.exists()


def test_missing_run_and_garbled_commit_are_refused(tmp_path, capsys):
    assert waveforms.main(["--run", str(tmp_path / "none"), "--commit", "abc1234", "--out", str(tmp_path / "a.png")]) == 2
    assert "cannot read" in capsys.readouterr().err
    folder = write_run(tmp_path / "run")
    assert waveforms.main(["--run", str(folder), "--commit", "HEAD~1", "--out", str(tmp_path / "a.png")]) == 2
