from collections import Counter

import pytest

from rudas import grids

SLEWS = [10.0, 30.0]
LOADS = [1.0, 5.0]
DELAY = [[10.0, 20.0], [30.0, 60.0]]
TRANSITION = [[4.0, 8.0], [6.0, 16.0]]
POINTS = [(20.0, 1.0, "slew midpoint"), (10.0, 3.0, "load midpoint"), (20.0, 3.0, "centre")]
# bilinear values of the tables at POINTS, by hand
EXACT = [(20.0, 5.0), (15.0, 6.0), (30.0, 8.5)]


def test_midpoints():
    assert grids.midpoints([1.0, 3.0, 7.0]) == [2.0, 5.0]


def test_study_points():
    points = grids.study_points([1.0, 3.0, 7.0], [0.5, 1.5, 4.5])
    assert len(points) == 16 and len(set(points)) == 16
    assert Counter(kind for _, _, kind in points) == {"slew midpoint": 6, "load midpoint": 6, "centre": 4}
    assert (2.0, 4.5, "slew midpoint") in points
    assert (7.0, 3.0, "load midpoint") in points
    assert (5.0, 1.0, "centre") in points


@pytest.mark.parametrize("value, bound", [
    (40.0, 0.8), (-40.0, 0.8), (39.0, 0.8), (0.0, 0.8), (41.0, 0.82), (50.0, 1.0), (-50.0, 1.0)])
def test_allowed(value, bound):
    assert grids.allowed(value) == pytest.approx(bound)


def measured(changes):
    values = [list(pair) for pair in EXACT]
    for (point, column), value in changes.items():
        values[point][column] = value
    return [tuple(pair) for pair in values]


def test_misses_exact():
    assert grids.misses(DELAY, TRANSITION, SLEWS, LOADS, POINTS, EXACT) == ([], 0.0)


@pytest.mark.parametrize("value", [30.81, 29.19])
def test_miss_just_past_floor(value):
    found, largest = grids.misses(DELAY, TRANSITION, SLEWS, LOADS, POINTS, measured({(2, 0): value}))
    assert [(miss["kind"], miss["table"], miss["ngspice"]) for miss in found] == [("centre", "delay", value)]
    assert found[0]["table_value"] == pytest.approx(30.0)
    assert found[0]["error"] == pytest.approx(30.0 - value)
    assert largest == pytest.approx(0.81 / 0.8)


@pytest.mark.parametrize("value", [30.79, 29.21])
def test_no_miss_just_inside_floor(value):
    found, largest = grids.misses(DELAY, TRANSITION, SLEWS, LOADS, POINTS, measured({(2, 0): value}))
    assert found == []
    assert largest == pytest.approx(0.79 / 0.8)


@pytest.mark.parametrize("transition_off, delay_off", [(0.4, -0.7), (-0.7, 0.4)])
def test_largest_share(transition_off, delay_off):
    # 0.4 ps is half the 0.8 ps bound, 0.7 ps is 7/8 of it
    changes = {(0, 1): EXACT[0][1] + transition_off, (1, 0): EXACT[1][0] + delay_off}
    found, largest = grids.misses(DELAY, TRANSITION, SLEWS, LOADS, POINTS, measured(changes))
    assert found == []
    assert largest == pytest.approx(0.7 / 0.8)


def miss(kind):
    slew, load, _ = next(point for point in POINTS if point[2] == kind)
    return {"slew": slew, "load": load, "kind": kind, "table": "delay"}


@pytest.mark.parametrize("kind, slews, loads", [
    ("slew midpoint", [10.0, 20.0, 30.0], LOADS),
    ("load midpoint", SLEWS, [1.0, 3.0, 5.0]),
    ("centre", [10.0, 20.0, 30.0], [1.0, 3.0, 5.0]),
])
def test_refine(kind, slews, loads):
    assert grids.refine(SLEWS, LOADS, [miss(kind)]) == (slews, loads)


def test_refine_no_miss():
    assert grids.refine(SLEWS, LOADS, []) == (SLEWS, LOADS)


def test_the_study_bench_takes_the_number_of_jobs(monkeypatch, tmp_path):
    made = {}

    class Stop(Exception):
        pass

    def bench(cell_name, corner_name, **options):
        made.update(options)
        raise Stop

    monkeypatch.setattr(grids, "Bench", bench)
    with pytest.raises(Stop):
        grids.main("DLLx1_ASAP7_75t_R", "tt", tmp_path / "grid.toml", jobs=6)
    assert made == {"jobs": 6}


def test_loads_reach_down_to_the_least_first_load():
    assert grids.reach_down([1.44, 2.88]) == [0.36, 0.72, 1.44, 2.88]
    # at the limit nothing is added, and just past it one half is
    assert grids.reach_down([0.36, 0.72]) == [0.36, 0.72]
    assert grids.reach_down([0.3601, 0.72]) == [0.18005, 0.3601, 0.72]
    with pytest.raises(grids.GridError):
        grids.reach_down([0.0, 1.0])
    with pytest.raises(grids.GridError):
        grids.reach_down([])
