import math

import numpy as np
import pytest

from iguana.worst import WorstCaseError, worst, worst_of_row

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


@pytest.mark.parametrize("values, row, expected", [
    ([9.5, 11.0, 12.5, 14.0], "min", (9.5, "tt")),
    ([14.0, 12.5, 11.0, 9.5], "min", (9.5, "ff_cold")),
    ([-52.0, -47.0, -44.0, -41.5], "max", (-41.5, "ff_cold")),
    ([-41.5, -44.0, -47.0, -52.0], "max", (-41.5, "tt")),
])
def test_worst_first_and_last(values, row, expected):
    assert worst(values, row, CORNERS) == expected


def test_worst_in_the_middle_and_unlabelled():
    assert worst([3.0, 1.0, 2.0], "min") == (1.0, 1)
    assert worst([3.0, 5.0, 2.0], "max") == (5.0, 1)


def test_numpy_values_and_ties():
    assert worst(np.array([2.0, 1.0, 1.0]), "min", ["a", "b", "c"]) == (1.0, "b")
    assert worst([np.int64(4), np.float32(2.5)], "max") == (4.0, 0)


def test_infinite_value_is_a_number():
    assert worst([2.0, math.inf], "max") == (math.inf, 1)


@pytest.mark.parametrize("values, message", [
    ([], "no values"),
    ([1.0, None], "not a number"),
    ([1.0, math.nan], "NaN"),
    ([1.0, np.nan], "NaN"),
    (["1.0", 2.0], "not a number"),
    ([True, 2.0], "not a number"),
    ([1.0, 2.0 + 0j], "not a number"),
])
@pytest.mark.parametrize("row", ["min", "max"])
def test_bad_values(values, row, message):
    with pytest.raises(WorstCaseError, match=message):
        worst(values, row)


def test_bad_row_and_labels():
    with pytest.raises(WorstCaseError, match="row"):
        worst([1.0], "minimum")
    with pytest.raises(WorstCaseError, match="labels"):
        worst([1.0, 2.0], "min", ["tt"])


# AGAINST A ROW'S LIMITS
@pytest.mark.parametrize("values, limits, expected", [
    ([9.5, 11.0, 12.5, 14.0], dict(minimum=9), (9.5, "tt")),
    ([14.0, 12.5, 11.0, 9.5], dict(minimum=9), (9.5, "ff_cold")),
    ([-52.0, -47.0, -44.0, -41.5], dict(maximum=-40), (-41.5, "ff_cold")),
    ([-41.5, -44.0, -47.0, -52.0], dict(maximum=-40), (-41.5, "tt")),
    ([1.95, 2.08, 2.0, 1.93], dict(minimum=1.9, maximum=2.1), (2.08, "ss_hot")),
    ([1.93, 2.0, 2.08, 1.95], dict(minimum=1.9, maximum=2.1), (2.08, "ss_cold")),
    ([1.99, 2.3, 1.7, 2.0], dict(minimum=1.9, maximum=2.1), (1.7, "ss_cold")),
    ([-128.1, 140.3, 3.0, -7.5], {}, (140.3, "ss_hot")),
    ([140.3, 3.0, -7.5, -141.0], {}, (-141.0, "ff_cold")),
])
def test_worst_of_row(values, limits, expected):
    assert worst_of_row(values, labels=CORNERS, **limits) == expected


def test_worst_of_row_checks():
    with pytest.raises(WorstCaseError, match="no values"):
        worst_of_row([], maximum=1)
    with pytest.raises(WorstCaseError, match="NaN"):
        worst_of_row([1.0, math.nan], maximum=1)
    with pytest.raises(WorstCaseError, match="not a number"):
        worst_of_row([1.0, 2.0], minimum="1")
    with pytest.raises(WorstCaseError, match="above"):
        worst_of_row([1.0, 2.0], minimum=3, maximum=2)
