import pytest

from rudas.bisect import BisectError, bisect, bisect_many


def cell(thresholds, pass_above=True, calls=None):
    """Fake monotone cell: search i passes at or above (or below) thresholds[i]."""
    def probe(points):
        if calls is not None:
            calls.append(list(points))
        if pass_above:
            return [value >= thresholds[index] for index, value in points]
        return [value <= thresholds[index] for index, value in points]
    return probe


@pytest.mark.parametrize("pass_above", [True, False])
def test_inside_outside_and_both_sides(pass_above):
    thresholds = [3.3, 27.7, -40.2, 0.001]
    brackets = [(0, 10), (0, 10), (0, 10), (-1, 1)]
    calls = []
    values, probes = bisect_many(cell(thresholds, pass_above, calls), brackets, 0.01, pass_above)
    for value, threshold in zip(values, thresholds):
        assert abs(value - threshold) <= 0.01
        assert value >= threshold if pass_above else value <= threshold
    assert len(calls) == max(probes) - 1
    assert sum(len(points) for points in calls) == sum(probes)
    assert all(len({index for index, _ in points}) == len(points) for points in calls[1:])


@pytest.mark.parametrize("pass_above", [True, False])
@pytest.mark.parametrize("always", [True, False])
def test_no_answer_raises(pass_above, always):
    working = cell([5.0, 5.0], pass_above)

    def probe(points):
        return [always if index == 1 else passes
                for (index, _), passes in zip(points, working(points))]

    with pytest.raises(BisectError, match="search 1"):
        bisect_many(probe, [(0, 10), (0, 10)], 0.01, pass_above)


@pytest.mark.parametrize("pass_above, reachable, beyond", [
    (True, 64.0, 64.5), (True, -62.5, -63.5), (False, 63.5, 64.5), (False, -63.0, -63.5)])
def test_widen_limit(pass_above, reachable, beyond):
    # Six doublings of (0, 1) reach 64 upward or -63 downward, and no further
    def threshold_cell(threshold):
        return lambda x: x >= threshold if pass_above else x <= threshold

    value, _ = bisect(threshold_cell(reachable), 0, 1, 1e-3, pass_above, widen=6)
    assert abs(value - reachable) <= 1e-3
    with pytest.raises(BisectError, match="6 times"):
        bisect(threshold_cell(beyond), 0, 1, 1e-3, pass_above, widen=6)


def test_not_monotone_raises():
    with pytest.raises(BisectError):
        bisect(lambda x: x < 5, 0, 10, 0.1, pass_above=True)


@pytest.mark.parametrize("brackets, resolution", [([(2, 1)], 0.1), ([(1, 1)], 0.1), ([(0, 1)], 0)])
def test_bad_arguments(brackets, resolution):
    with pytest.raises(BisectError):
        bisect_many(cell([0.5]), brackets, resolution)


@pytest.mark.parametrize("answers", [[True], [True, None], [True, 0.5]])
def test_garbled_probe_raises(answers):
    with pytest.raises(BisectError):
        bisect_many(lambda points: answers, [(0, 1)], 0.1)
