import math

import numpy as np
from scipy.interpolate import CubicSpline


class SelectivityError(ValueError):
    pass


def magnitude_at(frequency, response, points):
    """|response| at each of points, a cubic spline in dB over log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise SelectivityError("frequency and response must be 1-D and of equal length")
    if frequency.size < 4:
        raise SelectivityError(f"{frequency.size} points are too few for a spline")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))
            and np.all(np.isfinite(points))):
        raise SelectivityError("sweep or points hold NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SelectivityError("frequencies must be positive and strictly rising")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise SelectivityError("response is zero at some frequency")
    outside = (points < frequency[0]) | (points > frequency[-1])
    if np.any(outside):
        raise SelectivityError(f"{points[outside][0]:.4g} Hz lies outside the sweep "
                               f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    level = CubicSpline(np.log(frequency), 20 * np.log10(magnitude))(np.log(points))
    return 10 ** (level / 20)


def selectivity_db(frequency, response, f0, ratio=3.0):
    """Response at f0 over the larger of those at f0/ratio and ratio f0, in dB."""
    if not (math.isfinite(f0) and f0 > 0):
        raise SelectivityError(f"centre frequency {f0!r} must be positive")
    if not (math.isfinite(ratio) and ratio > 1):
        raise SelectivityError(f"ratio {ratio!r} must exceed 1")
    centre, below, above = magnitude_at(frequency, response, [f0, f0 / ratio, f0 * ratio])
    return float(20 * math.log10(centre / max(below, above)))
