"""The pin capacitance summary (rudas/measure/capacitance.py): the greatest and the least charge
capacitance over states and slews, and what a missing charge does."""

import pytest

from rudas.measure.capacitance import summary, written
from rudas.measure.common import CharacteriseError


@pytest.mark.parametrize("rise", [[0.47, 0.45, 0.48], [0.48, 0.47, 0.45], [0.45, 0.48, 0.47]])
def test_least_and_greatest_in_any_order(rise):
    found = summary("X pin A", {"rise": rise, "fall": [0.44, 0.46]})
    assert found["rise_capacitance"] == 0.48
    assert found["rise_capacitance_range"] == [0.45, 0.48]
    assert found["fall_capacitance_range"] == [0.44, 0.46]


@pytest.mark.parametrize("rise, fall, greatest", [([0.48], [0.49], 0.49), ([0.49], [0.48], 0.49)])
def test_capacitance_is_the_greater_direction_in_both_orders(rise, fall, greatest):
    assert summary("X pin A", {"rise": rise, "fall": fall})["capacitance"] == greatest


def test_a_missing_state_charge_fails():
    with pytest.raises(CharacteriseError, match="1 of 3 rise charges are missing"):
        summary("X pin A", {"rise": [0.47, None, 0.45], "fall": [0.44]})


def test_a_charge_at_zero_fails():
    with pytest.raises(CharacteriseError, match="not above zero"):
        summary("X pin A", {"rise": [0.47], "fall": [0.0]})


def test_a_direction_with_no_state_fails():
    with pytest.raises(CharacteriseError, match="no state to measure the fall capacitance"):
        summary("X pin A", {"rise": [0.47], "fall": []})
    with pytest.raises(CharacteriseError, match="no state to measure the fall capacitance"):
        summary("X pin A", {"rise": [0.47]})


def test_written_attributes_are_rounded_and_complete():
    found = written(summary("X pin A", {"rise": [0.4712345678, 0.45], "fall": [0.44]}), "X pin A")
    assert found == {"capacitance": 0.471235, "rise_capacitance": 0.471235, "fall_capacitance": 0.44,
                     "rise_capacitance_range": [0.45, 0.471235], "fall_capacitance_range": [0.44, 0.44]}
    with pytest.raises(CharacteriseError, match="no rise_capacitance_range"):
        written({"capacitance": 1, "rise_capacitance": 1, "fall_capacitance": 1, "fall_capacitance_range": [1, 1]},
                "X pin A")
