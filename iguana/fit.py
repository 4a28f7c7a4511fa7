import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


# w0 = 2 pi f0 and damping = w0 / Q throughout. Q carries the sign of the
# damping, so a negative Q means a right-half-plane pole pair.
def bandpass(frequency, f0, q, gain):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * f0
    damping = w0 / q
    return gain * damping * s / (s**2 + damping * s + w0**2)


@dataclass(frozen=True)
class BiquadFit:
    f0: float             # Hz
    q: float              # signed
    gain: float           # K, the bandpass term at f0
    error: float          # rms misfit over the peak magnitude
    dc_gain: float = 0.0  # H(0), leakage fit only
    hf_gain: float = 0.0  # H(infinity), leakage fit only

    @property
    def w0(self):
        return 2 * math.pi * self.f0

    @property
    def damping(self):
        return self.w0 / self.q


def fit_bandpass(frequency, response, leakage=False, refine=True, iterations=30):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise FitError("frequency and response must be 1-D and of equal length")
    if frequency.size < 4:
        raise FitError(f"{frequency.size} points are too few for a biquad fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("frequency or response holds NaN or infinite values")
    if np.any(frequency <= 0):
        raise FitError("frequencies must be positive")
    peak = np.max(np.abs(response))
    if peak == 0:
        raise FitError("response is zero everywhere")
    if iterations < 1:
        raise FitError(f"iteration count {iterations!r} must be 1 or more")

    # Work in s normalized to the geometric mean frequency to keep the
    # normal equations well conditioned at hundreds of MHz.
    reference = math.exp(np.mean(np.log(frequency)))
    s = 1j * frequency / reference

    # SANATHANAN-KOERNER ITERATION
    # Unknowns a0, a1 of D = s^2 + a1 s + a0 and b1 (b0, b2) of N = b1 s (+ b0 + b2 s^2)
    weight = np.ones_like(frequency)
    previous = None
    for _ in range(iterations):
        columns = [-response, -response * s, s]
        if leakage:
            columns += [np.ones_like(s), s**2]
        matrix = np.column_stack(columns) * weight[:, None]
        target = response * s**2 * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]),
                                       rcond=None)
        a0, a1 = solution[:2]
        weight = 1 / np.maximum(np.abs(s**2 + a1 * s + a0), 1e-12)
        if previous is not None and np.allclose(solution, previous, rtol=1e-12, atol=0):
            break
        previous = solution
    if a0 <= 0:
        raise FitError("fitted denominator has no resonance (a0 <= 0), "
                       "the response is not a bandpass biquad")

    # REFINEMENT
    # Parameters are w0 and damping, not Q, because Q runs through infinity
    # when the damping changes sign.
    numerator = list(solution[2:])
    parameters = np.array([math.sqrt(a0), a1, *numerator])

    def model(values):
        w0, damping, b1 = values[:3]
        top = b1 * s
        if leakage:
            top = top + values[3] + values[4] * s**2
        return top / (s**2 + damping * s + w0**2)

    def residual(values):
        difference = (model(values) - response) / peak
        return np.concatenate([difference.real, difference.imag])

    if refine:
        result = least_squares(residual, parameters, x_scale="jac",
                               xtol=1e-14, ftol=1e-14, gtol=1e-14)
        parameters = result.x
    w0, damping, b1 = parameters[:3]
    w0 = abs(w0)
    if damping == 0:
        raise FitError("fitted damping is exactly zero, Q is unbounded")

    error = np.sqrt(np.mean(np.abs(model(parameters) - response) ** 2)) / peak
    dc_gain, hf_gain = (parameters[3] / w0**2, parameters[4]) if leakage else (0, 0)
    return BiquadFit(f0=float(w0 * reference), q=float(w0 / damping),
                     gain=float(b1 / damping), error=float(error),
                     dc_gain=float(dc_gain), hf_gain=float(hf_gain))


def control_for_target(control, value, target, reciprocal=False):
    """Control value where a swept figure crosses target, by linear interpolation.

    Set reciprocal for Q, so that 1/Q is interpolated. 1/Q passes smoothly
    through zero at the stability edge, where Q jumps from +inf to -inf and
    a straight line through Q would report a false crossing.
    """
    control = np.asarray(control, dtype=float)
    value = np.asarray(value, dtype=float)
    if control.ndim != 1 or control.shape != value.shape or control.size < 2:
        raise FitError("control and value must be 1-D, equal length, two points or more")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(value))):
        raise FitError("sweep holds NaN or infinite values")
    order = np.argsort(control)
    control, value = control[order], value[order]
    if np.any(np.diff(control) == 0):
        raise FitError("control values repeat")
    if reciprocal:
        if np.any(value == 0) or target == 0:
            raise FitError("reciprocal interpolation needs nonzero values and target")
        offset = 1 / value - 1 / target
    else:
        offset = value - target

    hits = set()
    for index in range(control.size - 1):
        low, high = offset[index], offset[index + 1]
        if low == 0:
            hits.add(control[index])
        elif high == 0:
            hits.add(control[index + 1])
        elif low * high < 0:
            fraction = low / (low - high)
            hits.add(control[index] + fraction * (control[index + 1] - control[index]))
    if not hits:
        raise FitError(f"target {target:g} is not reached by the swept values "
                       + ", ".join(f"{item:g}" for item in value))
    if len(hits) > 1:
        raise FitError(f"sweep crosses the target {len(hits)} times, at control "
                       + ", ".join(f"{hit:g}" for hit in sorted(hits)))
    return float(hits.pop())
