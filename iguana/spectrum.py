import math

import numpy as np
from scipy.interpolate import CubicSpline


class SpectrumError(ValueError):
    pass


COHERENCE_TOLERANCE = 1e-6  # relative, cycles per window against the nearest integer


def coherent_record(time, values, window, samples):
    """Last `window` seconds of a waveform on exactly `samples` uniform points.

    time is an array of strictly rising sample times or a scalar sample step.
    The grid starts one window before the last sample and stops one step short
    of it, so a tone with an integer number of cycles in the window falls
    exactly on one DFT bin.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise SpectrumError("values must be 1-D with four samples or more")
    if np.ndim(time) == 0:
        step = float(time)
        if not step > 0:
            raise SpectrumError(f"sample step {time!r} must be positive")
        time = step * np.arange(values.size)
    time = np.asarray(time, dtype=float)
    if time.shape != values.shape:
        raise SpectrumError("time and values differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time must rise strictly")
    if int(samples) != samples or samples < 4:
        raise SpectrumError(f"sample count {samples!r} must be an integer of 4 or more")
    samples = int(samples)
    if not window > 0:
        raise SpectrumError(f"window {window!r} must be positive")

    start = time[-1] - window
    if start < time[0] - 1e-9 * window:
        raise SpectrumError(f"record spans {time[-1] - time[0]:.6g} s, "
                            f"shorter than the {window:.6g} s window")

    # Fit the spline over the window and a few points before it only.
    first = max(np.searchsorted(time, start, side="right") - 4, 0)
    spline = CubicSpline(time[first:], values[first:])
    grid = start + window * np.arange(samples) / samples
    return spline(grid)


def bin_amplitudes(record, bins):
    """Peak amplitude of each DFT bin of a coherent record."""
    record = np.asarray(record, dtype=float)
    bins = np.asarray(bins)
    if np.any(bins < 1) or np.any(bins >= record.size / 2):
        raise SpectrumError(f"bins must lie between 1 and {record.size // 2 - 1}")
    phase = np.exp(-2j * np.pi * np.outer(bins, np.arange(record.size)) / record.size)
    return 2 * np.abs(phase @ record) / record.size


def tone_amplitudes(time, values, frequencies, window, samples=None):
    """Peak amplitude of each tone, every tone a whole number of cycles in the window."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or not np.all(frequencies > 0) or not window > 0:
        raise SpectrumError("tone frequencies and window must be positive")
    cycles = frequencies * window
    bins = np.round(cycles).astype(int)
    off = (bins < 1) | (np.abs(cycles - bins) > COHERENCE_TOLERANCE * np.maximum(bins, 1))
    if np.any(off):
        bad = frequencies[off][0]
        raise SpectrumError(f"tone at {bad:.6g} Hz runs {bad * window:.6f} cycles "
                            f"in the window, not a whole number")
    if samples is None:
        samples = max(512, 32 * int(bins.max()))
    record = coherent_record(time, values, window, samples)
    return bin_amplitudes(record, bins)


def harmonic_amplitudes(time, values, frequency, periods, harmonics=3, samples=None):
    """Peak amplitudes of the fundamental and its harmonics over the last periods."""
    if int(periods) != periods or periods < 1:
        raise SpectrumError(f"period count {periods!r} must be a positive integer")
    if int(harmonics) != harmonics or harmonics < 1:
        raise SpectrumError(f"harmonic count {harmonics!r} must be a positive integer")
    window = periods / frequency
    orders = np.arange(1, int(harmonics) + 1)
    return tone_amplitudes(time, values, orders * frequency, window, samples)


def hd3_dbc(time, values, frequency, periods, samples=None):
    first, _, third = harmonic_amplitudes(time, values, frequency, periods, 3, samples)
    if first == 0:
        raise SpectrumError(f"no fundamental at {frequency:.6g} Hz")
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / first)
