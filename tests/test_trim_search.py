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
    value, _, _ = trim.secant(lambda v: -0.002 * (v - 9100.2))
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
