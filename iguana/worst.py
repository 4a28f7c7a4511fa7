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
    values, labels = _prepare(values, labels)
    pick = min if row == "min" else max
    index = pick(range(len(values)), key=lambda position: values[position])
    return float(values[index]), labels[index]


def worst_of_row(values, minimum=None, maximum=None, labels=None):
    """Worst value against a row's limits, the one with the least margin to either limit.

    A row with no limit (a reported figure) gives its largest magnitude. Returns the value and
    its label as worst() does, the first of equal margins winning.
    """
    values, labels = _prepare(values, labels)
    for name, limit in (("minimum", minimum), ("maximum", maximum)):
        if limit is not None and (isinstance(limit, bool) or not isinstance(limit, numbers.Real)
                                  or math.isnan(limit)):
            raise WorstCaseError(f"{name} {limit!r} is not a number")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise WorstCaseError(f"minimum {minimum!r} lies above maximum {maximum!r}")

    def margin(value):
        if minimum is None and maximum is None:
            return -abs(value)
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        return min(margins)

    index = min(range(len(values)), key=lambda position: margin(values[position]))
    return float(values[index]), labels[index]


def _prepare(values, labels):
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
    return values, labels
