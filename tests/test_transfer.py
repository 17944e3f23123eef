"""transfer.py: resolution and trimmed error of a seven-temperature transfer."""

import pytest

from westhermsense.transfer import (
    TEMPERATURES,
    direction,
    lsb_per_c_min,
    trim_errors,
    worst_trim_error,
)
from westhermsense.trim import CalibrationError


def counts_of(f):
    return [f(t) for t in TEMPERATURES]


def test_transfer_straight_line_resolution_and_zero_error():
    counts = counts_of(lambda t: 600.0 + 4.0 * t)
    assert direction(TEMPERATURES, counts) == +1
    assert lsb_per_c_min(TEMPERATURES, counts) == pytest.approx(4.0)
    errors = trim_errors(TEMPERATURES, counts)
    assert list(errors) == [-40.0, 27.0, 50.0, 85.0, 125.0]
    assert all(abs(e) < 1e-12 for e in errors.values())


def test_transfer_falling_line_has_positive_resolution():
    counts = counts_of(lambda t: 1200.0 - 5.0 * t)
    assert direction(TEMPERATURES, counts) == -1
    assert lsb_per_c_min(TEMPERATURES, counts) == pytest.approx(5.0)
    assert max(abs(e) for e in trim_errors(TEMPERATURES, counts).values()) < 1e-12


def test_transfer_lsb_per_c_min_is_the_flattest_step():
    # Steps per degC: 4, 3 (0..27), 4, 4, 4, 4.
    counts = [440.0, 600.0, 681.0, 773.0, 913.0, 973.0, 1073.0]
    assert lsb_per_c_min(TEMPERATURES, counts) == pytest.approx(3.0)


@pytest.mark.parametrize("sign", [+1, -1])
def test_transfer_non_monotonic_step_is_negative(sign):
    # 27 -> 50 degC steps back by 23 counts: -1 count/degC along the transfer.
    rising = [440.0, 600.0, 708.0, 685.0, 825.0, 885.0, 985.0]
    counts = [sign * c for c in rising]
    assert lsb_per_c_min(TEMPERATURES, counts) == pytest.approx(-1.0)


def test_transfer_order_of_points_does_not_matter():
    counts = [440.0, 600.0, 681.0, 773.0, 913.0, 973.0, 1073.0]
    pairs = list(zip(TEMPERATURES, counts))[::-1]
    temps, shuffled = zip(*pairs)
    assert lsb_per_c_min(temps, shuffled) == lsb_per_c_min(TEMPERATURES, counts)
    assert trim_errors(temps, shuffled) == trim_errors(TEMPERATURES, counts)


def test_transfer_trimmed_error_of_a_curved_transfer():
    # F = a*T + c*T^2 trimmed at 0 and 100 degC reads with error
    # T*c*(T - 100)/(a + 100*c): 11.2 degC at -40 for a = 4, c = 0.01.
    a, c = 4.0, 0.01
    counts = counts_of(lambda t: a * t + c * t * t)
    errors = trim_errors(TEMPERATURES, counts)
    for t, e in errors.items():
        assert e == pytest.approx(t * c * (t - 100.0) / (a + 100.0 * c), abs=1e-9)
    assert worst_trim_error(TEMPERATURES, counts) == (-40.0, pytest.approx(11.2))


def test_transfer_swapped_calibration_points_are_an_error():
    counts = counts_of(lambda t: 600.0 + 4.0 * t)
    with pytest.raises(CalibrationError, match="swapped"):
        trim_errors(TEMPERATURES, counts, cal=(100, 0))


def test_transfer_missing_temperature_is_an_error():
    counts = counts_of(lambda t: 600.0 + 4.0 * t)
    with pytest.raises(ValueError, match="no count at 60"):
        trim_errors(TEMPERATURES, counts, readings=(60,))
    with pytest.raises(ValueError, match="no count at 20"):
        trim_errors(TEMPERATURES, counts, cal=(20, 100))


def test_transfer_flat_or_malformed_input_is_an_error():
    with pytest.raises(ValueError, match="no direction"):
        lsb_per_c_min(TEMPERATURES, [500.0] * 7)
    with pytest.raises(ValueError, match="twice"):
        lsb_per_c_min([0, 0, 100], [1, 2, 3])
    with pytest.raises(ValueError):
        lsb_per_c_min(TEMPERATURES, [1.0, 2.0])
