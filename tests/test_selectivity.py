import math

import numpy as np
import pytest

from iguana.fit import bandpass
from iguana.selectivity import SelectivityError, magnitude_at, selectivity_db


def sweep(start=1e6, stop=3e9, per_decade=40):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * decades) + 1)


def ideal_db(q, ratio=3.0):
    return 10 * math.log10(1 + q**2 * (ratio - 1 / ratio) ** 2)


# KNOWN ANSWERS
@pytest.mark.parametrize("f0, q", [(50e6, 2.0), (200e6, 2.0), (87e6, 0.7), (300e6, 4.0)])
def test_analytic_bandpass(f0, q):
    frequency = sweep()
    measured = selectivity_db(frequency, bandpass(frequency, f0, q, 1.5), f0)
    assert measured == pytest.approx(ideal_db(q), abs=0.005)


def test_q_of_two_gives_known_figure():
    frequency = sweep()
    measured = selectivity_db(frequency, bandpass(frequency, 120e6, 2.0, 1.0), 120e6)
    assert measured == pytest.approx(14.690, abs=0.005)


def test_factor_of_two_is_caught():
    frequency = sweep()
    response = bandpass(frequency, 100e6, 2.0, 1.0)
    right = selectivity_db(frequency, response, 100e6)
    assert abs(selectivity_db(frequency, response, 200e6) - right) > 3
    assert abs(selectivity_db(frequency, bandpass(frequency, 100e6, 4.0, 1.0), 100e6) - right) > 3
    assert selectivity_db(frequency, 2 * response, 100e6) == pytest.approx(right, abs=1e-9)


def test_notch_reads_negative():
    frequency = sweep()
    notch = 1 - bandpass(frequency, 100e6, 2.0, 1.0)
    assert selectivity_db(frequency, notch, 100e6) < -20


@pytest.mark.parametrize("tilt", ["lowpass", "highpass"])
def test_worse_side_is_taken_in_both_orders(tilt):
    frequency = sweep()
    f0, q = 100e6, 2.0
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * 150e6
    shape = pole / (s + pole) if tilt == "lowpass" else s / (s + pole)
    response = bandpass(frequency, f0, q, 1.0) * shape
    centre, below, above = magnitude_at(frequency, response, [f0, f0 / 3, 3 * f0])
    worse = below if tilt == "lowpass" else above
    assert (below > above) == (tilt == "lowpass")
    expected = 20 * math.log10(centre / worse)
    assert selectivity_db(frequency, response, f0) == pytest.approx(expected, abs=1e-9)
    assert selectivity_db(frequency, response, f0) < ideal_db(q) - 1


# BAD INPUTS
def test_points_outside_the_sweep_fail():
    frequency = sweep(10e6, 1e9)
    response = bandpass(frequency, 20e6, 2.0, 1.0)
    with pytest.raises(SelectivityError, match="outside the sweep"):
        selectivity_db(frequency, response, 20e6)


@pytest.mark.parametrize("damage", ["nan", "short", "reversed", "zero", "negative"])
def test_garbled_sweep_fails(damage):
    frequency = sweep()
    response = bandpass(frequency, 100e6, 2.0, 1.0)
    if damage == "nan":
        response[50] = np.nan
    elif damage == "short":
        response = response[:-1]
    elif damage == "reversed":
        frequency = frequency[::-1]
    elif damage == "zero":
        response[10] = 0
    else:
        frequency = frequency - 2e6
    with pytest.raises(SelectivityError):
        selectivity_db(frequency, response, 100e6)


@pytest.mark.parametrize("f0, ratio", [(0.0, 3.0), (-1e8, 3.0), (math.nan, 3.0), (1e8, 1.0)])
def test_bad_centre_or_ratio_fails(f0, ratio):
    frequency = sweep()
    with pytest.raises(SelectivityError):
        selectivity_db(frequency, bandpass(frequency, 100e6, 2.0, 1.0), f0, ratio)
