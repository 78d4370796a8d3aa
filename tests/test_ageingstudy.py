"""The ageing model's study (rudas/ageingstudy.py): its interpolation, its worst and its target, on
hand-made runs."""

import json

import pytest

from rudas import ageingstudy
from rudas.ageingstudy import StudyError

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
FIGURE = "delay|CLK -> GCLK combinational_rise|C|cell_rise"


def subgrid_shifts():
    """A shift on the 4 x 4 subgrid whose every point differs: slew / 10 + 3 x load position."""
    found = {}
    for slew in (5.0, 20.0, 80.0, 320.0):
        for position, load in enumerate((0.72, 2.88, 11.52, 46.08)):
            found[f"{FIGURE}|{slew:g}|{load:g}"] = slew / 10.0 + 3.0 * position + 0.01 * slew * position
    return found


def test_table_shift_off_the_subgrid_in_both_axes():
    # (40, 5.76) lies between slews 20 and 80 (third of the way) and loads 2.88 and 11.52 (third)
    shifts = subgrid_shifts()
    corner = [[shifts[f"{FIGURE}|{s:g}|{l:g}"] for l in (2.88, 11.52)] for s in (20.0, 80.0)]
    fs, fl = (40 - 20) / 60, (5.76 - 2.88) / (11.52 - 2.88)
    hand = ((1 - fs) * (1 - fl) * corner[0][0] + (1 - fs) * fl * corner[0][1]
            + fs * (1 - fl) * corner[1][0] + fs * fl * corner[1][1])
    assert ageingstudy.table_shift(shifts, FIGURE, 40.0, 5.76, SLEWS, LOADS) == pytest.approx(hand)
    # by hand: corners 2+3+0.2=5.2, 2+6+0.4=8.4, 8+3+0.8=11.8, 8+6+1.6=15.6, weights 4/9, 2/9, 2/9
    # and 1/9 -> 76.8 / 9 = 8.533
    assert hand == pytest.approx(76.8 / 9)


def test_table_shift_in_the_last_interval_of_both_axes():
    shifts = subgrid_shifts()
    # (200, 30) lies halfway between 80 and 320 and (30 - 11.52) / 34.56 of 11.52 to 46.08
    fl = (30.0 - 11.52) / (46.08 - 11.52)
    low = (1 - fl) * shifts[f"{FIGURE}|80|11.52"] + fl * shifts[f"{FIGURE}|80|46.08"]
    high = (1 - fl) * shifts[f"{FIGURE}|320|11.52"] + fl * shifts[f"{FIGURE}|320|46.08"]
    assert ageingstudy.table_shift(shifts, FIGURE, 200.0, 30.0, SLEWS, LOADS) == pytest.approx((low + high) / 2)


def test_table_shift_on_the_subgrid_is_the_prediction():
    shifts = subgrid_shifts()
    assert ageingstudy.table_shift(shifts, FIGURE, 320.0, 0.72, SLEWS, LOADS) == shifts[f"{FIGURE}|320|0.72"]


@pytest.mark.parametrize("aged, shift, bound", [
    (10.0, 5.0, 0.5),          # 10 % of 5 ps below 1.2 ps
    (100.0, 1.0, 0.2),         # the 0.2 ps floor of the shift
    (100.0, 30.0, 3.0),        # 3 % of 100 ps below 10 % of 30 ps
    (10.0, 30.0, 1.2),         # the 1.2 ps floor of the aged value
    (-100.0, -30.0, 3.0),      # by magnitude
])
def test_target_is_the_smaller_bound(aged, shift, bound):
    assert ageingstudy.target(aged, shift) == pytest.approx(bound)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [{"figure": "a", "ratio": 0.9}, {"figure": "b", "ratio": 1.01}, {"figure": "c", "ratio": 0.2}]
    assert ageingstudy.worst(rows[::order])["figure"] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no figure"):
        ageingstudy.worst([])


def runs():
    key = f"{FIGURE}|320|0.72"
    return {"zero": {"shifts": {"M0": 0.0, "M1": 0.0}, "figures": {key: 39.0}},
            "mission": {"shifts": {"M0": 0.010, "M1": 0.005}, "figures": {key: 42.2}},
            "single_M0": {"shifts": {"M0": 0.010, "M1": 0.0}, "figures": {key: 41.1}},
            "single_M1": {"shifts": {"M0": 0.0, "M1": 0.005}, "figures": {key: 38.7}}}


def test_sum_of_singles_by_hand():
    # (41.1 - 39.0) + (38.7 - 39.0) = 1.8 ps against 3.2 ps at the mission vector
    found = runs()
    assert ageingstudy.single_sum(found)[f"{FIGURE}|320|0.72"] == pytest.approx(1.8)
    assert ageingstudy.shifts_of(found, "mission")[f"{FIGURE}|320|0.72"] == pytest.approx(3.2)


def test_missing_runs_and_figures_fail():
    found = runs()
    del found["zero"]
    with pytest.raises(StudyError, match="no run zero"):
        ageingstudy.shifts_of(found, "mission")
    found = runs()
    found["mission"]["figures"] = {}
    with pytest.raises(StudyError, match="has no delay"):
        ageingstudy.shifts_of(found, "mission")
    found = runs()
    del found["single_M0"], found["single_M1"]
    with pytest.raises(StudyError, match="no single"):
        ageingstudy.single_sum(found)
    with pytest.raises(StudyError, match="no delay figure"):
        ageingstudy.point_key("setup|D|1|rise_constraint|5|5")


def test_missing_or_garbled_run_file_fails(tmp_path):
    with pytest.raises(StudyError, match="does not exist"):
        ageingstudy.read_runs(tmp_path / "none.json")
    path = tmp_path / "runs.json"
    path.write_text('{"cell": "c", "runs": {"zero": {"shifts": {}, "figures": {"k": "x"}}}}')
    with pytest.raises(StudyError, match="not a number"):
        ageingstudy.read_runs(path)
    path.write_text('{"cell": "c", "runs": {"zero": {"figures": {}}}}')
    with pytest.raises(StudyError, match="garbled"):
        ageingstudy.read_runs(path)
    path.write_text(json.dumps({"cell": "c"})[:-3])
    with pytest.raises(StudyError, match="garbled"):
        ageingstudy.read_runs(path)


def test_box_names_keep_the_aged_runs_names():
    assert ageingstudy.box_name(50.0, "fit03") == "fit03"
    assert ageingstudy.box_name(25.0, "fit03") == "box25_fit03"
