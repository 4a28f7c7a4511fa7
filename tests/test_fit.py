import math

import numpy as np
import pytest

from iguana.fit import FitError, bandpass, control_for_target, fit_bandpass
from iguana.rawfile import read_plot
import casefiles

CASES = casefiles.CASES


def within(measured, expected, tolerance=0.01):
    return abs(measured - expected) <= tolerance * abs(expected)


def sweep(f0, points=201):
    return np.logspace(math.log10(f0 / 10), math.log10(f0 * 10), points)


BIQUADS = [
    (50e6, 0.7, 1.0),
    (200e6, 2.0, 1.0),
    (100e6, 5.0, -2.0),
    (80e6, -3.0, 1.0),
    (120e6, -2.0, 0.5),
]


# KNOWN ANSWERS
@pytest.mark.parametrize("f0, q, gain", BIQUADS)
@pytest.mark.parametrize("refine", [True, False])
def test_analytic_biquad(f0, q, gain, refine):
    frequency = sweep(f0)
    fit = fit_bandpass(frequency, bandpass(frequency, f0, q, gain), refine=refine)
    assert within(fit.f0, f0)
    assert within(fit.q, q)
    assert within(fit.gain, gain)
    assert fit.error < 1e-6
    assert fit.w0 == pytest.approx(2 * math.pi * fit.f0)
    assert fit.damping == pytest.approx(fit.w0 / fit.q)


@pytest.mark.parametrize("f0, q, gain", BIQUADS)
def test_factor_of_two_is_caught(f0, q, gain):
    frequency = sweep(f0)
    fit = fit_bandpass(frequency, bandpass(frequency, f0, q, gain))
    for factor in (2, 0.5):
        assert not within(fit.f0, factor * f0)
        assert not within(fit.q, factor * q)
        assert not within(fit.gain, factor * gain)

    wrong = fit_bandpass(frequency, bandpass(frequency, 2 * f0, 2 * q, gain))
    assert not within(wrong.f0, f0)
    assert not within(wrong.q, q)


def test_sign_of_q_follows_the_phase():
    frequency = sweep(100e6)
    stable = bandpass(frequency, 100e6, 2.0, 1.0)
    unstable = bandpass(frequency, 100e6, -2.0, 1.0)

    # Equal magnitudes, so only the phase tells the two apart.
    assert np.allclose(np.abs(stable), np.abs(unstable), rtol=1e-12)

    stable_fit = fit_bandpass(frequency, stable)
    unstable_fit = fit_bandpass(frequency, unstable)
    assert within(stable_fit.q, 2.0) and not within(stable_fit.q, -2.0)
    assert within(unstable_fit.q, -2.0) and not within(unstable_fit.q, 2.0)
    assert stable_fit.damping > 0 > unstable_fit.damping


def test_ngspice_rlc_pair():
    plot = read_plot(CASES / "rlc_ac.raw")
    f0 = 1 / (2 * math.pi * math.sqrt(1e-6 * 1e-9))
    for name, q in (("v(outp)", 2.0), ("v(outn)", -3.0)):
        fit = fit_bandpass(plot.scale, plot[name])
        assert within(fit.f0, f0, 1e-4)
        assert within(fit.q, q, 1e-4)
        assert within(fit.gain, 1.0, 1e-4)


def test_sparse_sweep():
    frequency = np.logspace(7, 9, 11)
    fit = fit_bandpass(frequency, bandpass(frequency, 150e6, 3.0, 1.0))
    assert within(fit.f0, 150e6) and within(fit.q, 3.0)


# IMPERFECT RESPONSES
def test_noisy_response():
    generator = np.random.default_rng(7)
    frequency = sweep(80e6)
    response = bandpass(frequency, 80e6, -3.0, 1.0)
    response += 0.01 * (generator.normal(size=frequency.size)
                        + 1j * generator.normal(size=frequency.size))
    fit = fit_bandpass(frequency, response)
    assert within(fit.f0, 80e6) and within(fit.q, -3.0)
    assert fit.error == pytest.approx(0.014, rel=0.3)


def test_leakage_fit():
    frequency = sweep(60e6)
    response = bandpass(frequency, 60e6, 2.0, 1.0) + 0.03
    fit = fit_bandpass(frequency, response, leakage=True)
    assert within(fit.f0, 60e6) and within(fit.q, 2.0)
    assert fit.dc_gain == pytest.approx(0.03, rel=1e-3)
    assert fit.hf_gain == pytest.approx(0.03, rel=1e-3)

    plain = fit_bandpass(frequency, response)
    assert plain.error > 100 * fit.error


@pytest.mark.parametrize("frequency, response, message", [
    ([1e6, 2e6, 3e6], [1, 1, 1], "too few"),
    ([1e6, 2e6, 3e6, np.nan], [1, 1, 1, 1], "NaN"),
    ([0, 2e6, 3e6, 4e6], [1, 1, 1, 1], "positive"),
    ([1e6, 2e6, 3e6, 4e6], [0, 0, 0, 0], "zero"),
    ([1e6, 2e6, 3e6, 4e6], [1, 1, 1], "equal length"),
])
def test_bad_input(frequency, response, message):
    with pytest.raises(FitError, match=message):
        fit_bandpass(frequency, response)


# TARGET INTERPOLATION
def test_control_for_f0_target():
    ratio = np.linspace(0.1, 0.9, 9)
    f0 = 20e6 + 100e6 * ratio
    assert control_for_target(ratio, f0, 50e6) == pytest.approx(0.3)
    assert control_for_target(ratio[::-1], f0[::-1], 50e6) == pytest.approx(0.3)
    assert control_for_target(ratio, f0, f0[4]) == pytest.approx(ratio[4])
    with pytest.raises(FitError, match="not reached"):
        control_for_target(ratio, f0, 200e6)


def test_control_for_q_target_across_the_stability_edge():
    control = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.7, 0.8])
    q = 1 / (0.5 - control)
    assert control_for_target(control, q, 3.0, reciprocal=True) == pytest.approx(0.5 - 1 / 3)
    assert control_for_target(control, q, -4.0, reciprocal=True) == pytest.approx(0.75)

    # A straight line through Q from +10 to -10 falsely crosses 3 and 1.
    with pytest.raises(FitError, match="2 times"):
        control_for_target(control, q, 3.0)
    assert 0.4 < control_for_target(control, q, 1.0) < 0.6
    with pytest.raises(FitError, match="not reached"):
        control_for_target(control, q, 1.0, reciprocal=True)


def test_control_sweep_checks():
    with pytest.raises(FitError, match="repeat"):
        control_for_target([1, 1, 2], [1, 2, 3], 1.5)
    with pytest.raises(FitError, match="NaN"):
        control_for_target([1, 2, 3], [1, np.nan, 3], 1.5)
