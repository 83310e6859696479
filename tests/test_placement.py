"""Unit placement of matched devices"""

import pytest

from bagstrand.primitives import ParameterError
from bagstrand.primitives.placement import centrable, centroids, place, row, spread


def letters(rows):
    return [" ".join("ABCDEFGH"[unit] for unit in units) for units in rows]


def coincide(rows, devices):
    found = centroids(rows, devices)
    return all(point == pytest.approx(found[0]) for point in found)


@pytest.mark.parametrize("counts, pattern, expected", [
    ((2, 2), "interdigitated", ["A B B A"]),
    ((4, 4), "interdigitated", ["A B B A A B B A"]),
    ((2, 2), "common_centroid", ["A B", "B A"]),
    ((4, 4), "common_centroid", ["A B B A", "B A A B"]),
    ((1, 4), "interdigitated", ["B B A B B"]),
    ((1, 2, 4), "interdigitated", ["C B C A C B C"]),
])
def test_known_orders(counts, pattern, expected):
    assert letters(place(counts, pattern)) == expected


@pytest.mark.parametrize("counts", [(2, 2), (4, 4), (8, 8), (6, 6), (2, 8), (8, 2), (2, 4, 8), (8, 4, 2)])
def test_common_centroid_coincides(counts):
    rows = place(counts, "common_centroid")
    assert len(rows) == 2
    assert coincide(rows, len(counts))
    assert centroids(rows, len(counts))[0] == pytest.approx((0, 0))


@pytest.mark.parametrize("counts", [(2, 2), (4, 4), (6, 6), (8, 8), (16, 16)])
def test_interdigitated_even_count_coincides(counts):
    rows = place(counts, "interdigitated")
    assert len(rows) == 1
    assert coincide(rows, 2)


@pytest.mark.parametrize("counts", [(1, 4), (4, 1), (2, 6), (6, 2), (1, 2, 4), (4, 2, 1), (3, 2), (2, 3)])
def test_unequal_counts_in_either_order(counts):
    rows = place(counts, "interdigitated")
    assert sorted(rows[0]) == sorted(device for device, count in enumerate(counts) for _ in range(count))
    assert coincide(rows, len(counts))


@pytest.mark.parametrize("counts, offset", [((1, 1), 1.0), ((3, 3), 1.0), ((5, 5), 1.0), ((1, 3), 2 / 3)])
def test_uncentrable_row_is_spread_as_documented(counts, offset):
    # Two odd counts cannot share a centre in one row, so the units alternate
    assert not centrable(counts)
    rows = place(counts, "interdigitated")
    assert list(rows[0]) == spread(counts)
    first, second = centroids(rows, 2)
    assert second[0] - first[0] == pytest.approx(offset)


@pytest.mark.parametrize("counts", [(1, 1), (3, 3), (1, 4), (2, 3)])
def test_common_centroid_refuses_an_odd_count(counts):
    with pytest.raises(ParameterError, match="common_centroid needs an even unit count"):
        place(counts, "common_centroid")


@pytest.mark.parametrize("counts, word", [
    ((1,), "at least two devices"),
    ((1, 0), "holds 0"),
    ((1, 0.5), "holds 0.5"),
    ((1, -2), "holds -2"),
    ((1, True), "holds True"),
    ("AB", "at least two devices"),
])
def test_garbled_counts_are_refused(counts, word):
    with pytest.raises(ParameterError, match=word):
        place(counts, "interdigitated")


def test_wrong_pattern_is_refused():
    with pytest.raises(ParameterError, match="pattern 'centroid' is unknown"):
        place((2, 2), "centroid")


def test_palindrome_needs_at_most_one_odd_count():
    assert row((2, 3)) == row((2, 3))[::-1]
    assert centrable((2, 3)) and centrable((4, 6)) and not centrable((1, 3))
