import re
from pathlib import Path

import pytest

from rudas import arccheck, discover, kit, pending
from rudas.boolean import minterm_text
from rudas.libread import LibertyReadError

INPUTS = ["CLK", "D", "SE", "SI"]
DFF = "DFFHQNx2_ASAP7_75t_R"
SAMPLES = Path(__file__).parent.parent / "samples"


def ours(pin, related, kind, sense, *sides):
    return {"pin": pin, "related_pin": related, "timing_type": kind, "timing_sense": sense,
            "minterms": [{"side": side, "when": minterm_text(side)} for side in sides]}


def theirs(pin, related, kind, sense, when=None):
    return {"pin": pin, "related_pin": related, "timing_type": kind, "timing_sense": sense,
            "when": when, "tables": []}


CLOCK = ours("QN", "CLK", "rising_edge", "non_unate", {})
SETUP = ours("D", "CLK", "setup_rising", None, {"SE": 0, "SI": 1}, {"SE": 0, "SI": 0})
SHIPPED = [
    theirs("QN", "CLK", "rising_edge", "non_unate"),
    theirs("D", "CLK", "setup_rising", None, "(!SE * SI)"),
    theirs("D", "CLK", "setup_rising", None, "(!SE * !SI)"),
    theirs("D", "CLK", "setup_rising", None),
]


def test_equal_sets_pass():
    result = arccheck.compare([CLOCK, SETUP], SHIPPED, INPUTS)
    assert result["passed"]
    assert len(result["matched"]) == 4
    assert not result["missing"] and not result["mismatched"] and not result["extra"]


def test_missing_arc_is_named():
    result = arccheck.compare([CLOCK], SHIPPED, INPUTS)
    assert not result["passed"]
    assert [item["key"] for item in result["missing"]] == [("D", "CLK", "setup_rising", None)]
    assert "missing   CLK -> D setup_rising when" in arccheck.format_report(DFF, result)


def test_report_lists_every_found_arc():
    report = arccheck.format_report(DFF, arccheck.compare([CLOCK, SETUP], SHIPPED, INPUTS))
    found = [line for line in report.splitlines() if line.startswith("  found ")]
    assert len(found) == 4
    assert "  found     CLK -> QN rising_edge non_unate when default (no when)" in found


def test_extra_arc_passes():
    hold = ours("D", "CLK", "hold_rising", None, {"SE": 0})
    result = arccheck.compare([CLOCK, SETUP, hold], SHIPPED, INPUTS)
    assert result["passed"]
    assert [item["key"] for item in result["extra"]] == [("D", "CLK", "hold_rising", None)]


def test_when_in_another_form_passes():
    discovered = [ours("QN", "CLK", "rising_edge", "non_unate", {"D": 1, "SE": 0})]
    shipped = [theirs("QN", "CLK", "rising_edge", "non_unate", "!SE*D")]
    assert discovered[0]["minterms"][0]["when"] == "(D * !SE)"
    assert arccheck.compare(discovered, shipped, INPUTS)["passed"]


@pytest.mark.parametrize("side, when", [({"D": 1, "SE": 0}, "!SE"), ({"SE": 0}, "!SE*D")])
def test_when_dropping_a_pin_fails(side, when):
    discovered = [ours("QN", "CLK", "rising_edge", "non_unate", side)]
    shipped = [theirs("QN", "CLK", "rising_edge", "non_unate", when)]
    result = arccheck.compare(discovered, shipped, INPUTS)
    assert not result["passed"]
    assert result["mismatched"][0]["when"] == when


def test_flop_against_kit():
    result = arccheck.compare_cell(discover.describe(DFF))
    assert result["passed"], arccheck.format_report(DFF, result)
    assert not result["extra"]


# Written Liberty against the kit

WRITTEN = [
    theirs("QN", "CLK", "rising_edge", "non_unate"),
    theirs("D", "CLK", "setup_rising", None, "!SE * SI"),
    theirs("D", "CLK", "setup_rising", None, "!SE * !SI"),
    theirs("D", "CLK", "setup_rising", None),
]


def test_written_groups_meet_kit_groups():
    result = arccheck.compare_written(WRITTEN, SHIPPED, INPUTS)
    assert result["passed"] and len(result["matched"]) == 4


def test_written_minterms_may_split_a_kit_when():
    split = WRITTEN[:1] + [theirs("D", "CLK", "setup_rising", None, "!SE * SI * CLK"),
                           theirs("D", "CLK", "setup_rising", None, "!SE * SI * !CLK")] + WRITTEN[2:]
    assert arccheck.compare_written(split, SHIPPED, INPUTS)["passed"]


def test_merged_written_arc_drops_kit_groups():
    merged = WRITTEN[:1] + [theirs("D", "CLK", "setup_rising", None, "!SE"), WRITTEN[3]]
    result = arccheck.compare_written(merged, SHIPPED, INPUTS)
    assert not result["passed"]
    assert {item["when"] for item in result["mismatched"]} == {"(!SE * SI)", "(!SE * !SI)"}


def test_written_default_missing():
    result = arccheck.compare_written(WRITTEN[1:], SHIPPED, INPUTS)
    assert not result["passed"]
    assert result["missing"] == [{"key": ("QN", "CLK", "rising_edge", "non_unate"), "when": [None]}]


def test_written_conditional_missing():
    result = arccheck.compare_written([WRITTEN[0], WRITTEN[3]], SHIPPED, INPUTS)
    assert [item["when"] for item in result["missing"]] == [["(!SE * SI)"], ["(!SE * !SI)"]]


def test_written_extra_conditional_is_listed_not_failed():
    more = WRITTEN + [theirs("QN", "CLK", "rising_edge", "non_unate", "D")]
    result = arccheck.compare_written(more, SHIPPED, INPUTS)
    assert result["passed"] and [item["when"] for item in result["extra"]] == ["D"]


def test_committed_sample_meets_the_kit():
    """Every committed sample; an aged one may lack the groups signoff/pending lists as left out,
    and CI's cut (samples/tt_aged_ci) its hold, which that build does not run."""
    paths = sorted(SAMPLES.glob("*/*.lib"))
    assert paths, f"no Liberty sample under {SAMPLES}"
    listed = pending.keys(SAMPLES.parent / "signoff" / "pending")
    for path in paths:
        for name, result in arccheck.compare_liberty(path):
            if path.parent.name.endswith("_aged"):
                result = arccheck.leave_out_listed(name, result, listed)
            if path.parent.name == "tt_aged_ci":
                result = arccheck.leave_out_kinds(result, ["hold", "recovery", "removal"])
            assert result["passed"], arccheck.format_report(name, result)


def test_sample_with_a_kit_group_dropped_fails(tmp_path):
    text = (SAMPLES / "tt" / f"{DFF}.lib").read_text()
    dropped = re.sub(r'when : "D";', 'when : "!D";', text, count=0)
    path = tmp_path / "dropped.lib"
    path.write_text(dropped)
    ((name, result),) = arccheck.compare_liberty(path)
    assert not result["passed"]
    assert [item["when"] for item in result["missing"]] == [["D"]]


def test_garbled_written_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (y) { pin (A) { direction : input; }\n")
    with pytest.raises(LibertyReadError, match=r"garbled.lib:1: the file ends inside cell \(y\)"):
        arccheck.compare_liberty(path)
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) { }\n")
    with pytest.raises(arccheck.ArcCheckError, match="no cell"):
        arccheck.written_cells(empty)


# Discovery of the whole first set against the kit (no ngspice)

@pytest.mark.parametrize("cell", kit.load_cells_config()["first_set"])
def test_first_set_arcs_meet_the_kit(cell):
    result = arccheck.compare_cell(discover.describe(cell))
    assert result["passed"], arccheck.format_report(cell, result)


def test_clock_gate_rise_arcs_are_the_only_extras():
    result = arccheck.compare_cell(discover.describe("ICGx1_ASAP7_75t_R"))
    assert result["passed"], arccheck.format_report("ICGx1_ASAP7_75t_R", result)
    assert [(item["key"][2], item["when"]) for item in result["extra"]] == [
        ("combinational_rise", "(!ENA * SE)"), ("combinational_rise", "(ENA * !SE)"),
        ("combinational_rise", "(ENA * SE)")]
    assert {item["when"] for item in result["matched"] if item["key"][2] == "combinational_fall"} == {
        "(ENA) + (!ENA * SE)", "(!ENA * !SE)"}


def test_conditional_groups_without_a_default_miss_the_kit_default():
    split = dict(SETUP, default=False)
    result = arccheck.compare([CLOCK, split], SHIPPED, INPUTS)
    assert not result["passed"]
    assert result["missing"] == [{"key": ("D", "CLK", "setup_rising", None), "when": [None]}]
    assert len(result["matched"]) == 3
    # the same groups with their default pass
    assert arccheck.compare([CLOCK, dict(SETUP, default=True)], SHIPPED, INPUTS)["passed"]


def test_written_groups_without_a_default_miss_the_kit_default():
    written = [theirs("QN", "CLK", "rising_edge", "non_unate"),
               theirs("D", "CLK", "setup_rising", None, "!SE * SI"),
               theirs("D", "CLK", "setup_rising", None, "!SE * !SI")]
    result = arccheck.compare_written(written, SHIPPED, INPUTS)
    assert not result["passed"]
    assert result["missing"] == [{"key": ("D", "CLK", "setup_rising", None), "when": [None]}]


@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_flavours_meet_their_own_kit_liberty(flavour):
    cell = f"SDFHx2_ASAP7_75t_{flavour}"
    assert arccheck.compare_cell(discover.describe(cell))["passed"]


def test_a_missing_arc_listed_as_left_out_does_not_fail():
    result = {"missing": [{"key": ("D", "CLK", "setup_rising", None), "when": [None]},
                          {"key": ("RESETN", "CLK", "removal_rising", None), "when": ["(D * SETN)"]}],
              "mismatched": [], "matched": [], "extra": [], "passed": False}
    listed = ["aged-arc/X/CLK-D/setup_rising@(RESETN*SETN)", "aged-arc/Y/CLK-RESETN/removal_rising"]
    found = arccheck.leave_out_listed("X", result, listed)
    assert [item["key"][2] for item in found["left_out"]] == ["setup_rising"]
    assert [item["key"][2] for item in found["missing"]] == ["removal_rising"] and not found["passed"]
    listed.append("aged-arc/X/CLK-RESETN/removal_rising")
    found = arccheck.leave_out_listed("X", result, listed)
    assert found["passed"] and not found["missing"] and len(found["left_out"]) == 2
    assert "left out  CLK -> RESETN removal_rising" in arccheck.format_report("X", found)


def test_a_missing_arc_of_an_unbuilt_kind_does_not_fail():
    result = {"missing": [{"key": ("D", "CLK", "hold_rising", None), "when": [None]},
                          {"key": ("D", "CLK", "setup_rising", None), "when": [None]}],
              "mismatched": [], "matched": [], "extra": [], "passed": False}
    found = arccheck.leave_out_kinds(result, ["hold"])
    assert [item["key"][2] for item in found["left_out"]] == ["hold_rising"]
    assert [item["key"][2] for item in found["missing"]] == ["setup_rising"] and not found["passed"]
    found = arccheck.leave_out_kinds(result, ["setup", "hold"])
    assert found["passed"] and len(found["left_out"]) == 2
    assert "hold_rising when [None]: hold is not in this build's aged runs" in arccheck.format_report("X", found)
    assert not arccheck.leave_out_kinds(result, [])["passed"]


def test_an_unknown_unbuilt_kind_fails():
    with pytest.raises(arccheck.ArcCheckError, match="no constraint kind"):
        arccheck.leave_out_kinds({"missing": [], "mismatched": []}, ["holds"])
