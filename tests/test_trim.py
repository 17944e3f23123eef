"""trim.py: two-point trim F = m*T + b."""

import pytest

from westhermsense.trim import CalibrationError, Trim, two_point_trim


def test_trim_recovers_a_known_line():
    trim = two_point_trim((0.0, 800.0), (100.0, 1300.0), direction=+1)
    assert trim == Trim(m=5.0, b=800.0)
    assert trim.reading(1050.0) == pytest.approx(50.0)
    assert trim.reading(trim.count(-40.0)) == pytest.approx(-40.0)


def test_trim_falling_transfer():
    trim = two_point_trim((0.0, 1200.0), (100.0, 600.0), direction=-1)
    assert trim.m == pytest.approx(-6.0)
    assert trim.b == pytest.approx(1200.0)
    assert trim.reading(1440.0) == pytest.approx(-40.0)


def test_trim_other_calibration_points():
    trim = two_point_trim((-20.0, 300.0), (80.0, 700.0), direction=+1)
    assert (trim.m, trim.b) == pytest.approx((4.0, 380.0))


@pytest.mark.parametrize("direction", [+1, -1])
def test_trim_swapped_calibration_points_are_an_error(direction):
    low, high = (0.0, 800.0), (100.0, 800.0 + direction * 500.0)
    two_point_trim(low, high, direction)
    with pytest.raises(CalibrationError, match="swapped"):
        two_point_trim(high, low, direction)
    assert issubclass(CalibrationError, ValueError)


def test_trim_counts_against_the_stated_direction_are_an_error():
    with pytest.raises(CalibrationError, match="against the stated direction"):
        two_point_trim((0.0, 800.0), (100.0, 1300.0), direction=-1)
    with pytest.raises(CalibrationError, match="against the stated direction"):
        two_point_trim((0.0, 1300.0), (100.0, 800.0), direction=+1)


def test_trim_equal_counts_are_an_error():
    with pytest.raises(CalibrationError, match="equal counts"):
        two_point_trim((0.0, 800.0), (100.0, 800.0), direction=+1)


def test_trim_equal_temperatures_are_an_error():
    with pytest.raises(CalibrationError, match="equal temperatures"):
        two_point_trim((50.0, 800.0), (50.0, 900.0), direction=+1)


@pytest.mark.parametrize("direction", [0, 2, 0.5, None])
def test_trim_direction_must_be_a_sign(direction):
    with pytest.raises(CalibrationError, match="direction"):
        two_point_trim((0.0, 800.0), (100.0, 1300.0), direction)


def test_trim_non_finite_point_is_an_error():
    with pytest.raises(CalibrationError, match="finite"):
        two_point_trim((0.0, float("nan")), (100.0, 1300.0), +1)
