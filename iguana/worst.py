import math
import numbers


class WorstCaseError(ValueError):
    pass


def worst(values, row, labels=None):
    """Worst value of a 'min' row (the smallest) or a 'max' row (the largest).

    Returns the value and its label, or its index when no labels are given.
    The first of equal worst values wins.
    """
    if row not in ("min", "max"):
        raise WorstCaseError(f"row must be 'min' or 'max', not {row!r}")
    values = list(values)
    if not values:
        raise WorstCaseError("no values to pick from")
    labels = list(range(len(values))) if labels is None else list(labels)
    if len(labels) != len(values):
        raise WorstCaseError(f"{len(values)} values but {len(labels)} labels")

    for value, label in zip(values, labels):
        # Reject bool explicitly, because it passes as an int
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise WorstCaseError(f"value {value!r} at {label!r} is not a number")
        if math.isnan(value):
            raise WorstCaseError(f"value at {label!r} is NaN")

    pick = min if row == "min" else max
    index = pick(range(len(values)), key=lambda position: values[position])
    return float(values[index]), labels[index]
