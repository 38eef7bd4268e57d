import numpy as np
import pytest

from adc.trip import trip_from_search, trip_point


def test_midway_between_last_zero_and_first_one():
    points = [(-2e-3, 0), (4e-3, 0), (5e-3, 1), (9e-3, 1)]
    result = trip_point(points)
    assert result.voltage == pytest.approx(4.5e-3)
    assert (result.low, result.high) == (4e-3, 5e-3)
    assert trip_point(points[::-1]).voltage == pytest.approx(4.5e-3)
    assert trip_point([points[2], points[0], points[3], points[1]]).voltage == pytest.approx(4.5e-3)


def test_falling_decisions_fail():
    with pytest.raises(ValueError, match="fall"):
        trip_point([(-1e-3, 1), (0.0, 1), (1e-3, 0)])


@pytest.mark.parametrize("bits", [[0, 0, 0, 0], [1, 1, 1, 1]])
def test_equal_decisions_fail(bits):
    with pytest.raises(ValueError, match="no crossing"):
        trip_point(zip([0.0, 1.0, 2.0, 3.0], bits))


def test_several_crossings_fail():
    with pytest.raises(ValueError, match="change 3 times"):
        trip_point([(0.0, 0), (1.0, 1), (2.0, 0), (3.0, 1)])
    with pytest.raises(ValueError, match="single crossing"):
        trip_point([(0.0, 0), (1.0, 0), (1.0, 1), (2.0, 1)])


def test_garbled_decisions_fail():
    with pytest.raises(ValueError):
        trip_point([])
    with pytest.raises(ValueError):
        trip_point([(0.0, 0), (1.0, 2)])
    with pytest.raises(ValueError):
        trip_point([(np.nan, 0), (1.0, 1)])
    with pytest.raises(ValueError):
        trip_point([(0.0,), (1.0, 1)])


def bisection(threshold, low, high, steps):
    record = []
    for _ in range(steps):
        middle = (low + high) / 2
        bit = int(middle > threshold)
        record.append((middle, bit))
        if bit:
            high = middle
        else:
            low = middle
    return record


@pytest.mark.parametrize("threshold", [3.3e-3, -7.1e-3])
def test_search_record(threshold):
    result = trip_from_search(bisection(threshold, -50e-3, 50e-3, 12))
    assert result.resolution == pytest.approx(100e-3 / 4096)
    assert abs(result.voltage - threshold) <= result.resolution / 2
    assert result.low < threshold < result.high


def test_search_out_of_bracket_fails():
    record = bisection(3.3e-3, -50e-3, 50e-3, 6)
    record.append((record[-1][0] + 20e-3, 1))
    with pytest.raises(ValueError, match="outside the bracket"):
        trip_from_search(record)


def test_search_with_one_decision_fails():
    with pytest.raises(ValueError, match="open"):
        trip_from_search([(0.0, 1), (-0.1, 1), (-0.2, 1)])
