"""Median error against the kit per cell (rudas/medians.py), on a hand-written reference table."""

import math
from pathlib import Path

import pytest

from rudas import medians
from rudas.medians import MediansError

CASE = Path(__file__).parent / "cases" / "medians" / "reference.tt.csv"


def test_medians_by_hand():
    found = medians.medians(medians.read_entries(CASE))
    # A plain: 10 %, 10 %, 0 %; A constraint: infinite (kit 0) and 50 %; B plain: 20 %, 20 %
    assert found["A_ASAP7_75t_R"]["plain"] == (3, pytest.approx(10.0))
    assert found["A_ASAP7_75t_R"]["constraint"] == (2, math.inf)
    assert found["B_ASAP7_75t_R"]["plain"] == (2, pytest.approx(20.0))
    assert "constraint" not in found["B_ASAP7_75t_R"]
    # all plain: 0, 10, 10, 20, 20 -> 10 %
    assert found[None]["plain"] == (5, pytest.approx(10.0))


def test_medians_do_not_depend_on_the_order(tmp_path):
    lines = CASE.read_text().splitlines()
    reversed_case = tmp_path / "reference.tt.csv"
    reversed_case.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert medians.medians(medians.read_entries(reversed_case)) == medians.medians(medians.read_entries(CASE))


def test_table_lines():
    found = medians.medians(medians.read_entries(CASE))
    lines = medians.table_lines(found, ["B_ASAP7_75t_R", "A_ASAP7_75t_R"])
    assert lines[2] == "| B | 2 | 20.00 % | 0 | - |"
    assert lines[3] == "| A | 3 | 10.00 % | 2 | inf % |"
    assert lines[4] == "| all | 5 | 10.00 % | 2 | inf % |"
    with pytest.raises(MediansError, match="C_ASAP7_75t_R has no entry"):
        medians.table_lines(found, ["C_ASAP7_75t_R"])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("own_ps", "ours"), "header"),
    (lambda text: text.replace("0 0,11.0,10.0", "0 0,11.0"), "fields"),
    (lambda text: text.replace("11.0,10.0", "eleven,10.0"), "line 2"),
    (lambda text: text.replace("cell_fall", "cell_falls"), "unknown table"),
    (lambda text: text.replace("11.0,10.0", "nan,10.0"), "not finite"),
    (lambda text: text.splitlines()[0] + "\n", "no entries"),
    (lambda text: "", "header"),
])
def test_garbled_reference_fails(tmp_path, change, message):
    garbled = tmp_path / "reference.tt.csv"
    garbled.write_text(change(CASE.read_text()))
    with pytest.raises(MediansError, match=message):
        medians.read_entries(garbled)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(MediansError, match="does not exist"):
        medians.read_entries(tmp_path / "reference.tt.csv")
