import pytest

from inulay import placement


def test_one_row_common_centroid_is_a_palindrome():
    row = placement.common_centroid_1d({"A": 2, "B": 4})
    assert row == row[::-1]
    centres = placement.centroids([row])
    assert centres["A"] == centres["B"]


def test_two_row_common_centroid_is_point_symmetric():
    rows = placement.common_centroid_2d({"M6": 2, "M8": 2, "M10": 8, "M12": 2}, 2)
    assert rows[1] == rows[0][::-1]
    centres = set(placement.centroids(rows).values())
    assert len(centres) == 1


def test_adjacent_swap_breaks_the_centroid():
    rows = placement.common_centroid_2d({"A": 2, "B": 4}, 2)
    rows[0][0], rows[0][1] = rows[0][1], rows[0][0]
    centres = placement.centroids(rows)
    assert centres["A"] != centres["B"]


def test_interdigitated_alternates():
    assert placement.interdigitated({"A": 2, "B": 2}) == ["A", "B", "A", "B"]


def test_dummies_close_every_row():
    rows = placement.with_dummies([["A", "B"], ["B", "A"]])
    assert all(row[0] == row[-1] == placement.DUMMY for row in rows)
    assert placement.DUMMY not in placement.centroids(rows)


@pytest.mark.parametrize("counts, rows", [
    ({"A": 1, "B": 3}, 2),
    ({"A": 1, "B": 3}, 1),
    ({"A": 2, "B": 2}, 3),
    ({"A": 0}, 1),
    ({}, 1),
    ({"dummy": 2}, 1),
])
def test_impossible_orders_are_refused(counts, rows):
    with pytest.raises(ValueError):
        placement.common_centroid_2d(counts, rows)


def test_a_sequence_cut_into_rows_keeps_its_order():
    assert placement.in_rows(list("abcdef"), 2) == [["a", "b", "c"], ["d", "e", "f"]]


@pytest.mark.parametrize("rows, message", [(4, "6 units can't fill 4 rows"), (0, "at least one row")])
def test_a_sequence_that_does_not_fill_its_rows_is_refused(rows, message):
    with pytest.raises(ValueError, match=message):
        placement.in_rows(list("abcdef"), rows)
