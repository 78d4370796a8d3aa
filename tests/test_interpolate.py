import pytest

from rudas.interpolate import TableError, bilinear, linear

INDEX_1 = [0.5, 1.0, 2.0, 4.0]
INDEX_2 = [1.0, 3.0, 7.0]


def plane(x, y):
    return 2.0 + 3.0 * x - 0.5 * y + 0.25 * x * y


VALUES = [[plane(x, y) for y in INDEX_2] for x in INDEX_1]


@pytest.mark.parametrize("x, y", [
    (0.7, 2.0),      # off grid in both axes
    (3.1, 5.5),      # last interval of both
    (6.0, 9.0),      # past the last index of both
    (0.1, 0.2),      # before the first
    (6.0, 0.2),
    (0.1, 9.0),
    (2.0, 3.0),      # on a grid point
    (4.0, 7.0),
])
def test_bilinear(x, y):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(plane(x, y), rel=1e-12)


def test_bilinear_transposed_table_differs():
    # Corners all differ, so swapping the axes would be caught
    assert len({VALUES[0][0], VALUES[0][-1], VALUES[-1][0], VALUES[-1][-1]}) == 4
    assert bilinear(INDEX_1, INDEX_2, VALUES, 3.1, 5.5) != pytest.approx(plane(5.5, 3.1))


@pytest.mark.parametrize("x, y, expected", [
    (1.0, 1.5, 3.5),
    (5.0, 1.5, 3.5),     # past the one row
    (1.0, 3.0, 5.0),     # past the last column
])
def test_bilinear_one_row(x, y, expected):
    assert bilinear([1.0], [1.0, 2.0], [[3.0, 4.0]], x, y) == expected


def test_bilinear_one_column():
    assert bilinear([1.0, 2.0], [1.0], [[3.0], [4.0]], 1.5, 1.0) == 3.5
    assert bilinear([1.0, 2.0], [1.0], [[3.0], [4.0]], 1.5, 9.0) == 3.5


def test_linear():
    index = [5, 10, 20, 40, 80, 160, 320]
    values = [1.0 + 0.02 * x for x in index]
    for x in (7.5, 300.0, 500.0, 1.0, 160.0):
        assert linear(index, values, x) == pytest.approx(1.0 + 0.02 * x)
    bent = [1.0, 2.0, 4.0]
    assert linear([0, 1, 2], bent, 1.5) == 3.0
    assert linear([0, 1, 2], bent, 3.0) == 6.0
    assert linear([0, 1, 2], bent, -1.0) == 0.0


@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, VALUES[:3]),
    (INDEX_1, INDEX_2, VALUES[:3] + [VALUES[3][:2]]),
    ([0.5, 1.0, 1.0, 4.0], INDEX_2, VALUES),
    (INDEX_1, [1.0, 7.0, 3.0], VALUES),
    ([], INDEX_2, []),
    (INDEX_1, INDEX_2, VALUES[:3] + [[1.0, float("nan"), 2.0]]),
])
def test_garbled_table(index_1, index_2, values):
    with pytest.raises(TableError):
        bilinear(index_1, index_2, values, 1.5, 2.0)


@pytest.mark.parametrize("index, values", [([1, 2, 3], [1.0, 2.0]), ([1, 3, 2], [1.0, 2.0, 3.0])])
def test_garbled_line(index, values):
    with pytest.raises(TableError):
        linear(index, values, 1.5)
