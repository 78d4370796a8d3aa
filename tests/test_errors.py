"""The error report (rudas/errors.py) on hand-written cases and on cuts of a run's output."""

import json
import math
from pathlib import Path

import pytest

from rudas import cli, errors, medians
from rudas.errors import AGED_EDGES, FRESH_EDGES, ErrorsError
from rudas.pending import PendingError

CASES = Path(__file__).parent / "cases" / "errors"
FIXTURES = Path(__file__).parent / "fixtures" / "errors"
CELL = "A_ASAP7_75t_R"


def report(tmp_path, references=None, gates=None, pending=None, png=None):
    out = tmp_path / "errors.md"
    errors.main(references or [CASES / "reference.tt.csv"], gates or [CASES / "gate.json"],
                pending or CASES / "pending", out, commit="abc1234", runs="the test cases", png=png)
    return out.read_text()


# Bins

@pytest.mark.parametrize("edges", [FRESH_EDGES, AGED_EDGES])
def test_just_past_each_edge_is_the_next_bin(edges):
    for index, edge in enumerate(edges):
        assert errors.bin_index(edge * (1 + 1e-9), edges) == index + 1
        assert errors.bin_index(edge, edges) == index
    assert errors.bin_index(0.0, edges) == 0


def test_infinite_error_is_the_last_bin():
    assert errors.bin_index(math.inf, FRESH_EDGES) == len(FRESH_EDGES)


@pytest.mark.parametrize("value", [-0.1, math.nan])
def test_odd_value_fails(value):
    with pytest.raises(ErrorsError, match="cannot be binned"):
        errors.bin_index(value, FRESH_EDGES)


def test_bin_labels():
    assert errors.bin_labels(FRESH_EDGES) == ["0-1", "1-2", "2-5", "5-10", "10-25", "25-50", "50-100", "over 100"]
    assert errors.bin_labels(AGED_EDGES) == ["0-0.1", "0.1-0.25", "0.25-0.5", "0.5-0.75", "0.75-1", "over 1"]


# Fresh error

def test_fresh_by_hand():
    found = errors.fresh_summary(medians.read_records(CASES / "reference.tt.csv"))[CELL]
    # plain: 0.4/10 = 4 %, 3/10 = 30 %, 2/10 = 20 %, so the median is 20 % and the worst 30 %
    plain = found["plain"]
    assert (plain["count"], plain["median"], plain["worst"]) == (3, pytest.approx(20.0), pytest.approx(30.0))
    assert (plain["entry"]["table"], plain["entry"]["index"]) == ("cell_rise", "0 1")
    assert plain["bins"] == [0, 0, 1, 0, 1, 1, 0, 0]
    # constraint: kit 0 is infinite, last bin; 1/2 = 50 % lies on an edge, in 25-50
    constraint = found["constraint"]
    assert constraint["worst"] == math.inf and constraint["entry"]["table"] == "rise_constraint"
    assert constraint["bins"] == [0, 0, 0, 0, 0, 1, 0, 1]


def test_worst_entry_in_both_orders():
    small = {"error": 0.1, "index": "0 0"}
    large = {"error": 0.2, "index": "1 1"}
    assert errors.worst_entry([small, large]) is large
    assert errors.worst_entry([large, small]) is large


def test_fresh_from_a_cut_of_the_reference_table(tmp_path):
    text = report(tmp_path, references=[FIXTURES / "reference.tt.csv"])
    assert "| DFFHQNx2 | plain | 6 |" in text
    # the worst constraint entry: 48.8867 against 80.5664 ps and 65.4868 against 161.133 ps give 39.32 and 59.36 %
    assert "| DFFHQNx2 | constraint | 6 |" in text and "| 59.36 | CLK-CLK@!D min_pulse_width fall_constraint [5]" in text


# Aged error

def test_aged_by_hand():
    found = errors.aged_summary([errors.read_gate(CASES / "gate.json")])[CELL]
    # delay: 0.2/2 = 0.1 on an edge, in 0-0.1, and 1/2.5 = 0.4; setup: 1.5/3 = 0.5 on an edge and 3.3/3 = 1.1
    assert found["delay"]["bins"] == [1, 0, 1, 0, 0, 0]
    assert found["setup"]["bins"] == [0, 0, 1, 0, 0, 1]
    assert found["delay"]["worst"]["error"] == 1.0
    assert found["setup"]["worst"]["error"] == 3.3


def test_aged_worst_in_both_orders(tmp_path):
    gate = json.loads((CASES / "gate.json").read_text())
    gate["rows"].reverse()
    reversed_gate = tmp_path / "gate.json"
    reversed_gate.write_text(json.dumps(gate))
    for path in (CASES / "gate.json", reversed_gate):
        found = errors.aged_summary([errors.read_gate(path)])[CELL]
        assert (found["delay"]["worst"]["error"], found["setup"]["worst"]["error"]) == (1.0, 3.3)


def test_aged_from_a_cut_of_a_gate_file():
    gate = errors.read_gate(FIXTURES / "gate.json")
    found = errors.aged_summary([gate])["DFFHQNx2_ASAP7_75t_R"]
    assert found["hold"]["worst"] == gate["worst"]["CLK -> D hold_rising"]


# Missing and garbled inputs

def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ErrorsError, match=r"missing/reference\.tt\.csv does not exist"):
        report(tmp_path, references=[tmp_path / "missing" / "reference.tt.csv"])
    with pytest.raises(ErrorsError, match="reference.CORNER.csv"):
        report(tmp_path, references=[tmp_path / "reference.csv"])
    with pytest.raises(ErrorsError, match=r"missing/gate\.json does not exist"):
        report(tmp_path, gates=[tmp_path / "missing" / "gate.json"])
    with pytest.raises(PendingError, match="does not exist"):
        report(tmp_path, pending=tmp_path / "pending")


def test_garbled_reference_row_fails(tmp_path):
    garbled = tmp_path / "reference.tt.csv"
    garbled.write_text((CASES / "reference.tt.csv").read_text().replace("13.0,10.0", "13.0,ten"))
    with pytest.raises(ErrorsError, match=r"reference\.tt\.csv line 3"):
        report(tmp_path, references=[garbled])


@pytest.mark.parametrize("change, message", [
    (lambda gate: gate["rows"][1].pop("bound"), "row 1 has no bound"),
    (lambda gate: gate["rows"][1].update(spread=1.0), "row 1 has an unknown key 'spread'"),
    (lambda gate: gate["rows"][1].update(error="1.0"), "row 1: error is '1.0'"),
    (lambda gate: gate["rows"][1].update(bound=0.0), "row 1: bound 0.0 is not positive"),
    (lambda gate: gate["rows"][1].update(kind="skew"), "row 1: unknown kind 'skew'"),
    (lambda gate: gate["rows"][1].update(point=[20.0]), "row 1: point is"),
    (lambda gate: gate.update(date=1), "unknown key 'date'"),
    (lambda gate: gate.pop("missed"), "has no missed"),
    (lambda gate: gate.update(missed=[]), "its rows miss"),
    (lambda gate: gate.update(rows=[]), "holds no gate rows"),
])
def test_garbled_gate_fails(tmp_path, change, message):
    gate = json.loads((CASES / "gate.json").read_text())
    change(gate)
    garbled = tmp_path / "gate.json"
    garbled.write_text(json.dumps(gate))
    with pytest.raises(ErrorsError, match=message):
        errors.read_gate(garbled)


def test_truncated_gate_fails(tmp_path):
    garbled = tmp_path / "gate.json"
    garbled.write_text((CASES / "gate.json").read_text()[:200])
    with pytest.raises(ErrorsError, match=r"gate\.json is garbled"):
        errors.read_gate(garbled)


# The report

def test_report_and_printed_misses(tmp_path, capsys):
    out = tmp_path / "errors.md"
    assert cli.main(["errors", "--reference", str(CASES / "reference.tt.csv"), "--gate", str(CASES / "gate.json"),
                     "--pending", str(CASES / "pending"), "--out", str(out), "--commit", "abc1234",
                     "--png", str(tmp_path / "png")]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "# Error report"
    assert lines[2].startswith("Generated by `rudas errors`") and "at commit abc1234" in lines[2]
    assert "| A | plain | 3 | 20.00 | 30.00 | CLK-Q rising_edge cell_rise [0 1]: 13 against 10 ps |" in lines
    assert "| A | setup | 2 | 3.30 | 3.00 | CLK -> D setup_rising fall_constraint at 40, 5 of check2 |" in lines
    assert "report/png                       no histograms drawn" in lines
    printed = capsys.readouterr().out
    assert "corner/ff                        fresh ff Liberty not built yet" in printed
    assert sorted(path.name for path in (tmp_path / "png").iterdir()) == [
        "aged_tt_A_delay.png", "aged_tt_A_setup.png", "fresh_tt_A_constraint.png", "fresh_tt_A_plain.png",
        "fresh_tt_all_constraint.png", "fresh_tt_all_plain.png"]


def test_pipe_in_a_name_is_escaped():
    record = {"arc": "CLK-D@(A|B)", "timing_type": "setup_rising", "table": "rise_constraint", "index": "0 0",
              "own": 2.0, "kit": 1.0}
    assert errors.entry_text(record) == "CLK-D@(A\\|B) setup_rising rise_constraint [0 0]: 2 against 1 ps"
