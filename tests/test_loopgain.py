import math

import numpy as np
import pytest
from scipy.optimize import brentq

from iguana.loopgain import LoopGainError, double_injection, margins, probe_loop_gain
from iguana.rawfile import read_raw
import casefiles

CASES = casefiles.CASES


def sweep(start=1.0, stop=1e10, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_answer(dc_gain, first, second):
    """Unity-gain frequency and phase margin of the two-pole loop, from its quadratic in w^2."""
    w1, w2 = 2 * np.pi * first, 2 * np.pi * second
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - dc_gain**2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return w / (2 * np.pi), 180 - math.degrees(math.atan(w / w1) + math.atan(w / w2))


# KNOWN ANSWERS
@pytest.mark.parametrize("dc_gain, first, second", [
    (1000, 10e3, 15e6),
    (2000, 10e3, 15e6),
    (300, 50e3, 5e6),
])
def test_two_pole_loop(dc_gain, first, second):
    frequency = sweep()
    result = margins(frequency, two_pole(frequency, dc_gain, first, second))
    crossing, margin = two_pole_answer(dc_gain, first, second)
    assert result.decided
    assert result.phase_margin == pytest.approx(margin, abs=0.1)
    assert result.unity_gain_frequency == pytest.approx(crossing, rel=0.005)
    assert result.dc_db == pytest.approx(20 * math.log10(dc_gain), abs=0.01)
    assert result.notes() == []


def test_factor_of_two_moves_the_margin():
    frequency = sweep()
    single = margins(frequency, two_pole(frequency, 1000, 10e3, 15e6))
    double = margins(frequency, two_pole(frequency, 2000, 10e3, 15e6))
    assert single.phase_margin - double.phase_margin > 5
    assert double.unity_gain_frequency / single.unity_gain_frequency > 1.5


def test_simulated_probe_keeps_the_loading():
    # The loop of loop.cir: gm1 R1||C1 gm2 (Ra||Ca || Rb||Cb), inverting once.
    voltage_run, current_run = read_raw(CASES / "loop_ac.raw")
    frequency = voltage_run.scale.real
    gain = probe_loop_gain(voltage_run["v(a)"], voltage_run["v(b)"], current_run["i(vprobe)"])

    s = 2j * np.pi * frequency
    first = 1 / (1 / 100e3 + s * 120e-12)
    load = 1 / (1 / 20e3 + 1 / 10e3 + s * 1.5e-12)
    assert np.allclose(gain, 1e-3 * first * 1e-3 * load, rtol=1e-6)

    def loop(w):
        return 1e-3 / (1 / 100e3 + 1j * w * 120e-12) * 1e-3 / (1 / 20e3 + 1 / 10e3 + 1j * w * 1.5e-12)

    w = brentq(lambda w: abs(loop(w)) - 1, 1e3, 1e10)
    result = margins(frequency, gain)
    assert result.decided
    assert result.phase_margin == pytest.approx(180 + math.degrees(np.angle(loop(w))), abs=0.1)
    assert result.unity_gain_frequency == pytest.approx(w / (2 * np.pi), rel=0.005)

    # The voltage ratio alone misses the load of the far side, here by over 30 degrees.
    voltage_only = margins(frequency, -voltage_run["v(a)"] / voltage_run["v(b)"])
    assert voltage_only.phase_margin - result.phase_margin > 30


def test_swapped_probe_sides_are_caught():
    voltage_run, current_run = read_raw(CASES / "loop_ac.raw")
    swapped = probe_loop_gain(voltage_run["v(b)"], voltage_run["v(a)"], current_run["i(vprobe)"])
    assert not margins(voltage_run.scale.real, swapped).decided


def test_double_injection_of_a_loaded_transconductor():
    # Driving side conductance G, transconductance gm from the loaded side, which has conductance g.
    frequency = sweep(1e3, 1e9, 10)
    s = 2j * np.pi * frequency
    big, small, gm = 1e-3 + s * 1e-12, 2e-4 + s * 3e-13, 5e-3 / (1 + s / 2e7)
    voltage_ratio = (gm + small) / big
    current_ratio = (big + gm) / small
    assert np.allclose(double_injection(voltage_ratio, current_ratio), gm / (big + small))


# SIGN AND STABILITY
def test_flipped_sign_never_passes():
    frequency = sweep()
    result = margins(frequency, -two_pole(frequency, 1000, 10e3, 15e6))
    assert not result.decided
    assert result.phase_margin == 0.0
    assert math.isnan(result.unity_gain_frequency)
    assert "negative" in result.notes()[0]


def test_unstable_three_pole_loop():
    frequency = sweep()
    s = 2j * np.pi * frequency
    gain = 1e4 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e6)) ** 2
    result = margins(frequency, gain)
    assert result.encirclements == -2
    assert not result.decided
    assert result.phase_margin == 0.0


def test_unstable_opened_loop_is_left_undecided():
    # K / ((s/p1 - 1)(1 + s/p2)) is stable closed, and its margin is atan(w/p1) - atan(w/p2).
    frequency = sweep()
    s = 2j * np.pi * frequency
    p1, p2 = 2 * np.pi * 1e3, 2 * np.pi * 1e6
    result = margins(frequency, 100 / ((s / p1 - 1) * (1 + s / p2)))
    w = brentq(lambda w: 100 / abs((1j * w / p1 - 1) * (1 + 1j * w / p2)) - 1, p1, 100 * p2)
    assert result.encirclements == 1
    assert not result.decided
    assert result.phase_margin == 0.0
    expected = math.degrees(math.atan(w / p1) - math.atan(w / p2))
    assert result.crossings[0].margin == pytest.approx(expected, abs=0.1)


def test_no_gain_at_dc():
    frequency = sweep()
    result = margins(frequency, two_pole(frequency, 0.8, 10e3, 15e6))
    assert not result.decided
    assert result.phase_margin == 0.0


def test_sweep_ending_above_unity():
    frequency = sweep(1, 1e6)
    result = margins(frequency, two_pole(frequency, 1000, 10e3, 15e6))
    assert not result.decided


def test_sweep_starting_above_the_first_pole():
    frequency = sweep(1e6, 1e10)
    result = margins(frequency, two_pole(frequency, 1000, 10e3, 15e6))
    assert not result.decided


def test_several_crossings_report_the_lowest():
    # A resonant peak above the first crossing brings the loop gain back over 0 dB.
    frequency = sweep()
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 40e6
    peak = (s**2 + s * w0 / 0.5 + w0**2) / (s**2 + s * w0 / 4 + w0**2)
    result = margins(frequency, two_pole(frequency, 1000, 10e3, 300e6) * peak)
    assert [crossing.falling for crossing in result.crossings] == [True, False, True]
    assert result.decided
    assert result.phase_margin == min(crossing.margin for crossing in result.crossings)
    assert result.phase_margin == result.crossings[2].margin
    assert 30 < result.phase_margin < 45
    assert "3 times" in result.notes()[0]


# BAD INPUT
@pytest.mark.parametrize("frequency, gain", [
    ([], []),
    ([1, 2, 3], [1, 2]),
    ([1, 2, 3], [10, np.nan, 0.1]),
    ([1, 3, 2], [10, 1, 0.1]),
    ([-1, 2, 3], [10, 1, 0.1]),
    ([1, 2, 3], [10, 0, 0.1]),
    ([1, 2], [10, 0.1]),
])
def test_bad_sweeps_fail(frequency, gain):
    with pytest.raises(LoopGainError):
        margins(frequency, gain)


def test_bad_probe_vectors_fail():
    with pytest.raises(LoopGainError):
        probe_loop_gain([1, 2], [1, 2, 3], [1, 2])
    with pytest.raises(LoopGainError):
        probe_loop_gain([1, 2], [0, 1], [1, 2])
    with pytest.raises(LoopGainError):
        probe_loop_gain([1, 2], [1, 2], [np.inf, 2])
    with pytest.raises(LoopGainError):
        double_injection([-1, 1], [-1, 1])
