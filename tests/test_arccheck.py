import pytest

from rudas import arccheck, discover
from rudas.boolean import minterm_text

INPUTS = ["CLK", "D", "SE", "SI"]
DFF = "DFFHQNx2_ASAP7_75t_R"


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
