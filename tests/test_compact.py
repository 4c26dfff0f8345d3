import math
import statistics
from pathlib import Path

import pytest

from blocks.opamp import cells, compact, floorplan, sizing
from spurtile import layout, netlist
from spurtile.sizing import mismatch, spice
from tools import bench_copies

SAMPLES = 30


def test_kit_coefficients_are_read():
    found = mismatch.read()
    for polarity in ("nmos", "pmos"):
        assert found[polarity].threshold_mv_um > 0
        assert found[polarity].mobility_pct_um > 0


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_lv_nmos_delvto_mm = 0.0039\n", "does not set"),
    (".param sg13g2_lv_nmos_delvto_mm = abc\n", "has no number"),
    (".param sg13g2_lv_nmos_delvto_mm = -0.0039\n", "not a positive sigma"),
])
def test_garbled_mismatch_library_fails(tmp_path, text, message):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read(path)


def test_missing_mismatch_library_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.read(tmp_path / "none.lib")


def test_pair_offset_by_hand():
    # 4 mV um over 4 um of pair, 2 mV um over 1 um of load at half the pair's gm:
    # sqrt(2 * 1^2 + 2 * 0.5^2 * 2^2) = sqrt(4) = 2 mV with no mobility term
    coefficients = {"nmos": mismatch.Coefficients(4.0, 0.0), "pmos": mismatch.Coefficients(2.0, 0.0)}
    assert mismatch.pair_offset_mv(coefficients, 16.0, 1.0, 2.0, 1.0, 0.1, 0.1) == pytest.approx(2.0)
    # a 1 percent um mobility error over 1 um2 at 0.1 V of ID/gm is 1 mV of gate voltage
    coefficients = {"nmos": mismatch.Coefficients(0.0, 1.0), "pmos": mismatch.Coefficients(0.0, 0.0)}
    assert mismatch.pair_offset_mv(coefficients, 1.0, 1.0, 1.0, 1.0, 0.1, 0.1) == pytest.approx(math.sqrt(2))


def follower_offsets(folder, block, seeds):
    corner = spice.Corner("tt", "tt_mismatch", 27.0, 1.2)
    found = []
    for seed in seeds:
        deck = "\n".join([f"* compact op-amp follower, mismatch sample {seed}", corner.header(),
                          f".options seed={seed}", netlist.text(block), "Vdd vdd 0 1.2", "Iref vdd ibias 10u",
                          "Vin inp 0 0.6", f"Xdut inp out out ibias vdd 0 {block.name}", ".control", "op",
                          "let vos = (v(out) - 0.6) * 1000", 'echo "vos = $&vos"', ".endc", ".end", ""])
        found.append(spice.run(deck, Path(folder) / f"seed{seed}", ["vos"])["vos"])
    return found


def test_predicted_offset_matches_monte_carlo(tmp_path):
    committed = cells.read_sizing(cells.COMPACT)
    corner = spice.corner("tt", sizing.LIMITS)
    point = sizing.operating_point(committed, corner, 0.6, tmp_path / "point")
    predicted = compact.simulated_offset(committed, {"tt": {0.6: point}}, mismatch.read())
    measured = statistics.stdev(follower_offsets(tmp_path, cells.compact(committed), range(1, SAMPLES + 1)))
    # 30 samples give sigma within about 13 percent; a factor of 2 either way is caught
    assert 0.7 < measured / predicted < 1.43, (measured, predicted)


def test_worst_corner_offset_is_taken_in_either_order(tmp_path):
    committed = cells.read_sizing(cells.COMPACT)
    points = {name: {0.6: sizing.operating_point(committed, spice.corner(name, sizing.LIMITS), 0.6, tmp_path / name)}
              for name in ("tt_hot", "ff_cold")}
    coefficients = mismatch.read()
    each = {name: compact.simulated_offset(committed, {name: by_input}, coefficients) for name, by_input in points.items()}
    assert each["tt_hot"] != each["ff_cold"]
    forward = compact.simulated_offset(committed, points, coefficients)
    backward = compact.simulated_offset(committed, dict(reversed(list(points.items()))), coefficients)
    assert forward == backward == max(each.values())


def test_stacked_rows():
    assert cells.stacked_rows({"A": 1, "B": 1, "C": 6}, 2) == ["DCCCAD", "DCCCBD"]
    assert cells.stacked_rows({"A": 4}, 1) == ["DAAAAD"]
    assert cells.stacked_rows({"A": 2, "B": 1, "C": 8}, 2) == ["DCCACCBD", "DDCCACCD"]
    with pytest.raises(ValueError, match="do not fill"):
        cells.stacked_rows({"A": 4}, 3)
    with pytest.raises(ValueError, match="at least one row"):
        cells.stacked_rows({"A": 2}, 0)


def test_m6_keeps_the_offset_rule():
    finger, units = compact.m6_shape(8, 2, 3.0)
    # (W/L)6 / (W/L)3 = 2 (W/L)7 / (W/L)5 = 8 with M3 two units of 3 um
    assert finger * units == pytest.approx(8 * 2 * 3.0)
    assert compact.m6_shape(12, 1, 1.0) == (3.0, 16)
    assert compact.m6_shape(12, 1, 1.0)[1] <= compact.M6_UNITS
    assert compact.m6_shape(97, 1, 1.0) is None


def test_fit_between_lengths():
    table = {"1": {"n": 1.2, "isq_na": 100.0}, "2": {"n": 1.4, "isq_na": 200.0}}
    assert compact.fitted(table, 1.0) == pytest.approx((1.2, 100.0))
    assert compact.fitted(table, 1.5) == pytest.approx((1.3, 150.0))
    with pytest.raises(compact.CompactError, match="outside"):
        compact.fitted(table, 2.005)
    with pytest.raises(compact.CompactError, match="outside"):
        compact.fitted(table, 0.995)


def test_least_area_is_taken_in_either_order(monkeypatch):
    trial = cells.read_sizing(cells.COMPACT)
    real = floorplan.draw_compact
    for order in (("pair", "top"), ("top", "pair")):
        def draw(drawing, block, small=order[0]):
            cell = real(drawing, block)
            if block.options["rc_row"] != small:
                # a larger drawing for the other row
                cell.shapes(drawing.layer(*floorplan.tech.METAL1)).insert(layout.db.Box(0, 0, 1000000, 1000000))
            return cell
        monkeypatch.setattr(floorplan, "draw_compact", draw)
        found = compact.area(trial)
        assert found[1]["floorplan"]["rc_row"] == order[0]


def test_committed_compact_draws_its_recorded_area():
    committed = cells.read_sizing(cells.COMPACT)
    drawing = layout.new_layout()
    box = floorplan.draw_compact(drawing, cells.compact(committed)).dbbox()
    assert box.width() * box.height() == pytest.approx(committed["predicted"]["offset"]["area_um2"], abs=0.1)


def test_unknown_rc_row_is_refused():
    committed = cells.read_sizing(cells.COMPACT)
    committed["floorplan"] = {"rc_row": "left"}
    with pytest.raises(ValueError, match="not 'left'"):
        floorplan.draw_compact(layout.new_layout(), cells.compact(committed))


def test_bench_copies(tmp_path, root):
    text = bench_copies.copy(root / "benches" / "opamp" / "dc.sp", "opamp_compact")
    assert "Xdut inp out out ibias vdd 0 opamp_compact" in text
    assert " opamp\n" not in text
    deck = tmp_path / "none.sp"
    deck.write_text("* no op-amp\nR1 a 0 1k\n")
    with pytest.raises(ValueError, match="instantiates no opamp"):
        bench_copies.copy(deck, "opamp_compact")
    deck.write_text("R1 a 0 1k\n")
    with pytest.raises(ValueError, match="no title line"):
        bench_copies.copy(deck, "opamp_compact")


def test_sampler_rows_with_the_compact_buffer_repeat_the_locked_limits(root):
    import tomllib
    locked = {spec["name"]: spec for spec in tomllib.loads((root / "signoff" / "sampler.limits.toml").read_text())["spec"]}
    own = {spec["name"]: spec for spec in tomllib.loads((root / "signoff" / "sampler.toml").read_text())["spec"]}
    for name in ("linearity", "gain_error"):
        row = own[f"{name}_compact"]
        assert row["figure"] == locked[name]["figure"].replace("th.", "th_compact.")
        for bound in ("min", "max"):
            assert row.get(bound) == locked[name].get(bound), (name, bound)


# the compact floorplan on the variants' sizings with choices it cannot route; each is refused with
# the place where two nets would meet
REFUSED = {
    ("opamp_v1", "top", "over"): "brings N1 and NC within 0 um on Metal4",
    ("opamp_v5", "pair", "over"): "brings VSS and OUT within 0.02 um on Metal3",
    ("opamp_v7", "pair", "over"): "brings IBIAS and OUT within 0.015 um on Metal3",
    ("opamp_v7", "top", "over"): "brings N1 and NC within 0 um on Metal4",
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_compact_floorplan_refuses_what_it_cannot_route(case):
    import importlib.util
    spec = importlib.util.spec_from_file_location("opamp_variants", Path(__file__).parent / "cases" / "opamp_variants.py")
    variants = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(variants)
    name, rc_row, tracks = case
    block = variants.compact(name, {"rc_row": rc_row, "tracks": tracks})()
    with pytest.raises(ValueError, match=REFUSED[case]):
        floorplan.draw_compact(layout.new_layout(), block)


def test_worst_corner_of_a_report(tmp_path):
    from tools import worst_corner
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"spec": {"items": [{"name": "offset", "text": '
                    '"-4.1 mV (at least -6, at most 6) at ss_hot, 3sigma of 30 samples"}]}}}')
    assert worst_corner.worst_corner(path, "offset") == "ss_hot"
    with pytest.raises(worst_corner.ReportError, match="0 spec items named gain"):
        worst_corner.worst_corner(path, "gain")
    path.write_text('{"checks": {"spec": {"items": [{"name": "offset", "text": "no place"}]}}}')
    with pytest.raises(worst_corner.ReportError, match="names no corner"):
        worst_corner.worst_corner(path, "offset")
    path.write_text("{")
    with pytest.raises(worst_corner.ReportError, match="not valid JSON"):
        worst_corner.worst_corner(path, "offset")


@pytest.fixture(scope="module")
def typical_points(tmp_path_factory):
    committed = cells.read_sizing(cells.COMPACT)
    folder = tmp_path_factory.mktemp("points")
    corner = spice.corner("tt", sizing.LIMITS)
    return {"tt": {vin: sizing.operating_point(committed, corner, vin, folder / f"{vin:g}")
                   for vin in sizing.HEADROOM_INPUTS}}


def core_of(committed):
    bias, m6 = committed["bias"], committed["m6"]
    return compact.Core(bias["reference_units"], bias["tail_units"], bias["sink_units"], committed["pair"]["length"],
                        committed["pair"]["finger"], committed["load"]["finger"], m6["finger"], m6["units"],
                        bias["length"], bias["finger"])


def test_each_target_is_judged_just_past_its_limit(typical_points, monkeypatch):
    committed = cells.read_sizing(cells.COMPACT)
    core = core_of(committed)
    devices, coefficients = sizing.table(), mismatch.read()
    reasons, sigma, systematic = compact.judge_middle(core, typical_points, devices, coefficients)
    assert reasons == []
    block = cells.opamp(core.sizing())
    gain = sizing.loop_figures(typical_points["tt"][0.6], block, *sizing.passives(block, devices["tt"])).dc_gain_db
    supply = typical_points["tt"][0.6].idd
    for name, value, reason in (("OFFSET_LIMIT", 3 * sigma + systematic, "offset 3 sigma"),
                                ("SYSTEMATIC_LIMIT", systematic, "systematic offset")):
        monkeypatch.setattr(compact, name, value * 1.001)
        assert compact.judge_middle(core, typical_points, devices, coefficients)[0] == []
        monkeypatch.setattr(compact, name, value * 0.999)
        assert any(item.startswith(reason) for item in compact.judge_middle(core, typical_points, devices, coefficients)[0])
        monkeypatch.undo()
    for name, value, reason in (("GAIN", gain, "gain"), ("SUPPLY_LIMIT", supply, "supply")):
        below, above = (value + 0.001, value - 0.001) if name == "GAIN" else (value * 0.999, value * 1.001)
        monkeypatch.setattr(sizing, name, above)
        assert compact.judge_middle(core, typical_points, devices, coefficients)[0] == []
        monkeypatch.setattr(sizing, name, below)
        assert any(item.startswith(reason) for item in compact.judge_middle(core, typical_points, devices, coefficients)[0])
        monkeypatch.undo()
    error = max(item["error_mv"] for item in sizing.headroom(typical_points).values())
    monkeypatch.setattr(sizing, "ERROR_LIMIT", error * 1.001)
    assert compact.judge_range(typical_points) == []
    monkeypatch.setattr(sizing, "ERROR_LIMIT", error * 0.999)
    assert compact.judge_range(typical_points) == ["follower error at 0.4 V or 0.9 V"]


def test_compensation_takes_the_smallest_plate(typical_points, monkeypatch):
    committed = cells.read_sizing(cells.COMPACT)
    trial = core_of(committed).sizing()
    devices = sizing.table()
    found = compact.compensate(trial, typical_points, devices)
    assert found is not None
    side = found[0]["cc"]["side"]
    # a phase margin target just past what that plate gives moves the choice to a larger plate
    monkeypatch.setattr(sizing, "PHASE_MARGIN", found[1]["tt"].pm_deg + 0.01)
    larger = compact.compensate(trial, typical_points, devices)
    assert larger is None or larger[0]["cc"]["side"] > side
