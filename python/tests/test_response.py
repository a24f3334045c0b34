import numpy as np
import pytest

from rakebaseband.response import ResponseError, corner_3db


def single_pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def test_single_pole_corner():
    frequency = np.logspace(3, 8, 251)
    assert corner_3db(frequency, single_pole(frequency, 159.155e3)) == pytest.approx(159.155e3, rel=2e-3)


def test_factor_of_two_is_seen():
    frequency = np.logspace(3, 8, 251)
    first = corner_3db(frequency, single_pole(frequency, 1e6))
    second = corner_3db(frequency, single_pole(frequency, 2e6))
    assert second / first == pytest.approx(2.0, rel=5e-3)


def test_butterworth_second_order():
    frequency = np.logspace(4, 7, 301)
    ratio = 1j * frequency / 1e6
    response = 1 / (ratio ** 2 + np.sqrt(2) * ratio + 1)
    assert corner_3db(frequency, response) == pytest.approx(1e6, rel=2e-3)


def test_reference_gain_is_used():
    frequency = np.logspace(3, 8, 251)
    response = 3.0 * single_pole(frequency, 1e6)
    assert corner_3db(frequency, response) == pytest.approx(1e6, rel=2e-3)
    assert corner_3db(frequency, response, reference=1.5) > 1e6 * 1.5


def test_no_crossing_is_refused():
    frequency = np.logspace(3, 4, 11)
    with pytest.raises(ResponseError, match="never"):
        corner_3db(frequency, single_pole(frequency, 1e6))


def test_decreasing_frequency_is_refused():
    with pytest.raises(ResponseError):
        corner_3db([2.0, 1.0], [1.0, 0.5])
