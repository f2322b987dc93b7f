"""Secant search and worst-case pick of the trim bench."""

import math

import pytest

from lethe import trim


def linear(target, slope=0.013):
    return lambda value: slope * (value - target)


def test_split_places_msb_and_lsb():
    assert trim.split(0) == (0, 0)
    assert trim.split(6437) == (64, 37)
    assert trim.split(12827) == (127, 127)
    with pytest.raises(trim.SearchError):
        trim.split(12828)


def test_linear_residual_found_in_few_runs():
    value, residual, trials = trim.secant(linear(3217.4))
    assert value in (3217, 3218)
    assert abs(residual) < 0.013
    assert len(trials) <= 5


def test_falling_residual_found_too():
    value, _, _ = trim.secant(lambda v: -0.002 * (v - 9100.2), rising=False)
    assert value == 9100


def test_bent_residual_converges():
    # a residual that bends like the MOS law still lands within one code
    value, residual, _ = trim.secant(lambda v: 1e-9 * (v - 4000) ** 3 + 0.004 * (v - 4000))
    assert abs(value - 4000) <= 1 and abs(residual) < 0.005


def test_unreachable_target_returns_best_code_with_its_miss():
    value, residual, _ = trim.secant(linear(20000))
    assert value == trim.LAST
    assert residual < -0.05


def test_failed_run_stops_the_search():
    with pytest.raises(trim.SearchError):
        trim.secant(lambda value: float("nan"))


def test_worst_is_farthest_from_zero_in_either_order():
    assert trim.worst([("a", 0.01), ("b", -0.03)]) == ("b", -0.03)
    assert trim.worst([("b", -0.03), ("a", 0.01)]) == ("b", -0.03)
    assert trim.worst([("a", 0.02), ("b", -0.01)]) == ("a", 0.02)
    assert trim.worst([("b", -0.01), ("a", 0.02)]) == ("a", 0.02)


def test_worst_refuses_missing_residual():
    with pytest.raises(trim.SearchError):
        trim.worst([("a", 0.01), ("b", math.nan)])
    with pytest.raises(trim.SearchError):
        trim.worst([])


def clipped(target, slope=0.0035, rail=1.2):
    # an integrator that saturates 1.2 V from mid-scale
    return lambda value: max(-rail, min(rail, slope * (value - target)))


@pytest.mark.parametrize("target", [1234.6, 7900.3, 9950.8, 12400.1])
def test_clipped_residual_still_converges(target):
    value, residual, trials = trim.secant(clipped(target), first=(5000, 7000))
    assert abs(value - target) <= 1
    assert abs(residual) < 0.004
    assert len(trials) <= 12


def test_slope_ignores_clipped_trials():
    trials = [(5000, -1.2), (7000, 1.2), (6000, 0.1), (6100, 0.45)]
    assert trim.slope(trials) == pytest.approx(0.35 / 100)
    assert trim.slope([(5000, -1.2), (7000, 1.2)]) is None


def test_falling_clipped_residual_goes_the_right_way():
    value, _, _ = trim.secant(lambda v: max(-1.2, min(1.2, -0.0035 * (v - 11000.4))), first=(5000, 7000),
                              rising=False)
    assert value == 11000
