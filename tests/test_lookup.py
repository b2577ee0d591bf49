# --------------------------------------------------------------------------
# test_lookup.py  table look-up inside and outside the grid
# --------------------------------------------------------------------------
import pytest

from kerf.liberty.lookup import TableError, lookup

# values = 1 + y + x y + x^2: corners all differ, and the cross and square
# terms keep the whole table from being one bilinear surface
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 4.0]
VALUES = [
    [1.0, 3.0, 5.0],
    [2.0, 6.0, 10.0],
    [10.0, 18.0, 26.0],
]


def line(a, b, t):
    return a + t * (b - a)


# (x, y, expected); expected runs along index_1 at both neighbouring index_2
# values, then along index_2, from the four neighbours of the interval used
CASES = {
    "first intervals": (0.25, 0.5, line(line(1.0, 2.0, 0.25), line(3.0, 6.0, 0.25), 0.25)),
    "last intervals": (2.5, 2.5, line(line(6.0, 18.0, 0.75), line(10.0, 26.0, 0.75), 0.25)),
    "below index_1": (-0.5, 1.0, line(line(1.0, 2.0, -0.5), line(3.0, 6.0, -0.5), 0.5)),
    "above index_1": (4.0, 1.0, line(line(2.0, 10.0, 1.5), line(6.0, 18.0, 1.5), 0.5)),
    "below index_2": (0.5, -2.0, line(line(1.0, 2.0, 0.5), line(3.0, 6.0, 0.5), -1.0)),
    "above index_2": (2.0, 5.0, line(line(6.0, 18.0, 0.5), line(10.0, 26.0, 0.5), 1.5)),
    "above both": (4.0, 5.0, line(line(6.0, 18.0, 1.5), line(10.0, 26.0, 1.5), 1.5)),
}


@pytest.mark.parametrize("name", CASES)
def test_off_grid_against_four_neighbours(name):
    x, y, expected = CASES[name]
    assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


def test_expected_values():
    assert [CASES[name][2] for name in CASES] == pytest.approx(
        [1.875, 16.75, 1.0, 19.0, -1.5, 21.0, 39.0])


def test_last_intervals_differ_from_the_surface():
    x, y, _ = CASES["last intervals"]
    surface = 1 + y + x * y + x * x
    assert lookup(INDEX_1, INDEX_2, VALUES, x, y) != pytest.approx(surface)


def test_grid_points_exact():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j], abs=1e-12)


# ----------------------------------------------------------------------------
# bad tables
# ----------------------------------------------------------------------------
def test_values_shorter_than_index_2():
    with pytest.raises(TableError, match="3 by 2"):
        lookup(INDEX_1, INDEX_2, [row[:2] for row in VALUES], 0.5, 0.5)


def test_values_missing_a_row():
    with pytest.raises(TableError):
        lookup(INDEX_1, INDEX_2, VALUES[:2], 0.5, 0.5)


@pytest.mark.parametrize("index_1, index_2", [
    ([0.0, 3.0, 1.0], INDEX_2),
    (INDEX_1, [0.0, 4.0, 2.0]),
    ([0.0, 1.0, 1.0], INDEX_2),
])
def test_index_that_does_not_rise(index_1, index_2):
    with pytest.raises(TableError, match="does not rise"):
        lookup(index_1, index_2, VALUES, 0.5, 0.5)


def test_one_value_index():
    with pytest.raises(TableError, match="index_1 has 1 values"):
        lookup([1.0], INDEX_2, [VALUES[0]], 1.0, 0.5)
