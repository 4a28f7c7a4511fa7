from dataclasses import dataclass, replace

import numpy as np

from . import bench
from .reading import Reading


class SearchError(RuntimeError):
    pass


@dataclass
class Point:
    setting: bench.Setting
    f0: float
    q: float
    gain: float
    error: float          # rms misfit of the biquad fit
    reading: Reading = None


def secant(evaluate, low, high, target, tolerance, runs, transform=lambda value: value):
    """Control in [low, high] where evaluate(control) reaches target, by regula falsi.

    Returns (control, value, reached). When the target lies outside the values at the ends,
    the end closer to it is returned with reached False. Where two new points in a row land on
    the same side of the target, the next one halves the bracket, because regula falsi on a
    curved response can creep towards the target from one side only.
    """
    if runs < 2:
        raise SearchError("a search needs two runs or more")
    points = [(low, evaluate(low)), (high, evaluate(high))]
    goal = transform(target)

    def offset(value):
        return transform(value) - goal

    sides = []
    for _ in range(runs - 2):
        close = min(points, key=lambda item: abs(offset(item[1])))
        if abs(close[1] - target) <= tolerance:
            return close[0], close[1], True
        below = [item for item in points if offset(item[1]) < 0]
        above = [item for item in points if offset(item[1]) > 0]
        if not below or not above:
            return close[0], close[1], False
        left = max(below, key=lambda item: offset(item[1]))
        right = min(above, key=lambda item: offset(item[1]))
        fraction = offset(left[1]) / (offset(left[1]) - offset(right[1]))
        if len(sides) >= 2 and sides[-1] == sides[-2]:
            fraction = 0.5
        control = left[0] + fraction * (right[0] - left[0])
        value = evaluate(control)
        points.append((control, value))
        sides.append(offset(value) > 0)
    close = min(points, key=lambda item: abs(offset(item[1])))
    return close[0], close[1], abs(close[1] - target) <= tolerance


def q_for(biquad, setting, target=2.0, tolerance=0.1, runs=7):
    """Q control that sets Q to target, searched on 1/Q, which is smooth through the edge."""
    found = {}

    def q_at(control):
        point = biquad.measure(replace(setting, q_control=float(control)))
        found[control] = point
        return point.q

    control, _, reached = secant(q_at, -1.0, 1.0, target, tolerance, runs,
                                 transform=lambda q: 1 / q if q else np.inf)
    return found[control], reached


def ratio_for(biquad, setting, target_hz, tolerance=0.01, runs=7, low=0.05, high=0.95):
    """Tuning ratio that puts f0 on target_hz, within a relative tolerance."""
    found = {}

    def f0_at(control):
        point = biquad.measure(replace(setting, ratio=float(control)))
        found[control] = point
        return point.f0 / target_hz

    control, _, reached = secant(f0_at, low, high, 1.0, tolerance, runs)
    return found[control], reached
