import numpy as np


class PoleError(ValueError):
    pass


def lag_pole(frequency, impedance):
    """Frequency where the phase of an impedance falls 45 degrees below its value at the sweep start.

    For a single real pole this is the pole itself. A sweep that never reaches 45 degrees of lag,
    or starts already past it, has no answer.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 3:
        raise PoleError("frequency and impedance must be 1-D, of equal length, three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise PoleError("frequency or impedance holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PoleError("frequencies must be positive and strictly rising")

    phase = np.unwrap(np.angle(impedance))
    lag = phase[0] - phase
    beyond = np.nonzero(lag >= np.pi / 4)[0]
    if not len(beyond):
        raise PoleError("the impedance never lags by 45 degrees in the sweep")
    k = beyond[0]
    if k == 0:
        raise PoleError("the sweep starts past the pole")
    return float(np.exp(np.interp(np.pi / 4, lag[k - 1:k + 1], np.log(frequency[k - 1:k + 1]))))
