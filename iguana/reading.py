import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar

from .fit import BiquadFit, FitError, fit_bandpass

# Beyond this rms misfit the biquad fit no longer describes the response, and f0 and Q are
# read from the magnitude peak and the -3 dB bandwidth instead.
FIT_LIMIT = 0.02
HALF_POWER_DB = 10 * math.log10(2)
BAND_POINTS = 3               # sweep points needed inside the -3 dB band


class ReadingError(ValueError):
    pass


class NarrowBandError(ReadingError):
    """The -3 dB band falls between too few sweep points, so a finer sweep is needed."""


@dataclass(frozen=True)
class PeakReading:
    f0: float             # Hz, magnitude peak
    q: float              # f0 over the -3 dB bandwidth, negative for a right-half-plane pair
    gain: float           # peak magnitude
    low: float            # Hz, lower -3 dB edge
    high: float           # Hz, upper -3 dB edge


@dataclass(frozen=True)
class Reading:
    f0: float
    q: float
    gain: float           # magnitude at f0
    error: float          # rms misfit of the biquad fit over the peak, inf when the fit failed
    source: str           # "fit" or "peak"
    fit: BiquadFit = None
    peak: PeakReading = None
    fit_failure: str = ""

    @property
    def from_peak(self):
        return self.source == "peak"


def _check(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ReadingError("frequency and response must be 1-D and of equal length")
    if frequency.size < 8:
        raise ReadingError(f"{frequency.size} points are too few to read a peak")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ReadingError("frequency or response holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ReadingError("frequencies must be positive and strictly rising")
    if np.any(response == 0):
        raise ReadingError("response is zero at some frequency")
    return frequency, response


def _edge(spline, axis, level, inside, outside):
    """Log frequency between two sweep points where the spline crosses level."""
    low, high = sorted((axis[inside], axis[outside]))
    return brentq(lambda point: float(spline(point)) - level, low, high, xtol=1e-12)


def read_peak(frequency, response):
    """f0 at the magnitude peak and Q = f0 over the -3 dB bandwidth.

    The magnitude in dB is a cubic spline over log frequency, so the peak and both edges are
    found between sweep points. The sign of Q follows the phase across the band, which falls
    for a stable pole pair and rises for an unstable one.
    """
    frequency, response = _check(frequency, response)
    axis = np.log(frequency)
    level_db = 20 * np.log10(np.abs(response))
    spline = CubicSpline(axis, level_db)

    # PEAK
    top = int(np.argmax(level_db))
    if top == 0 or top == frequency.size - 1:
        raise ReadingError(f"the magnitude peaks at the sweep end {frequency[top]:.4g} Hz")
    found = minimize_scalar(lambda point: -float(spline(point)),
                            bounds=(axis[top - 1], axis[top + 1]), method="bounded",
                            options={"xatol": 1e-10})
    peak_axis = float(found.x)
    peak_db = float(spline(peak_axis))
    level = peak_db - HALF_POWER_DB

    # EDGES
    below = np.nonzero(level_db[:top] < level)[0]
    above = np.nonzero(level_db[top + 1:] < level)[0]
    if below.size == 0:
        raise ReadingError(f"no lower -3 dB edge above the sweep start {frequency[0]:.4g} Hz")
    if above.size == 0:
        raise ReadingError(f"no upper -3 dB edge below the sweep stop {frequency[-1]:.4g} Hz")
    first, last = int(below[-1]), top + 1 + int(above[0])
    if last - first - 1 < BAND_POINTS:
        raise NarrowBandError(f"the -3 dB band holds {last - first - 1} sweep points, "
                           f"too few to read Q")
    low = math.exp(_edge(spline, axis, level, first + 1, first))
    high = math.exp(_edge(spline, axis, level, last - 1, last))

    f0 = math.exp(peak_axis)
    q = f0 / (high - low)
    turn = np.sum(np.angle(response[first + 1:last + 1] / response[first:last]))
    if turn > 0:
        q = -q
    return PeakReading(f0=f0, q=q, gain=10 ** (peak_db / 20), low=low, high=high)


def merge(frequency, response, detail):
    """One sweep of two, sorted by frequency, the points of detail kept where both have one."""
    frequency = np.concatenate([np.asarray(detail[0], dtype=float), frequency])
    response = np.concatenate([np.asarray(detail[1], dtype=complex), response])
    _, first = np.unique(frequency, return_index=True)
    return frequency[first], response[first]


def read_biquad(frequency, response, limit=FIT_LIMIT, detail=None):
    """f0, Q and gain from the biquad fit, or from the response where the fit misses by over limit.

    The fit always runs on the regular sweep. Detail, a finer sweep (frequency, response) around
    the peak, joins it for the peak reading only.
    """
    frequency, response = _check(frequency, response)
    try:
        fit = fit_bandpass(frequency, response, leakage=True)
    except FitError as error:
        fit, failure = None, str(error)
    else:
        failure = ""
        if fit.error <= limit:
            return Reading(fit.f0, fit.q, abs(fit.gain), fit.error, "fit", fit=fit)
    if detail is not None:
        frequency, response = _check(*merge(frequency, response, _check(*detail)))
    peak = read_peak(frequency, response)
    return Reading(peak.f0, peak.q, peak.gain, fit.error if fit else math.inf, "peak",
                   fit=fit, peak=peak, fit_failure=failure)


def describe(reading, tag):
    """Lines a bench prints beside an f0 or Q read at tag: the fit error, and which reading holds."""
    lines = []
    if reading.fit is not None:
        lines.append(f"fit_error_{tag}_pct = {100 * reading.error:.3g}")
    if reading.from_peak:
        why = (f"fit error {100 * reading.error:.3g} % over {100 * FIT_LIMIT:g} %" if reading.fit
               else f"biquad fit failed ({reading.fit_failure})")
        lines.append(f"note: {tag} read from the response peak and -3 dB bandwidth, {why}")
    return lines
