import math

import numpy as np
import pytest

from iguana.rawfile import read_plot
from iguana.spectrum import (SpectrumError, coherent_record, harmonic_amplitudes,
                             hd3_dbc, tone_amplitudes)
import casefiles

CASES = casefiles.CASES
F = 100e6
PERIOD = 1 / F


def time_grid(kind, periods=30, per_period=60, seed=3):
    step = PERIOD / per_period
    count = periods * per_period
    if kind == "uniform":
        return step * np.arange(count + 1)
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, size=count)
    return np.concatenate([[0.0], np.cumsum(steps)])


def waveform(time, amplitude=0.1, hd2_level=None, hd3_level=None, offset=0.4):
    phase = 2 * np.pi * F * time
    startup = 1 - np.exp(-time / (0.3 * PERIOD))
    values = offset + amplitude * startup * np.sin(phase + 0.4)
    if hd2_level is not None:
        values += amplitude * 10 ** (hd2_level / 20) * np.sin(2 * phase + 1.1)
    if hd3_level is not None:
        values += amplitude * 10 ** (hd3_level / 20) * np.sin(3 * phase - 0.7)
    return values


# PLANTED HARMONICS
@pytest.mark.parametrize("kind", ["uniform", "non-uniform"])
@pytest.mark.parametrize("level", [-46.0, -30.0])
def test_planted_hd3(kind, level):
    time = time_grid(kind)
    values = waveform(time, hd2_level=-25.0, hd3_level=level)
    assert hd3_dbc(time, values, F, 10) == pytest.approx(level, abs=0.5)

    first, second, third = harmonic_amplitudes(time, values, F, 10)
    assert first == pytest.approx(0.1, rel=1e-3)
    assert second == pytest.approx(0.1 * 10 ** (-25 / 20), rel=1e-3)


@pytest.mark.parametrize("kind", ["uniform", "non-uniform"])
def test_second_harmonic_does_not_leak(kind):
    time = time_grid(kind)
    clean = hd3_dbc(time, waveform(time, hd3_level=-46.0), F, 10)
    dirty = hd3_dbc(time, waveform(time, hd2_level=-10.0, hd3_level=-46.0), F, 10)
    assert dirty == pytest.approx(clean, abs=0.05)
    assert hd3_dbc(time, waveform(time, hd2_level=-10.0), F, 10) < -90


def test_six_db_is_caught():
    time = time_grid("non-uniform")
    base = hd3_dbc(time, waveform(time, hd3_level=-46.0), F, 10)
    doubled = hd3_dbc(time, waveform(time, hd3_level=-46.0 + 20 * math.log10(2)), F, 10)
    assert doubled - base == pytest.approx(6.02, abs=0.1)
    assert base != pytest.approx(-40.0, abs=0.5)

    first = harmonic_amplitudes(time, waveform(time, amplitude=0.2), F, 10)[0]
    assert first == pytest.approx(0.2, rel=1e-3)


def test_sample_step_matches_time_array():
    time = time_grid("uniform")
    values = waveform(time, hd3_level=-40.0)
    step = time[1] - time[0]
    assert hd3_dbc(step, values, F, 10) == pytest.approx(hd3_dbc(time, values, F, 10),
                                                         abs=1e-9)


def test_ngspice_cubic():
    plot = read_plot(CASES / "cubic_tran.raw")
    expected = 20 * math.log10(0.005 / 1.015)
    measured = hd3_dbc(plot.scale, plot["v(y)"], 10e6, 10)
    assert measured == pytest.approx(expected, abs=0.05)


# SELECTIVITY TONES
@pytest.mark.parametrize("kind", ["uniform", "non-uniform"])
def test_tones_picked_apart(kind):
    time = time_grid(kind, periods=30)
    tones = {F: 0.1, F / 3: 0.3, 3 * F: 0.02}
    values = 0.2 + sum(level * np.cos(2 * np.pi * tone * time + 0.5 * index)
                       for index, (tone, level) in enumerate(tones.items()))
    levels = tone_amplitudes(time, values, list(tones), window=9 * PERIOD)
    assert levels == pytest.approx(list(tones.values()), rel=2e-3)


def test_tone_must_be_coherent():
    time = time_grid("uniform")
    values = waveform(time)
    with pytest.raises(SpectrumError, match="whole number"):
        tone_amplitudes(time, values, [F, 1.1 * F / 3], window=9 * PERIOD)
    with pytest.raises(SpectrumError, match="positive"):
        tone_amplitudes(time, values, [F, 0.0], window=9 * PERIOD)


# BAD RECORDS
def test_record_shorter_than_window():
    time = time_grid("uniform", periods=5)
    with pytest.raises(SpectrumError, match="shorter"):
        hd3_dbc(time, waveform(time), F, 10)


def test_time_must_rise():
    time = time_grid("uniform")
    time[100] = time[99]
    with pytest.raises(SpectrumError, match="rise"):
        hd3_dbc(time, waveform(time), F, 10)


def test_period_count_must_be_whole():
    time = time_grid("uniform")
    with pytest.raises(SpectrumError, match="positive integer"):
        hd3_dbc(time, waveform(time), F, 2.5)


def test_coherent_record_length_and_span():
    time = time_grid("non-uniform")
    record = coherent_record(time, np.sin(2 * np.pi * F * time), 4 * PERIOD, 400)
    assert record.size == 400
    start = time[-1] - 4 * PERIOD
    grid = start + 4 * PERIOD * np.arange(400) / 400
    assert np.allclose(record, np.sin(2 * np.pi * F * grid), atol=1e-4)
