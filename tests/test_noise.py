import math

import pytest

from iguana.noise import NoiseError, remove_source, resistor_noise_ratio, thermal_density


# KNOWN ANSWERS
def test_hundred_ohms_at_room_temperature():
    assert thermal_density(100, 27) == pytest.approx(1.2872e-9, rel=1e-4)
    assert thermal_density(1e3, 27) == pytest.approx(4.0704e-9, rel=1e-4)


def test_temperature_enters_in_kelvin():
    ratio = thermal_density(1e3, 85) / thermal_density(1e3, -20)
    assert ratio == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-9)


def test_noisy_resistor_reads_one():
    impedance = complex(1.377e5, -2.642e4)
    density = thermal_density(impedance.real, 27)
    assert resistor_noise_ratio(density, impedance, 27) == pytest.approx(1, rel=1e-9)
    assert resistor_noise_ratio(density / math.sqrt(2), impedance, 27) == pytest.approx(0.5)
    assert resistor_noise_ratio(0.0, impedance, 27) == 0
    assert resistor_noise_ratio(density, abs(impedance), 27) < 0.99


def test_source_is_taken_out_in_power():
    assert remove_source(5e-9, 3e-9) == pytest.approx(4e-9)
    assert remove_source(3e-9, 3e-9) == 0


# BAD INPUTS
@pytest.mark.parametrize("resistance, celsius", [(-1, 27), (math.nan, 27), (100, -300)])
def test_bad_resistor_fails(resistance, celsius):
    with pytest.raises(NoiseError):
        thermal_density(resistance, celsius)


@pytest.mark.parametrize("density, impedance", [(math.nan, 1e3), (-1e-9, 1e3), (1e-9, -1e3),
                                                (1e-9, 1e3j)])
def test_bad_resistor_check_fails(density, impedance):
    with pytest.raises(NoiseError):
        resistor_noise_ratio(density, impedance, 27)


def test_source_above_total_fails():
    with pytest.raises(NoiseError):
        remove_source(1e-9, 2e-9)
    with pytest.raises(NoiseError):
        remove_source(math.nan, 1e-9)
