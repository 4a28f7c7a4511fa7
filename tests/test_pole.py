import numpy as np
import pytest

from iguana.pole import PoleError, lag_pole

FREQUENCY = np.logspace(6, 10.5, 451)


def single_pole(pole, resistance=1e3):
    return resistance / (1 + 1j * FREQUENCY / pole)


@pytest.mark.parametrize("pole", [2.54e9, 3.63e9, 1.5e9])
def test_single_pole_returned(pole):
    assert lag_pole(FREQUENCY, single_pole(pole)) == pytest.approx(pole, rel=2e-3)


def test_factor_of_two_caught():
    found = lag_pole(FREQUENCY, single_pole(3e9))
    assert abs(found / 1.5e9 - 1) > 0.5
    assert abs(found / 6e9 - 1) > 0.4


def test_second_pole_beyond_moves_it_down():
    two = single_pole(3e9) / (1 + 1j * FREQUENCY / 12e9)
    assert 2.0e9 < lag_pole(FREQUENCY, two) < 3e9


def test_negative_sign_kept():
    # a current into the node drawn the other way gives -Z, whose lag from its own start is the same
    assert lag_pole(FREQUENCY, -single_pole(3e9)) == pytest.approx(3e9, rel=2e-3)


def test_no_lag_fails():
    with pytest.raises(PoleError, match="never lags"):
        lag_pole(FREQUENCY, single_pole(1e12))


def test_sweep_starting_past_the_pole_fails():
    start = np.logspace(9, 10, 50)
    impedance = 1e3 / (1 + 1j * start / 1e7)
    with pytest.raises(PoleError):
        lag_pole(start, impedance)


@pytest.mark.parametrize("frequency, impedance", [
    (FREQUENCY[:2], single_pole(3e9)[:2]),
    (FREQUENCY, single_pole(3e9)[:-1]),
    (FREQUENCY[::-1], single_pole(3e9)),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, single_pole(3e9))),
])
def test_garbled_input_fails(frequency, impedance):
    with pytest.raises(PoleError):
        lag_pole(frequency, impedance)
