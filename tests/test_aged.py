"""Direct aged runs (rudas/aged.py, agedreport.py, agedpulse.py): the subgrid, the bracket margin,
the chunk files and the shift report, on hand-made figures."""

import json

import pytest

from rudas import aged, agedpulse, agedreport, spice
from rudas.aged import AgedError
from rudas.libread import LibertyReadError

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def test_subgrid_by_value():
    points = aged.subgrid(SLEWS, LOADS)
    assert points[0] == (5.0, 0.72) and points[-1] == (320.0, 46.08) and len(points) == 16
    assert {load for _, load in points} == {0.72, 2.88, 11.52, 46.08}
    # a grid refined below 160 ps keeps 320 ps on the subgrid (R22)
    refined = [5.0, 10.0, 20.0, 40.0, 80.0, 120.0, 160.0, 320.0]
    assert {slew for slew, _ in aged.subgrid(refined, LOADS)} == {5.0, 20.0, 80.0, 320.0}


def test_subgrid_needs_its_slews_and_loads():
    with pytest.raises(AgedError, match="no slew of 20 ps"):
        aged.subgrid([5.0, 10.0, 40.0, 80.0, 320.0], LOADS)
    with pytest.raises(AgedError, match="too few"):
        aged.subgrid(SLEWS, LOADS[:6])


def test_margin_grows_with_the_largest_shift():
    assert aged.margin({"M0": 0.0, "M1": 0.0}) == pytest.approx(2.0)
    assert aged.margin({"M0": 0.05, "M1": 0.01}) == pytest.approx(2.0 + 0.8 * 50)
    assert aged.margin({"M0": 0.01, "M1": 0.05}) == pytest.approx(2.0 + 0.8 * 50)


def figures(delay, setup):
    return {"delay|CLK -> QN rising_edge|c|cell_rise|5|0.72": delay, "setup|D|1|rise_constraint|5|5": setup}


def chunk(tmp_path, name, vectors, cell="DFFHQNx2_ASAP7_75t_R", kinds=aged.KINDS):
    path = tmp_path / name
    path.write_text(json.dumps({"cell": cell, "corner": "tt", "transients": 1, "kinds": list(kinds),
                                "vectors": {vector: {"largest_shift_mv": 1.0, "figures": found}
                                            for vector, found in vectors.items()}}))
    return path


@pytest.mark.parametrize("order", [("fit00", "fit01"), ("fit01", "fit00")])
def test_shift_rows_by_hand_in_both_orders(tmp_path, order):
    vectors = {"zero": figures(50.0, 10.0), "mission": figures(51.0, 10.5),
               "fit00": figures(52.0, 9.0), "fit01": figures(49.5, 12.0)}
    first = chunk(tmp_path, "a.json", {name: vectors[name] for name in ("zero", order[0])})
    second = chunk(tmp_path, "b.json", {name: vectors[name] for name in ("mission", order[1])})
    _, merged = aged.read_chunks([first, second])
    rows, count = agedreport.shift_rows(merged)
    assert count == 2
    (delay,) = [row for row in rows if row[0].startswith("delay")]
    (setup,) = [row for row in rows if row[0].startswith("setup")]
    assert delay[1:] == pytest.approx((50.0, 1.0, -0.5, 2.0, 4.0))       # largest |shift| 2 ps of 50
    assert setup[1:] == pytest.approx((10.0, 0.5, -1.0, 2.0, 20.0))      # largest |shift| 2 ps of 10


def test_missing_or_garbled_chunks_fail(tmp_path):
    with pytest.raises(AgedError, match="does not exist"):
        aged.read_chunks([tmp_path / "none.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"cell\": ")
    with pytest.raises(AgedError, match="garbled"):
        aged.read_chunks([garbled])
    text = chunk(tmp_path, "text.json", {"zero": {"delay|x|y|cell_rise|5|0.72": "fast"}})
    with pytest.raises(AgedError, match="not a number"):
        aged.read_chunks([text])
    one = chunk(tmp_path, "one.json", {"zero": figures(1.0, 1.0)})
    with pytest.raises(AgedError, match="in two chunks"):
        aged.read_chunks([one, one])
    other = chunk(tmp_path, "other.json", {"mission": figures(1.0, 1.0)}, cell="DLLx1_ASAP7_75t_R")
    with pytest.raises(AgedError, match="not of one cell"):
        aged.read_chunks([one, other])
    setup_only = chunk(tmp_path, "setup.json", {"mission": figures(1.0, 1.0)}, kinds=("setup",))
    with pytest.raises(AgedError, match="set of kinds"):
        aged.read_chunks([one, setup_only])
    no_kinds = tmp_path / "no_kinds.json"
    no_kinds.write_text(json.dumps({"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt", "vectors": {}}))
    with pytest.raises(AgedError, match="garbled"):
        aged.read_chunks([no_kinds])


@pytest.mark.parametrize("given, kept", [(["hold", "setup"], ("setup", "hold")), (["setup"], ("setup",)),
                                         ([], ())])
def test_kinds_keep_their_order(given, kept):
    assert aged.check_kinds(given) == kept


def test_an_unknown_kind_fails():
    with pytest.raises(AgedError, match="no aged constraint kind"):
        aged.check_kinds(["setup", "holds"])


def test_shift_rows_need_their_vectors_and_figures():
    with pytest.raises(AgedError, match="no mission vector"):
        agedreport.shift_rows({"zero": figures(1.0, 1.0), "fit00": figures(1.0, 1.0)})
    with pytest.raises(AgedError, match="no sampled vector"):
        agedreport.shift_rows({"zero": figures(1.0, 1.0), "mission": figures(1.0, 1.0)})
    short = {"delay|CLK -> QN rising_edge|c|cell_rise|5|0.72": 1.0}
    with pytest.raises(AgedError, match="fit00 has other figures"):
        agedreport.shift_rows({"zero": figures(1.0, 1.0), "mission": figures(1.0, 1.0), "fit00": short})


def test_a_failed_aged_run_raises_and_writes_nothing(tmp_path, monkeypatch):
    def failing(*args, **kwargs):
        raise spice.SpiceError("ngspice exited with 1")
    monkeypatch.setattr(aged, "run_vector", failing)
    out = tmp_path / "chunk0.json"
    with pytest.raises(spice.SpiceError):
        aged.main_chunk("DFFHQNx2_ASAP7_75t_R", "tt", 0, out)
    assert not out.exists()


def test_a_chunk_past_the_vectors_fails(tmp_path):
    with pytest.raises(AgedError, match="no chunk 9"):
        aged.main_chunk("DFFHQNx2_ASAP7_75t_R", "tt", 9, tmp_path / "chunk9.json")


def test_delay_gate_points_lie_off_the_subgrid():
    points = aged.delay_gate_points(SLEWS, LOADS)
    assert points == [(10.0, 1.44), (40.0, 5.76), (160.0, 23.04), (160.0, 1.44), (30.0, 4.32), (240.0, 34.56)]
    subgrid = set(aged.subgrid(SLEWS, LOADS))
    assert not subgrid & set(points)
    # the last full-grid point and the last centre sit in the last interval of both axes
    assert points[2][0] > 80.0 and points[2][1] > 11.52 and points[-1][0] > 160.0 and points[-1][1] > 23.04


def test_delay_gate_points_need_a_point_off_the_subgrid():
    with pytest.raises(AgedError, match="no point off"):
        aged.delay_gate_points([5.0, 20.0, 80.0, 320.0], LOADS)


def test_constraint_gate_points_hold_40_and_80_ps_on_each_slew():
    points = aged.constraint_gate_points(SLEWS, SLEWS)
    assert {40.0, 80.0} <= {data for data, _ in points[:4]} and {40.0, 80.0} <= {clock for _, clock in points[:4]}
    assert points[4:] == [(7.5, 240.0), (240.0, 120.0)]
    assert not set(points) & set(aged.CONSTRAINT_SLEWS)
    with pytest.raises(AgedError, match="no point at 40"):
        aged.constraint_gate_points([5.0, 10.0, 20.0, 80.0, 160.0, 320.0], SLEWS)


def test_pulse_check_of_a_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="none.lib does not exist"):
        agedpulse.main_pulse_check("DFFHQNx2_ASAP7_75t_R", "tt", tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n lu_table_template (t) { index_1 (\"5, 20\"); }\n"
                       "cell (DFFHQNx2_ASAP7_75t_R) { pin (CLK) { timing () {\n"
                       "timing_type : min_pulse_width; rise_constraint (t) { values (\"a, b\"); } } } } }\n")
    with pytest.raises(LibertyReadError, match="garbled.lib:4: values of rise_constraint holds 'a, b'"):
        agedpulse.main_pulse_check("DFFHQNx2_ASAP7_75t_R", "tt", garbled)
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) { cell (DFFHQNx2_ASAP7_75t_R) { area : 1; } }\n")
    with pytest.raises(AgedError, match="no min_pulse_width"):
        agedpulse.main_pulse_check("DFFHQNx2_ASAP7_75t_R", "tt", empty)


def test_pulse_widths_read_from_a_one_axis_table(tmp_path):
    path = tmp_path / "aged.lib"
    path.write_text("library (x) {\n  lu_table_template (mpw_3) {\n    index_1 (\"5, 20, 80\");\n  }\n"
                    "  cell (DFFHQNx2_ASAP7_75t_R) {\n    pin (CLK) {\n      timing () {\n"
                    "        timing_type : min_pulse_width;\n        when : \"D\";\n"
                    "        rise_constraint (mpw_3) { values (\"30, 31.5, 40\"); }\n      }\n    }\n  }\n}\n")
    assert agedpulse.written_widths(path, "DFFHQNx2_ASAP7_75t_R") == [
        {"pin": "CLK", "when": "D", "tables": {"rise_constraint": {"index_1": [5.0, 20.0, 80.0],
                                                                   "values": [30.0, 31.5, 40.0]}}}]


def test_step_of_a_table_under_two_minterms_is_told_apart_by_its_when():
    part = {"step_checks": [{"arc": "CLK -> SE setup_rising rise_constraint", "when": "!D&SI", "step": 2.0},
                            {"arc": "CLK -> SE setup_rising rise_constraint", "when": "D&!SI", "step": 5.0}]}
    assert aged._step(part, "CLK -> SE setup_rising rise_constraint", "!D&SI") == 2.0
    assert aged._step(part, "CLK -> SE setup_rising rise_constraint", "D&!SI") == 5.0
    with pytest.raises(aged.AgedError, match="2 entries"):
        aged._step(part, "CLK -> SE setup_rising rise_constraint")
    with pytest.raises(aged.AgedError, match="0 entries"):
        aged._step(part, "CLK -> SE setup_rising rise_constraint", "D&SI")


def test_aged_report_against_hand_figures(tmp_path):
    vectors = {"zero": figures(50.0, 10.0), "mission": figures(51.0, 10.5),
               "fit00": figures(52.0, 9.0), "fit01": figures(49.5, 12.0)}
    for vector in vectors.values():
        vector["recovery|SETN|1|rise_constraint|5|5"] = 20.0
    runs = chunk(tmp_path, "chunk0.json", vectors)
    pulse = tmp_path / "pulse_mission.json"
    pulse.write_text(json.dumps({
        "replay": [{"pin": "CLK", "table": "rise_constraint", "when": None, "fresh": 30.0, "aged": 31.5,
                    "plus_captures": True, "minus_fails": True}],
        "leakage": [{"state": {"CLK": 0, "D": 1}, "fresh_nw": 200.0, "aged_nw": 210.0}]}))
    out = tmp_path / "aged.md"
    agedreport.main_report([runs, pulse], out, "abc1234")
    lines = out.read_text().splitlines()
    assert "setup and recovery at the corners" in lines[2] and "hold" not in lines[2]

    # shifts 1.0 at the mission vector, -0.5 and 2.0 over the sample, 2 ps of 50 ps is 4 %
    assert "| CLK -> QN rising_edge c cell_rise | 5, 0.72 | 50.00 | +1.00 | -0.50 to +2.00 | 4.0 |" in lines

    # 31.5 less 30 ps, and 210 nW against 200 nW is +5 %
    assert "| CLK rise_constraint | None | 30.00 | 31.50 | +1.50 | captures | fails |" in lines
    assert "| CLK=0 D=1 | 200.0000 | 210.0000 | +5.0 |" in lines
