# Crossing and edge following tests

import numpy as np
import pytest

from caytapdll import edges

# triangle between -1 and 1, exact under linear interpolation
TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
TRIANGLE = np.array([-1.0, 1.0, -1.0, 1.0, -1.0])


def test_rising_and_falling_at_zero():
    assert edges.crossings(TIME, TRIANGLE, 0, "rise") == pytest.approx([0.5e-9, 2.5e-9])
    assert edges.crossings(TIME, TRIANGLE, 0, "fall") == pytest.approx([1.5e-9, 3.5e-9])
    assert edges.crossings(TIME, TRIANGLE, 0, "both") == pytest.approx(
        [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])


def test_threshold_off_centre():
    assert edges.crossings(TIME, TRIANGLE, 0.5, "rise") == pytest.approx([0.75e-9, 2.75e-9])
    assert edges.crossings(TIME, TRIANGLE, 0.5, "fall") == pytest.approx([1.25e-9, 3.25e-9])
    assert edges.crossings(TIME, TRIANGLE, -0.5, "rise") == pytest.approx([0.25e-9, 2.25e-9])


def test_sample_on_the_level_counts_once():
    time = np.arange(5) * 1e-9
    assert edges.crossings(time, [-1, 0, 1, 0, -1], 0, "rise") == pytest.approx([1e-9])
    assert edges.crossings(time, [-1, 0, 1, 0, -1], 0, "fall") == pytest.approx([3e-9])


def test_differential_pair_and_its_swap():
    positive = (TRIANGLE + 1) * 0.9
    negative = 1.8 - positive
    rising = edges.differential_crossings(TIME, positive, negative, "rise")
    assert rising == pytest.approx([0.5e-9, 2.5e-9])

    # a swapped pair turns every rising crossing into a falling one
    swapped = edges.differential_crossings(TIME, negative, positive, "rise")
    assert swapped == pytest.approx([1.5e-9, 3.5e-9])


def test_first_after_is_strict():
    times = np.array([1.0, 2.0, 3.0])
    assert edges.first_after(times, 1.5) == 2.0
    assert edges.first_after(times, 2.0) == 3.0
    with pytest.raises(edges.EdgeError, match="tap 7 has no crossing"):
        edges.first_after(times, 3.0, "tap 7")


def chain_crossings(period, delay, chain, count):
    return [np.array([cycle * period + delay * tap / 16 for cycle in range(count)])
            for tap in chain]


def test_follow_edge_of_a_line_two_periods_long():
    period = 10e-9
    crossings = chain_crossings(period, 2 * period, (0, 4, 8, 12, 16), 8)
    start = crossings[0][2]
    followed = edges.follow_edge(start, crossings[1:])
    assert followed == pytest.approx([20e-9, 25e-9, 30e-9, 35e-9, 40e-9])
    assert followed[-1] - followed[0] == pytest.approx(2 * period)

    # the nearest tap 16 crossing belongs to the edge one period later
    assert edges.first_after(crossings[-1], start) - start == pytest.approx(period)


def test_follow_edge_of_a_line_one_period_long():
    period = 10e-9
    crossings = chain_crossings(period, 1.02 * period, (0, 4, 8, 12, 16), 8)
    followed = edges.follow_edge(crossings[0][3], crossings[1:])
    assert followed[-1] - followed[0] == pytest.approx(1.02 * period)


def test_follow_edge_fails_at_the_end():
    crossings = [np.array([0.0, 10.0]), np.array([2.5, 12.5]), np.array([5.0])]
    with pytest.raises(edges.EdgeError, match="tap 8"):
        edges.follow_edge(10.0, crossings[1:], ["tap 4", "tap 8"])


def test_bad_input_fails():
    with pytest.raises(edges.EdgeError, match="shape"):
        edges.crossings(TIME, TRIANGLE[:-1])
    with pytest.raises(edges.EdgeError, match="direction"):
        edges.crossings(TIME, TRIANGLE, 0, "up")
    with pytest.raises(edges.EdgeError, match="shape"):
        edges.differential_crossings(TIME, TRIANGLE, TRIANGLE[:-1])
