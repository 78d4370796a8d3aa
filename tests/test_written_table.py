"""The table lookup of tests/conftest.py on a small hand-written Liberty."""

from pathlib import Path

import pytest

from conftest import WrittenError, table_variables, written_table

LOOKUP = Path(__file__).parent / "cases" / "lookup.lib"
CELL = "lookup_cell"


@pytest.mark.parametrize("when, expected", [
    ("EN", ([10.0, 40.0], [10.0, 40.0, 160.0], [[1.5, 2.5, 3.5], [4.5, 5.5, 6.5]])),
    ("!EN", ([15.0, 45.0], [15.0, 45.0, 165.0], [[7.5, 8.5, 9.5], [10.5, 11.5, 12.5]])),
])
def test_the_group_of_its_when(when, expected):
    assert written_table(LOOKUP, CELL, "D", "setup_rising", "rise_constraint", when) == expected
    assert written_table(LOOKUP, CELL, "D", "setup_rising", "rise_constraint", when, related_pin="CLK") == expected


def test_template_variables():
    assert table_variables(LOOKUP, CELL, "D", "setup_rising", "rise_constraint", "EN") == [
        "constrained_pin_transition", "related_pin_transition"]


@pytest.mark.parametrize("pin, timing_type, table, when, related_pin, wanted", [
    ("D", "setup_rising", "rise_constraint", None, None, "without when timing group written 0 times"),
    ("D", "setup_rising", "rise_constraint", "CLK", None, "when CLK timing group written 0 times"),
    ("D", "setup_rising", "fall_constraint", "EN", None, "EN fall_constraint written 0 times"),
    ("D", "hold_rising", "rise_constraint", "EN", None, "timing group written 0 times"),
    ("D", "setup_rising", "rise_constraint", "EN", "EN", "timing group written 0 times"),
    ("CLK", "setup_rising", "rise_constraint", "EN", None, "pin CLK written 0 times"),
])
def test_a_missing_group_fails(pin, timing_type, table, when, related_pin, wanted):
    with pytest.raises(WrittenError, match=wanted):
        written_table(LOOKUP, CELL, pin, timing_type, table, when, related_pin)


def test_a_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(WrittenError, match="cell absent_cell written 0 times"):
        written_table(LOOKUP, "absent_cell", "D", "setup_rising", "rise_constraint", "EN")
    with pytest.raises(WrittenError, match="does not exist"):
        written_table(tmp_path / "absent.lib", CELL, "D", "setup_rising", "rise_constraint", "EN")


def test_a_duplicate_group_fails(tmp_path):
    path = tmp_path / "twice.lib"
    path.write_text(LOOKUP.read_text().replace('when : "!EN";', 'when : "EN";'))
    with pytest.raises(WrittenError, match="when EN timing group written 2 times"):
        written_table(path, CELL, "D", "setup_rising", "rise_constraint", "EN")


@pytest.mark.parametrize("old, new, wanted", [
    ('"4.5, 5.5, 6.5"', '"4.5, 5.5"', "not 2 rows of 3"),
    ('"4.5, 5.5, 6.5"', '"4.5, 5.5, 6.5, 7.0"', "not 2 rows of 3"),
    ('"4.5, 5.5, 6.5"', '"4.5, five, 6.5"', "values is not a list of numbers"),
])
def test_a_garbled_table_fails(tmp_path, old, new, wanted):
    path = tmp_path / "garbled.lib"
    path.write_text(LOOKUP.read_text().replace(old, new, 1))
    with pytest.raises(WrittenError, match=wanted):
        written_table(path, CELL, "D", "setup_rising", "rise_constraint", "EN")
