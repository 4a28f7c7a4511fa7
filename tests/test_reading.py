import math

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from iguana.fit import bandpass
from iguana.reading import FIT_LIMIT, ReadingError, describe, read_biquad, read_peak

# the AC sweep of the command benches
SWEEP = np.logspace(5, math.log10(3e9), 180)


def with_pole(f0, q, pole_ratio):
    """Biquad bandpass times a real pole at pole_ratio f0, as a function of frequency."""
    def response(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return bandpass(frequency, f0, q, 1.0) / (1 + 1j * frequency / (pole_ratio * f0))
    return response


def true_peak(response, f0):
    """Peak frequency and -3 dB Q of an analytic response, by root finding on it directly."""
    magnitude = lambda frequency: abs(complex(response(frequency)))   # noqa: E731
    found = minimize_scalar(lambda x: -magnitude(math.exp(x)),
                            bounds=(math.log(f0 / 3), math.log(f0 * 3)), method="bounded",
                            options={"xatol": 1e-12})
    peak = math.exp(found.x)
    level = magnitude(peak) / math.sqrt(2)
    low = brentq(lambda frequency: magnitude(frequency) - level, peak / 100, peak, xtol=1e-3)
    high = brentq(lambda frequency: magnitude(frequency) - level, peak, peak * 100, xtol=1e-3)
    return peak, peak / (high - low)


# KNOWN ANSWERS
@pytest.mark.parametrize("f0, q", [(50e6, 0.3), (200e6, 0.2), (25e6, 0.45), (300e6, 2.0)])
def test_plain_biquad_read_from_its_peak(f0, q):
    reading = read_peak(SWEEP, bandpass(SWEEP, f0, q, 1.5))
    assert reading.f0 == pytest.approx(f0, rel=2e-3)
    assert reading.q == pytest.approx(q, rel=5e-3)
    assert reading.gain == pytest.approx(1.5, rel=1e-3)
    assert reading.low < f0 < reading.high


@pytest.mark.parametrize("f0, q", [(50e6, 0.3), (200e6, 0.2)])
def test_low_q_biquad_keeps_its_fit(f0, q):
    reading = read_biquad(SWEEP, bandpass(SWEEP, f0, q, 1.0))
    assert reading.source == "fit" and not reading.from_peak
    assert reading.error < 1e-6
    assert reading.f0 == pytest.approx(f0, rel=1e-3)
    assert reading.q == pytest.approx(q, rel=1e-3)


@pytest.mark.parametrize("f0, q, pole_ratio", [(300e6, 2.0, 2.3), (600e6, 2.0, 2.3),
                                               (100e6, 0.4, 2.3), (400e6, 3.0, 2.5)])
def test_extra_pole_is_read_from_the_response(f0, q, pole_ratio):
    response = with_pole(f0, q, pole_ratio)
    peak, q_3db = true_peak(response, f0)
    reading = read_biquad(SWEEP, response(SWEEP))
    assert reading.error > FIT_LIMIT
    assert reading.source == "peak"
    assert reading.f0 == pytest.approx(peak, rel=2e-3)
    assert reading.q == pytest.approx(q_3db, rel=5e-3)


def test_extra_pole_fit_misses_where_the_reading_holds():
    response = with_pole(600e6, 2.0, 2.3)
    peak, q_3db = true_peak(response, 600e6)
    reading = read_biquad(SWEEP, response(SWEEP))
    assert abs(reading.fit.f0 / peak - 1) > 0.02
    assert abs(reading.fit.q / q_3db - 1) > 0.05
    assert abs(reading.f0 / peak - 1) < 2e-3


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(factor):
    response = with_pole(300e6, 2.0, 2.3)
    peak, q_3db = true_peak(response, 300e6)
    scaled = read_biquad(SWEEP, with_pole(300e6 * factor, 2.0 * factor, 2.3)(SWEEP))
    assert abs(scaled.f0 / peak - 1) > 0.3
    assert abs(scaled.q / q_3db - 1) > 0.3


def test_sign_of_q_follows_the_phase():
    stable = with_pole(300e6, 2.0, 2.3)(SWEEP)
    unstable = bandpass(SWEEP, 300e6, -2.0, 1.0) / (1 + 1j * SWEEP / (2.3 * 300e6))
    assert np.allclose(np.abs(stable), np.abs(unstable), rtol=1e-12)
    assert read_peak(SWEEP, stable).q > 1
    assert read_peak(SWEEP, unstable).q < -1
    assert read_peak(SWEEP, unstable).q == pytest.approx(-read_peak(SWEEP, stable).q)


def test_printed_lines():
    fitted = read_biquad(SWEEP, bandpass(SWEEP, 300e6, 2.0, 1.0))
    assert describe(fitted, "high_r05") == [f"fit_error_high_r05_pct = {100 * fitted.error:.3g}"]
    peaked = read_biquad(SWEEP, with_pole(600e6, 2.0, 2.3)(SWEEP))
    lines = describe(peaked, "high_r09")
    assert lines[0] == f"fit_error_high_r09_pct = {100 * peaked.error:.3g}"
    assert lines[1].startswith("note: high_r09 read from the response peak")


# BAD INPUTS
def test_missing_upper_edge_fails():
    response = with_pole(1.5e9, 0.3, 2.3)(SWEEP)
    with pytest.raises(ReadingError, match="no upper -3 dB edge"):
        read_biquad(SWEEP, response, limit=0)


def test_missing_lower_edge_fails():
    response = with_pole(3e5, 0.3, 2.3)(SWEEP)
    with pytest.raises(ReadingError, match="no lower -3 dB edge"):
        read_peak(SWEEP, response)


def test_peak_at_the_sweep_end_fails():
    with pytest.raises(ReadingError, match="sweep end"):
        read_peak(SWEEP, 1 / (1 + 1j * SWEEP / 1e8))


def test_too_narrow_band_fails():
    with pytest.raises(ReadingError, match="too few"):
        read_peak(SWEEP, bandpass(SWEEP, 300e6, 40.0, 1.0))


@pytest.mark.parametrize("frequency, response, message", [
    (SWEEP[:5], np.ones(5), "too few"),
    (SWEEP, np.where(SWEEP > 1e8, np.nan, 1.0), "NaN"),
    (SWEEP[::-1], bandpass(SWEEP, 300e6, 2.0, 1.0), "rising"),
    (SWEEP, bandpass(SWEEP, 300e6, 2.0, 1.0)[:-1], "equal length"),
    (SWEEP, np.zeros(SWEEP.size), "zero"),
])
def test_garbled_input_fails(frequency, response, message):
    with pytest.raises(ReadingError, match=message):
        read_biquad(frequency, response)
